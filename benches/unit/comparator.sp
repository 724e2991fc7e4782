comparator unit bench

* SUPPLIES
Vdd_dut vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vdd_bench vdd_bench 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 1k

* CLOCK
* 50 MHz, evaluating at 20 ns * k + 10 ns. The clock is held high from cycle 52 to 61.
Vclock clock_pulse 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vclock_gate clock_gate 0 pwl(0 1 1041n 1 1041.1n 0 1241n 0 1241.1n 1)
Bclock clock_in 0 v = v(clock_pulse) * v(clock_gate)
Xclock clock_in 0 0 vdd_bench vdd_bench ckcmp sky130_fd_sc_hd__inv_1

* TAP SOURCE
* A compensated copy of the divider (400 kohm, 1.5 pF) lets TAP step at once while
* keeping the output impedance that kickback meets. TAP alternates around VREF every
* cycle: +-5 mV in cycles 0 to 21, +-1 mV in cycles 22 to 41, then 5 mV below VREF.
* Cycles 62 and 63 have TAP 300 mV above VREF, cycles 64 and 65 300 mV below and
* cycles 66 and 67 at 0.6 V, where TAP starts after a release (VDD / 3). TAP ramps
* between them within a reset phase, because a step couples into EVAL through the
* neutralising devices.
Vsign sign 0 pulse(-1 1 1n 100p 100p 19.9n 40n)
Vamplitude amplitude 0 pwl(0 5m 441n 5m 441.1n 1m 841n 1m 841.1n 0)
Voffset offset 0 pwl(0 0 841n 0 841.1n -5m 1241n -5m 1248n 300m 1281n 300m 1288n -300m 1321n -300m 1328n -600m)
Bdivider divider_source 0 v = 3 * ({vref} + v(amplitude) * v(sign) + v(offset))
Rtop divider_source tap 1.2meg
Ctop divider_source tap 0.5p
Rbottom tap 0 0.6meg
Cbottom tap 0 1p

* ENABLE
* Driven through a kit inverter, low from 3 ns after the decision of cycle 42 (RUN = 1)
* to the end of cycle 61, with the clock still running up to cycle 51.
Ven_n pump_en_n 0 pwl(0 0 853n 0 853.1n {vdd} 1243n {vdd} 1243.1n 0)
Xenable pump_en_n 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut vdd 0 ckcmp tap vref pump_en run comparator
Xload run 0 0 vdd_bench vdd_bench run_load sky130_fd_sc_hd__inv_1 ; clock gate input

* TOP-LEVEL WIRE LOADS
Cwire_ckcmp ckcmp 0 10f
Cwire_tap tap 0 5f
Cwire_enable pump_en 0 15f
Cwire_run run 0 10f

.control
tran 10p 1360n 0 10p
set filetype=binary
write stress.raw
meas tran supply find v(vdd_bench) at=1n
let half = supply / 2

* DECISIONS AND DELAY
* Odd cycles have TAP below VREF, so RUN should toggle every cycle up to cycle 41.
* Crossing times come from vector operations, because a wrong decision leaves a
* crossing measure with nothing to find.
let errors = 0
let errors_1mv = 0
let delay_5mv = 0
let delay_1mv = 0
let late = 1
let run_high = v(run) gt half
let clock_low = v(ckcmp) lt half
let k = 2
while k < 68
  if k eq 43
    let k = 62
  end
  let t_edge = 20n * k + 9n
  let t_sample = 20n * k + 12.5n
  let expected = k - 2 * floor(k / 2)
  if k ge 42
    let expected = k lt 62 or k ge 64
  end
  meas tran run_sample find v(run) at=$&t_sample
  let wrong = abs(run_sample - expected * 2 * half) gt half
  if k lt 22 or k ge 42
    let errors = errors + wrong
  else
    let errors_1mv = errors_1mv + wrong
  end
  if k lt 42 and wrong eq 0
    let window = (time gt t_edge) * (time lt t_sample)
    let t_clock = vecmin(time * window * clock_low + late * (1 - window * clock_low))
    let settled = window * (run_high eq expected)
    let t_run = vecmin(time * settled + late * (1 - settled))
    let delay = t_run - t_clock
    if k lt 22
      if delay gt delay_5mv
        let delay_5mv = delay
      end
    else
      if delay gt delay_1mv
        let delay_1mv = delay
      end
    end
  end
  let k = k + 1
end
let run_delay_ns = delay_5mv * 1e9
let run_delay_1mv_ns = delay_1mv * 1e9
print errors
print errors_1mv
print run_delay_ns
print run_delay_1mv_ns

* SUPPLY CHARGE
meas tran charge integ i(vdd_dut) from=40n to=440n
let qcycle_fc = -charge / 20 * 1e15
let idd_ua = -charge / 400n * 1e6
print qcycle_fc
print idd_ua

* DISABLED
let disabled = (time gt 853n) * (run_high eq 0)
let run_off_delay_ns = (vecmin(time * disabled + late * (1 - disabled)) - 853n) * 1e9
meas tran run_off_max max v(run) from=855n to=1243n
let run_off_max_mv = run_off_max * 1e3
meas tran idd_off avg i(vdd_dut) from=1100n to=1240n
let idd_off_na = -idd_off * 1e9
print run_off_delay_ns
print run_off_max_mv
print idd_off_na

* DECISIONS WITH A 1 NS STEP LIMIT
* The top-level benches let the step grow to 1 ns, so the 5 mV decisions are counted
* again under that limit to show that the step control still follows the latch.
tran 10p 1360n 0 1n
meas tran supply_coarse find v(vdd_bench) at=1n
let half_coarse = supply_coarse / 2
let errors_1ns = 0
let k = 2
while k < 22
  let t_sample = 20n * k + 12.5n
  let expected = k - 2 * floor(k / 2)
  meas tran run_sample find v(run) at=$&t_sample
  let errors_1ns = errors_1ns + (abs(run_sample - expected * 2 * half_coarse) gt half_coarse)
  let k = k + 1
end
print errors_1ns
.endc
.end
