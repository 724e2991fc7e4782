Nesvolt hold currents over the skips of a no-load regulation
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=0
.param tloadoff=1

* Precharged as in the regulation bench, so the run holds several skips.
Venable ens 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vprecharge vpre 0 3.57
Vprecharge_control prec 0 PWL(0 1 40n 1 40.1n 0)
Sprecharge vpre vbias prec 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 1n 5u 0 0.1n
.control
* The device names are those of the schematic core, so the bench runs with --schematic.
save v(vbias) v(xdut.xpump.out1) v(run)
save @m.xdut.xpump.xhv.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xho1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhfa1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhfb1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhga1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhgb1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhfa2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhfb2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhga2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpump.xhgb2.msky130_fd_pr__pfet_g5v0d10v5[id]
run

* RELEASED CURRENTS
* Peak and mean of each hold's drain current, from 1 us, when every hold has long
* been released, to the end of the run. The peaks include the edges of each transfer,
* and the mean is the charge that a hold takes from its node over bursts and skips.
let worst = 0
let worst_mean = 0
let current_xhv = abs(@m.xdut.xpump.xhv.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhv max current_xhv from=1u to=5u
meas tran mean_xhv avg current_xhv from=1u to=5u
let worst = (worst + peak_xhv + abs(worst - peak_xhv))/2
let worst_mean = (worst_mean + mean_xhv + abs(worst_mean - mean_xhv))/2
let current_xho1 = abs(@m.xdut.xpump.xho1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xho1 max current_xho1 from=1u to=5u
meas tran mean_xho1 avg current_xho1 from=1u to=5u
let worst = (worst + peak_xho1 + abs(worst - peak_xho1))/2
let worst_mean = (worst_mean + mean_xho1 + abs(worst_mean - mean_xho1))/2
let current_xhfa1 = abs(@m.xdut.xpump.xhfa1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhfa1 max current_xhfa1 from=1u to=5u
meas tran mean_xhfa1 avg current_xhfa1 from=1u to=5u
let worst = (worst + peak_xhfa1 + abs(worst - peak_xhfa1))/2
let worst_mean = (worst_mean + mean_xhfa1 + abs(worst_mean - mean_xhfa1))/2
let current_xhfb1 = abs(@m.xdut.xpump.xhfb1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhfb1 max current_xhfb1 from=1u to=5u
meas tran mean_xhfb1 avg current_xhfb1 from=1u to=5u
let worst = (worst + peak_xhfb1 + abs(worst - peak_xhfb1))/2
let worst_mean = (worst_mean + mean_xhfb1 + abs(worst_mean - mean_xhfb1))/2
let current_xhga1 = abs(@m.xdut.xpump.xhga1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhga1 max current_xhga1 from=1u to=5u
meas tran mean_xhga1 avg current_xhga1 from=1u to=5u
let worst = (worst + peak_xhga1 + abs(worst - peak_xhga1))/2
let worst_mean = (worst_mean + mean_xhga1 + abs(worst_mean - mean_xhga1))/2
let current_xhgb1 = abs(@m.xdut.xpump.xhgb1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhgb1 max current_xhgb1 from=1u to=5u
meas tran mean_xhgb1 avg current_xhgb1 from=1u to=5u
let worst = (worst + peak_xhgb1 + abs(worst - peak_xhgb1))/2
let worst_mean = (worst_mean + mean_xhgb1 + abs(worst_mean - mean_xhgb1))/2
let current_xhfa2 = abs(@m.xdut.xpump.xhfa2.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhfa2 max current_xhfa2 from=1u to=5u
meas tran mean_xhfa2 avg current_xhfa2 from=1u to=5u
let worst = (worst + peak_xhfa2 + abs(worst - peak_xhfa2))/2
let worst_mean = (worst_mean + mean_xhfa2 + abs(worst_mean - mean_xhfa2))/2
let current_xhfb2 = abs(@m.xdut.xpump.xhfb2.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhfb2 max current_xhfb2 from=1u to=5u
meas tran mean_xhfb2 avg current_xhfb2 from=1u to=5u
let worst = (worst + peak_xhfb2 + abs(worst - peak_xhfb2))/2
let worst_mean = (worst_mean + mean_xhfb2 + abs(worst_mean - mean_xhfb2))/2
let current_xhga2 = abs(@m.xdut.xpump.xhga2.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhga2 max current_xhga2 from=1u to=5u
meas tran mean_xhga2 avg current_xhga2 from=1u to=5u
let worst = (worst + peak_xhga2 + abs(worst - peak_xhga2))/2
let worst_mean = (worst_mean + mean_xhga2 + abs(worst_mean - mean_xhga2))/2
let current_xhgb2 = abs(@m.xdut.xpump.xhgb2.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran peak_xhgb2 max current_xhgb2 from=1u to=5u
meas tran mean_xhgb2 avg current_xhgb2 from=1u to=5u
let worst = (worst + peak_xhgb2 + abs(worst - peak_xhgb2))/2
let worst_mean = (worst_mean + mean_xhgb2 + abs(worst_mean - mean_xhgb2))/2
let hold_peak_na = worst*1e9
let hold_mean_na = worst_mean*1e9
print hold_peak_na hold_mean_na
.endc
.end
