testload unit bench

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vstim vstim 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 1k
Vbias vbias 0 3.6

* ENABLE
* LOAD_EN comes from a kit inverter. The DC sweeps take the source's DC value and the
* transient its PWL, which enables the load from 100 ns to 1.1 us.
Ven_n load_en_n 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 1100n 0 1100.1n {vdd})
Xenable_driver load_en_n 0 0 vstim vstim load_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut vdd 0 vref load_en vbias testload
Cwire_load_en load_en 0 10f ; route from the test-mode controller

.control

* ENABLED
dc Vbias 2.0 4.0 0.02
meas dc iload find i(vbias) at=3.6
meas dc iload_low find i(vbias) at=2.0
meas dc iload_high find i(vbias) at=4.0
meas dc iref find i(vref) at=3.6
let iload_ua = -iload * 1e6
let iload_2v0_ua = -iload_low * 1e6
let iload_4v0_ua = -iload_high * 1e6
let iref_ua = -iref * 1e6
print iload_ua
print iload_2v0_ua
print iload_4v0_ua
print iref_ua

* DISABLED
op
let stimulus = v(vstim)
alter Ven_n dc = $&stimulus
dc Vbias 2.0 4.0 0.02
meas dc ioff find i(vbias) at=3.6
meas dc iref_off find i(vref) at=3.6
meas dc idd_off find i(vdd) at=3.6
let iload_off_na = -ioff * 1e9
let iref_off_na = -iref_off * 1e9
let idd_off_na = -idd_off * 1e9
print iload_off_na
print iref_off_na
print idd_off_na

* SWITCHING
* Each time is the last moment the load current is more than 10 % from its settled
* value, since the cascode turning on gives a short spike through the mirror node.
tran 10p 2000n 0 10p
set filetype=binary
write stress.raw
meas tran supply find v(vstim) at=1n
let half = supply / 2
meas tran enable_time when v(load_en)=$&half rise=1
meas tran disable_time when v(load_en)=$&half fall=1
meas tran iload_tran avg i(vbias) from=900n to=1100n
let band = abs(0.1 * iload_tran)
let outside_on = (abs(i(vbias) - iload_tran) gt band) * (time gt enable_time) * (time lt disable_time)
let outside_off = (abs(i(vbias)) gt band) * (time gt disable_time)
let load_on_ns = (vecmax(time * outside_on) - enable_time) * 1e9
let load_off_ns = (vecmax(time * outside_off) - disable_time) * 1e9
print load_on_ns
print load_off_ns
.endc
.end
