divider unit bench

* SUPPLIES
* Stimulus inverters have their own supply, so the supply current is the block's own.
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vstim vstim 0 {vdd}

* LEVEL
* The SEL code sel (0 for 3.6 V, 1 for 3.3 V, 2 for 3.0 V, 3 for 2.7 V) through kit
* inverters, as ctrl's latched level.
.param sel=0
.param level={3.6 - 0.3 * sel}
.param level1_in={sel >= 2 ? 0 : vdd}
.param level0_in={(sel == 1 || sel == 3) ? 0 : vdd}
Vlevel1 level1_src 0 {level1_in}
Vlevel0 level0_src 0 {level0_in}
Xlevel1 level1_src 0 0 vstim vstim level1 sky130_fd_sc_hd__inv_2
Xlevel0 level0_src 0 0 vstim vstim level0 sky130_fd_sc_hd__inv_2

* VBIAS
* VDD until 1 us, a 0.2 us ramp to the level (4.5 to 9 V/us, faster than a start-up),
* a 50 mV step at 4 us.
Vbias bias_source 0 pwl(0 {vdd} 1u {vdd} 1.2u {level} 4u {level} 4.001u {level + 0.05})
Rbias bias_source vbias 10

* ENABLE
Ven pump_en 0 pwl(0 0 100n 0 100.1n {vdd} 6u {vdd} 6.0001u 0)

* DEVICE UNDER TEST
xdut vdd 0 vbias pump_en tap level1 level0 divider
Cgate tap 0 20f ; comparator input gate

.control
tran 1n 14u 0 1n
set filetype=binary
write stress.raw

* RATIO, TRIP POINT AND LEG CURRENT
* The trip offset is taken against the level times 3.55/3.6.
meas tran tap_on find v(tap) at=3.9u
meas tran bias_on find v(vbias) at=3.9u
meas tran ibias_on avg i(vbias) from=3.5u to=3.9u
let ratio = tap_on / bias_on
let trip_v = 1.2 / ratio
let idiv_ua = -ibias_on * 1e6
let trip_offset_mv = (trip_v - bias_on * 3.55 / 3.6) * 1e3
print ratio trip_v trip_offset_mv idiv_ua

* RAMP
* Ratio error while VBIAS ramps from VDD to the level, at a quarter, half and three
* quarters of the ramp, at its end and 100 and 300 ns later.
let error = 100 * (v(tap) / v(vbias) - ratio) / ratio
meas tran ramp_error_25_pct find error at=1.05u
meas tran ramp_error_50_pct find error at=1.1u
meas tran ramp_error_75_pct find error at=1.15u
meas tran ramp_error_end_pct find error at=1.2u
meas tran ramp_error_100ns_pct find error at=1.3u
meas tran ramp_error_300ns_pct find error at=1.5u

* SETTLING AFTER A 50 MV STEP
meas tran tap_final avg v(tap) from=5.5u to=5.9u
let band = 0.01 * 0.05 * ratio
let outside = (abs(v(tap) - tap_final) gt band) * (time gt 4u) * (time lt 5.9u)
let last_out = vecmax(time * outside)
let settle_ns = (last_out - 4u) * 1e9
print settle_ns

* DISABLED
* The top of the string discharges through the top leg alone (about 0.7 us), so
* leakage is taken 7 us after the disable.
meas tran tap_fall when v(tap)=0.1 fall=1 from=6u
let tap_fall_ns = (tap_fall - 6u) * 1e9
print tap_fall_ns
meas tran tap_off avg v(tap) from=13u to=14u
meas tran ibias_off avg i(vbias) from=13u to=14u
meas tran idd_off avg i(vdd) from=13u to=14u
let tap_off_mv = tap_off * 1e3
let ibias_off_na = -ibias_off * 1e9
let idd_off_na = -idd_off * 1e9
print tap_off_mv
print ibias_off_na
print idd_off_na
.endc
.end
