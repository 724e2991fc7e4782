Nesvolt regulation front end noise at TAP, referred to VBIAS

* The corner (kit models, temperature, vdd, vref and celsius) comes from corner.spice
* in the folder that ngspice runs in, which make noise writes.
.include corner.spice
.include ../spice/divider.spice
.include ../spice/comparator.spice

* KLU gives wrong .noise results, so this deck names its own solver.
.option sparse

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ven pump_en 0 {vdd}

* DIVIDER AT ITS REGULATION POINT
* The loop holds TAP at the trip point, so noise at TAP moves VBIAS by its own size over
* the DC tap ratio. That ratio refers it to VBIAS here, not the AC gain from Vbias, which
* falls above the TAP pole where the MIM and gate capacitances no longer keep 1:2.
Vbias vbias 0 dc 3.6 ac 1
xdiv vdd 0 vbias pump_en tap 0 0 divider
Cwire_tap tap 0 5f

* REFERENCE THROUGH THE BENCH SOURCE IMPEDANCE
Vref vref_source 0 {vref}
Rref vref_source vref 1k

* COMPARATOR IN RESET
* Its input and neutralising devices load TAP and VREF, but carry no current while
* CKCMP is high.
Vclock_reset ckcmp 0 {vdd}
xcmp vdd 0 ckcmp tap vref pump_en run comparator

* INPUT PAIR AT THE START OF EVALUATION
* A copy of the input pair and tail with both drains held at VDD, as just after the
* precharge. The drain currents are read through 0 V sources, and their difference is
* the output at 1 V per A.
Vpair_tap pair_tap 0 dc {vref} ac 1
Vpair_ref pair_ref 0 {vref}
Vsense_tap vdd sense_tap 0
Vsense_ref vdd sense_ref 0
Xpair_tap sense_tap pair_tap pair_tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
Xpair_ref sense_ref pair_ref pair_tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
Xpair_tail pair_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Hpair_tap pair_out pair_mid Vsense_tap 1
Hpair_ref pair_mid 0 Vsense_ref -1

* EVALUATION TIMING
* A second comparator evaluates once with TAP 1 mV above VREF. The time from EVAL
* rising until a drain has fallen 0.5 V, where the latch NMOS turn on, is the
* integration time that sets the pair's noise bandwidth.
Vclock_eval ckcmp_eval 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vtap_eval tap_eval 0 {vref + 1m}
Vref_eval vref_eval 0 {vref}
xeval vdd 0 ckcmp_eval tap_eval vref_eval pump_en run_eval comparator

.control
set noaskquit

* Results are carried between analyses in variables, because each analysis makes its
* own plot and vectors do not cross plots.

* OPERATING POINT
op
let idiv = -i(vbias)
let rtop = (v(xdiv.top) - v(tap)) / idiv
let rbottom = v(tap) / idiv
let rthevenin = rtop * rbottom / (rtop + rbottom)
let tap_ratio = v(tap) / v(vbias)
let idiv_ua = idiv * 1e6
let rtop_kohm = rtop / 1e3
let rbottom_kohm = rbottom / 1e3
let pair_ua = i(vsense_tap) * 1e6
print idiv_ua rtop_kohm rbottom_kohm tap_ratio pair_ua
set rthevenin = $&rthevenin
set tap_ratio = $&tap_ratio

* INTEGRATION TIME
tran 1p 3n
meas tran eval_start when v(xeval.eval)=0.9 rise=1
meas tran supply find v(vdd) at=0.5n
let drain_low = supply - 0.5
meas tran drain_end when v(xeval.drain_high)=$&drain_low fall=1
let tint = drain_end - eval_start
let band = 1 / (2 * tint)
let tint_ps = tint * 1e12
let band_ghz = band / 1e9
print tint_ps band_ghz
set band = $&band

* DIVIDER AND REFERENCE
* Below the TAP pole the density must be the thermal noise of the two legs in
* parallel plus the 1 kohm, else the poly resistors are silent in the kit's models.
noise v(tap, vref) vbias dec 20 1k $band
let divider_tap_uv = onoise_total * 1e6
let divider_uv = divider_tap_uv / $tap_ratio
print divider_tap_uv divider_uv
set divider_uv = $&divider_uv
setplot previous
let low_density = onoise_spectrum[0]
let expected = sqrt(4 * boltz * (celsius + 273.15) * ($rthevenin + 1e3))
let tap_density_nv = low_density * 1e9
let poly_noise_ratio = low_density / expected
print tap_density_nv poly_noise_ratio
set poly_noise_ratio = $&poly_noise_ratio

* INPUT PAIR
noise v(pair_out) vpair_tap dec 20 1k $band
let pair_tap_uv = inoise_total * 1e6
let pair_uv = pair_tap_uv / $tap_ratio
print pair_tap_uv pair_uv
set pair_uv = $&pair_uv
setplot previous
let pair_density_nv = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
print pair_density_nv

* TOTAL AT VBIAS
let total_uv = sqrt($divider_uv^2 + $pair_uv^2)
print total_uv

if $poly_noise_ratio < 0.9 or $poly_noise_ratio > 1.1
  echo "error: poly resistor noise is $poly_noise_ratio of the thermal noise expected"
  quit 1
end
quit 0
.endc
.end
