.subckt divider VDD VSS VBIAS PUMP_EN TAP

* ENABLE COMPLEMENT
Xinv_p ENABLE_B PUMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, so a fast PUMP_EN edge kicks ENABLE_B past the rails by 30 mV at most
Xinv_n ENABLE_B PUMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, as the pull-up
Xenable_b_cap VSS ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; gate capacitor, about 9 fF, so the ENABLE edge cannot couple ENABLE_B past a rail

* LEVEL SHIFTER
* The pull-downs are wide and the cross-coupled loads long, so a 1.8 V gate drive
* still flips the latch at the slow corner with VBIAS up to 4 V.
Xshift_on GATE PUMP_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5 nf=1 ; strong against the load pfet
Xshift_off GATE_B ENABLE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5 nf=1 ; strong against the load pfet
Xload_on GATE GATE_B VBIAS VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 nf=1 ; weak, long channel
Xload_off GATE_B GATE VBIAS VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 nf=1 ; weak, long channel

* TOP SWITCH
Xswitch TOP GATE VBIAS VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5.0 as=5.0 pd=21 ps=21 nf=1 ; about 0.5 kohm, 0.1 % of the top leg

* TOP LEG
* The ratio is set by the counts (8 over 4) of one 0.35 um strip, with the lower
* segments 2 % longer. That puts the trip point at 3.55 V, 50 mV under 3.6 V,
* because a skipped-cycle loop holds its mean above the trip point by about half a
* pulse at no load, and mismatch spreads the mean by about 0.1 V either way.
* The string draws 6 uA at 3.6 V, which keeps the no-load skip period near 1 us.
Xtop1 TOP T1 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xtop2 T1 T2 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xtop3 T2 T3 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xtop4 T3 T4 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xtop5 T4 T5 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xtop6 T5 T6 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xtop7 T6 T7 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xtop8 T7 TAP VSS sky130_fd_pr__res_high_po_0p35 l=50

* BOTTOM LEG
Xbottom1 TAP B1 VSS sky130_fd_pr__res_high_po_0p35 l=51
Xbottom2 B1 B2 VSS sky130_fd_pr__res_high_po_0p35 l=51
Xbottom3 B2 B3 VSS sky130_fd_pr__res_high_po_0p35 l=51
Xbottom4 B3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=51

* COMPENSATION
Xcomp_top TOP TAP sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25 ; 0.5 pF, trimmed up for the parasitics at TAP and the longer lower leg
Xcomp_bottom1 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 ; 0.5 pF
Xcomp_bottom2 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 ; 0.5 pF

* TAP PULL-DOWN
Xpull_down TAP ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; discharges 1.5 pF in tens of ns

* WIRE LOADS
Cwire_top TOP VSS 5f
Cwire_tap TAP VSS 5f
Cwire_gate GATE VSS 2f
Cwire_gate_b GATE_B VSS 2f

.ends
