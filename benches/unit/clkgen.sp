clkgen unit bench

* SUPPLIES
* Stimulus inverters have their own supply, so the supply current is the block's own.
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Vstim vstim 0 {vdd}

* STIMULUS
* CLK rises at 5 ns + k 20 ns and EN at 100 ns, in a low half. RUN pattern is
* pump, pump, skip, with each decision 0.5 ns after a CLK falling edge from the
* first armed one (115 ns) on.
Vclk clk_src 0 PULSE({vdd} 0 5n 100p 100p 9.9n 20n)
Xclk clk_src 0 0 vstim vstim clk sky130_fd_sc_hd__inv_1
Ven en_src 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
Xen en_src 0 0 vstim vstim en sky130_fd_sc_hd__inv_1
Vrun run_src 0 PULSE({vdd} 0 115.5n 100p 100p 39.9n 60n)
Xrun run_src 0 0 vstim vstim run sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut vdd 0 clk en 0 en run ckcmp enable held clkctrl relv relv_n rels rels_n rel1 rel1_n
+ ck1_1 ck2_1 cka_1 ckb_1 ck1_2 ck2_2 cka_2 ckb_2 0 0 clkgen

* LOADS
Cload_ck1_1 ck1_1 0 4.4p
Cload_ck2_1 ck2_1 0 4.4p
Cload_ck1_2 ck1_2 0 4.4p
Cload_ck2_2 ck2_2 0 4.4p
Cload_cka_1 cka_1 0 0.35p
Cload_ckb_1 ckb_1 0 0.35p
Cload_cka_2 cka_2 0 0.35p
Cload_ckb_2 ckb_2 0 0.35p
Cload_ckcmp ckcmp 0 20f
Cload_enable enable 0 20f
Cload_held held 0 5f
Cload_clkctrl clkctrl 0 10f
Cload_relv relv 0 10f
Cload_relv_n relv_n 0 10f
Cload_rels rels 0 10f
Cload_rels_n rels_n 0 10f
Cload_rel1 rel1 0 10f
Cload_rel1_n rel1_n 0 10f

.control
save v(vsupply) i(vsupply) v(clk) v(en) v(run) v(ckcmp) v(rel1) v(enable) v(held) v(clkctrl)
+ v(ck1_1) v(ck2_1) v(cka_1) v(ckb_1) v(ck1_2) v(ck2_2) v(cka_2) v(ckb_2)
tran 50p 1520n

* THRESHOLDS
meas tran supply_v find v(vsupply) at=1n > /dev/null
let low = 0.1*supply_v
let high = 0.9*supply_v
let middle = 0.5*supply_v
let period = 20n

* START-UP COUNTS
meas tran enable_time when v(en)=$&middle rise=1 > /dev/null
meas tran park_time when v(rel1)=$&middle rise=1 > /dev/null
meas tran first_time when v(ck1_2)=$&low rise=1 > /dev/null
let park_cycles = (park_time-enable_time)/period
let first_pump_cycles = (first_time-enable_time)/period

* GUARDS
* The upper of the two main plates falls below 10 % at the start of each
* guard and rises above it at the end. Skipped halves give long intervals,
* so the shortest interval is the guard.
let guard_min_ns = 1e3
let stage = 1
while stage le 2
  if stage eq 1
    let plate_one = v(ck1_1)
    let plate_two = v(ck2_1)
  else
    let plate_one = v(ck1_2)
    let plate_two = v(ck2_2)
  end
  let upper = (plate_one+plate_two+abs(plate_one-plate_two))/2
  let above = upper gt low
  let last = length(above)-1
  let before = last-1
  let rises = mean((above[1,$&last]-above[0,$&before]) gt 0.5)*last
  let k = 1
  while k lt rises
    let next = k+1
    meas tran guard trig upper val=$&low fall=$&k targ upper val=$&low rise=$&next > /dev/null
    if guard*1e9 lt guard_min_ns
      let guard_min_ns = guard*1e9
    end
    let k = k+1
  end
  let stage = stage+1
end

* WINDOW CLOSE AND EDGES
* Pulse k of a main plate holds pulse k of its auxiliary plate. The window opens
* part way up the main rise, which needs the pump as the load, so plates_unit
* measures the opening. Only pulses followed by another are taken.
let window_close_ns = 1e3
let main_edge_ns = 0
let main_edge_min_ns = 1e3
let side = 1
while side le 4
  if side eq 1
    let main = v(ck1_1)
    let aux = v(cka_1)
  end
  if side eq 2
    let main = v(ck2_1)
    let aux = v(ckb_1)
  end
  if side eq 3
    let main = v(ck1_2)
    let aux = v(cka_2)
  end
  if side eq 4
    let main = v(ck2_2)
    let aux = v(ckb_2)
  end
  let above = main gt high
  let last = length(above)-1
  let before = last-1
  let pulses = mean((above[1,$&last]-above[0,$&before]) gt 0.5)*last
  let k = 1
  while k lt pulses
    meas tran rise_at when main=$&high rise=$&k > /dev/null
    meas tran closing trig aux val=$&high rise=1 td=$&rise_at targ main val=$&high fall=$&k > /dev/null
    if closing*1e9 lt window_close_ns
      let window_close_ns = closing*1e9
    end
    meas tran main_rise trig main val=$&low rise=$&k targ main val=$&high rise=$&k > /dev/null
    meas tran main_fall trig main val=$&high fall=$&k targ main val=$&low fall=$&k > /dev/null
    if main_rise*1e9 gt main_edge_ns
      let main_edge_ns = main_rise*1e9
    end
    if main_rise*1e9 lt main_edge_min_ns
      let main_edge_min_ns = main_rise*1e9
    end
    if main_fall*1e9 gt main_edge_ns
      let main_edge_ns = main_fall*1e9
    end
    if main_fall*1e9 lt main_edge_min_ns
      let main_edge_min_ns = main_fall*1e9
    end
    let k = k+1
  end
  let side = side+1
end

* RESULTS
print guard_min_ns
print window_close_ns
print main_edge_ns
print main_edge_min_ns
print park_cycles
print first_pump_cycles

* DISABLED CURRENT
* The default tolerance leaves a charge error of about 1 nA in the average,
* as large as the leakage at tt, so the disabled span is rerun tighter.
option reltol=1e-4
tran 50p 100n
meas tran idd_off avg i(vsupply) from=40n to=100n > /dev/null
let idd_off_ua = -idd_off*1e6

print idd_off_ua
.endc

.end
