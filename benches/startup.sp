Nesvolt start-up from enable at one load
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=1
.param sel=0
.param tstop={iload > 1e-6 ? 4u : 5u}

Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)

.tran 1n {tstop} 0 0.1n
.control
run
let plate = v(xdut.ck1_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate
set filetype=binary
write stress.raw

* PMOS DRAIN FORWARD BIAS
* Largest voltage of a pump PMOS drain above its n-well, which is the stage output:
* the flying nodes (switch drains) and the gate latch nodes apart.
let switch = v(xdut.xpump.fa1)-v(xdut.xpump.out1)
let next = v(xdut.xpump.fb1)-v(xdut.xpump.out1)
let switch = (switch+next+abs(switch-next))/2
foreach node fa2 fb2
  let next = v(xdut.xpump.$node)-v(vbias)
  let switch = (switch+next+abs(switch-next))/2
end
let latch = v(xdut.xpump.ga1)-v(xdut.xpump.out1)
foreach node gb1 gan1 gbn1
  let next = v(xdut.xpump.$node)-v(xdut.xpump.out1)
  let latch = (latch+next+abs(latch-next))/2
end
foreach node ga2 gb2 gan2 gbn2
  let next = v(xdut.xpump.$node)-v(vbias)
  let latch = (latch+next+abs(latch-next))/2
end
let switch_forward_v = vecmax(switch)
let latch_forward_v = vecmax(latch)
print switch_forward_v latch_forward_v

* OUT1 LEAD
let lead = v(xdut.xpump.out1)-v(vbias)
let out1_lead_v = vecmax(lead)
print out1_lead_v

* WINDOW OPENINGS
* A window opens as its auxiliary plate falls through mid-rail, and its flying node
* must then stand at or above the stage output, else the output flows back into the
* node. The node's margin over the output is interpolated between the two steps
* around each opening, and the lowest and highest over the run are printed.
let middle = mean(v(vddpin))/2
let last = length(time)-1
let before = last-1
let window_node_min_v = 1e3
let window_node_max_v = -1e3
let openings_1 = 0
let openings_2 = 0
let side = 1
while side le 4
  if side eq 1
    let aux = v(xdut.cka_1)
    let margin = v(xdut.xpump.fa1)-v(xdut.xpump.out1)
  end
  if side eq 2
    let aux = v(xdut.ckb_1)
    let margin = v(xdut.xpump.fb1)-v(xdut.xpump.out1)
  end
  if side eq 3
    let aux = v(xdut.cka_2)
    let margin = v(xdut.xpump.fa2)-v(vbias)
  end
  if side eq 4
    let aux = v(xdut.ckb_2)
    let margin = v(xdut.xpump.fb2)-v(vbias)
  end
  let a0 = aux[0,$&before]
  let a1 = aux[1,$&last]
  let m0 = margin[0,$&before]
  let m1 = margin[1,$&last]
  let opening = (a0 gt middle)*(a1 le middle)
  let share = opening*(a0-middle)/(a0-a1+(1-opening))
  let at_opening = m0+share*(m1-m0)
  let lowest = vecmin(opening*at_opening+(1-opening)*1e3)
  let highest = vecmax(opening*at_opening-(1-opening)*1e3)
  if lowest lt window_node_min_v
    let window_node_min_v = lowest
  end
  if highest gt window_node_max_v
    let window_node_max_v = highest
  end
  if side le 2
    let openings_1 = openings_1+mean(opening)*length(opening)
  else
    let openings_2 = openings_2+mean(opening)*length(opening)
  end
  let side = side+1
end
* Stage 2 pumps at every level, so a run without its openings has no figure.
if openings_2 lt 1
  let window_node_min_v = -1e3
  echo "no window opening of stage 2 in the run"
end
let window_openings_1 = openings_1
let window_openings_2 = openings_2
print window_node_min_v window_node_max_v window_openings_1 window_openings_2
.endc
.end
