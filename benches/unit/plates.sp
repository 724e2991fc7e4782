Plate timing of clkgen driving pump_core in regulation
.include ../../spice/nesvolt.spice
.include ../fixture.spice
.param iload=1e-4
.param tloadoff=1

* The bench precharges VBIAS just above the target through 1 ohm until the macro
* is enabled at 40 ns. Stage 1 joins after its park, and the plates are measured
* from 1.2 us on, once OUT1 has settled.
Venable ens 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vprecharge vpre 0 3.62
Vprecharge_control prec 0 PWL(0 1 40n 1 40.1n 0)
Sprecharge vpre vbias prec 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
save v(vbias) v(vddpin) v(xdut.xpump.out1)
+ v(xdut.ck1_1) v(xdut.ck2_1) v(xdut.cka_1) v(xdut.ckb_1) v(xdut.xpump.fa1) v(xdut.xpump.fb1)
+ v(xdut.ck1_2) v(xdut.ck2_2) v(xdut.cka_2) v(xdut.ckb_2) v(xdut.xpump.fa2) v(xdut.xpump.fb2)
tran 0.05n 2u
meas tran supply_v avg v(vddpin) from=1.2u to=2u > /dev/null
let low = 0.1*supply_v
let high = 0.9*supply_v
let middle = 0.5*supply_v
let start = 1.2u
let last = length(time)-1
let before = last-1
let late = time[1,$&last] ge start

* Each side: main plate, auxiliary plate, flying node and stage output.
let stage = 1
while stage le 2
  let guard_ns = 1e3
  let rise_ns = 0
  let rise_floating_ns = 0
  let rise_conducting_ns = 0
  let fall_ns = 0
  let node_over_min_v = 1e3
  let node_over_max_v = -1e3
  let pulses = 0
  if stage eq 1
    let upper = (v(xdut.ck1_1)+v(xdut.ck2_1)+abs(v(xdut.ck1_1)-v(xdut.ck2_1)))/2
  else
    let upper = (v(xdut.ck1_2)+v(xdut.ck2_2)+abs(v(xdut.ck1_2)-v(xdut.ck2_2)))/2
  end

* GUARD
* The upper of the two main plates falls below 10 % at the start of each guard
* and rises above it at the end. Skipped cycles give long gaps, so the shortest
* gap is the guard. Only falls followed by another fall are taken, so every
* gap has its end.
  let above = upper gt low
  let falls = mean(((above[0,$&before]-above[1,$&last]) gt 0.5)*late)*last
  let k = 1
  while k lt falls
    meas tran gap_start when upper=$&low fall=$&k from=$&start > /dev/null
    meas tran gap_end when upper=$&low rise=1 from=$&gap_start > /dev/null
    if (gap_end-gap_start)*1e9 lt guard_ns
      let guard_ns = (gap_end-gap_start)*1e9
    end
    let k = k+1
  end

* EDGES AND WINDOWS
* Rise times are given as 10-90 % equivalents of the slope below and above
* mid-rail, the floating and the conducting part of the rise. Only pulses
* followed by another pulse are taken, so every edge has its crossings.
  let side = 1
  while side le 2
    if stage eq 1
      if side eq 1
        let main = v(xdut.ck1_1)
        let aux = v(xdut.cka_1)
        let node = v(xdut.xpump.fa1)-v(xdut.xpump.out1)
      else
        let main = v(xdut.ck2_1)
        let aux = v(xdut.ckb_1)
        let node = v(xdut.xpump.fb1)-v(xdut.xpump.out1)
      end
    else
      if side eq 1
        let main = v(xdut.ck1_2)
        let aux = v(xdut.cka_2)
        let node = v(xdut.xpump.fa2)-v(vbias)
      else
        let main = v(xdut.ck2_2)
        let aux = v(xdut.ckb_2)
        let node = v(xdut.xpump.fb2)-v(vbias)
      end
    end
    let above = main gt high
    let tops = mean(((above[1,$&last]-above[0,$&before]) gt 0.5)*late)*last
    let k = 1
    while k lt tops
      meas tran rise_high when main=$&high rise=$&k from=$&start > /dev/null
      let back = rise_high-8n
      meas tran rise_low when main=$&low rise=last from=$&back to=$&rise_high > /dev/null
      meas tran rise_middle when main=$&middle rise=last from=$&back to=$&rise_high > /dev/null
      meas tran fall_high when main=$&high fall=1 from=$&rise_high > /dev/null
      meas tran fall_low when main=$&low fall=1 from=$&fall_high > /dev/null
      meas tran opening when aux=$&middle fall=1 from=$&rise_low > /dev/null
      meas tran node_over find node at=$&opening > /dev/null
      let pulses = pulses+1
      if (rise_high-rise_low)*1e9 gt rise_ns
        let rise_ns = (rise_high-rise_low)*1e9
      end
      if 2*(rise_middle-rise_low)*1e9 gt rise_floating_ns
        let rise_floating_ns = 2*(rise_middle-rise_low)*1e9
      end
      if 2*(rise_high-rise_middle)*1e9 gt rise_conducting_ns
        let rise_conducting_ns = 2*(rise_high-rise_middle)*1e9
      end
      if (fall_low-fall_high)*1e9 gt fall_ns
        let fall_ns = (fall_low-fall_high)*1e9
      end
      if node_over lt node_over_min_v
        let node_over_min_v = node_over
      end
      if node_over gt node_over_max_v
        let node_over_max_v = node_over
      end
      let k = k+1
    end
    let side = side+1
  end

  if stage eq 1
    let pulses_1 = pulses
    let guard_ns_1 = guard_ns
    let rise_ns_1 = rise_ns
    let rise_floating_ns_1 = rise_floating_ns
    let rise_conducting_ns_1 = rise_conducting_ns
    let fall_ns_1 = fall_ns
    let window_node_min_v_1 = node_over_min_v
    let window_node_max_v_1 = node_over_max_v
  else
    let pulses_2 = pulses
    let guard_ns_2 = guard_ns
    let rise_ns_2 = rise_ns
    let rise_floating_ns_2 = rise_floating_ns
    let rise_conducting_ns_2 = rise_conducting_ns
    let fall_ns_2 = fall_ns
    let window_node_min_v_2 = node_over_min_v
    let window_node_max_v_2 = node_over_max_v
  end
  let stage = stage+1
end

meas tran vbias_mean_v avg v(vbias) from=$&start to=2u > /dev/null
meas tran out1_mean_v avg v(xdut.xpump.out1) from=$&start to=2u > /dev/null

* RESULTS
print pulses_1 guard_ns_1 rise_ns_1 rise_floating_ns_1 rise_conducting_ns_1 fall_ns_1 window_node_min_v_1 window_node_max_v_1
print pulses_2 guard_ns_2 rise_ns_2 rise_floating_ns_2 rise_conducting_ns_2 fall_ns_2 window_node_min_v_2 window_node_max_v_2
print vbias_mean_v out1_mean_v
.endc
.end
