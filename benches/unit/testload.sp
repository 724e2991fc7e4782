testload unit bench

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref 1k
Vbias vbias 0 3.6

* ENABLE
Ven load_en 0 {vdd}

* DEVICE UNDER TEST
xdut vdd 0 vref load_en vbias testload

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
alter Ven dc=0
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
.endc
.end
