Nesvolt start-up from enable at one load
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=1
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
.endc
.end
