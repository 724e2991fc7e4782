divider unit bench

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vbias bias_source 0 pwl(0 3.6 4u 3.6 4.001u 3.65)
Rbias bias_source vbias 10

* ENABLE
Ven pump_en 0 pwl(0 0 100n 0 100.1n {vdd} 6u {vdd} 6.0001u 0)

* DEVICE UNDER TEST
xdut vdd 0 vbias pump_en tap divider
Cgate tap 0 20f ; comparator input gate

.control
tran 1n 14u 0 1n
set filetype=binary
write stress.raw

* RATIO AND LEG CURRENT
meas tran tap_on find v(tap) at=3.9u
meas tran bias_on find v(vbias) at=3.9u
meas tran ibias_on avg i(vbias) from=3.5u to=3.9u
let ratio = tap_on / bias_on
let idiv_ua = -ibias_on * 1e6
print ratio
print idiv_ua

* SETTLING AFTER A 50 MV STEP
meas tran tap_final avg v(tap) from=5.5u to=5.9u
let band = 0.01 * 0.05 / 3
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
