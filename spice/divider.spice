* GATES
* Every terminal gets the diffusion of a 0.29 um contacted strip, and logic PMOS use
* L = 0.2 against their leakage at fast and 105 C.
.subckt divider_damper N VSS
XC VSS N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; about 9 fF, holds a stack node within the rails
.ends divider_damper

.subckt divider_inverter A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
.ends divider_inverter

.subckt divider_nand A B Y VDD VSS
XNA Y A STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
XNB STACK B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
Xdamp STACK VSS divider_damper
.ends divider_nand

.subckt divider_nor A B Y VDD VSS
XPB STACK B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 ; twice the NMOS for the series pair
XPA Y A STACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 ; twice the NMOS for the series pair
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, static load
Xdamp STACK VSS divider_damper
.ends divider_nor

.subckt divider VDD VSS VBIAS PUMP_EN TAP LEVEL1 LEVEL0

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
Xbottom4 B3 B4 VSS sky130_fd_pr__res_high_po_0p35 l=51

* LEVEL SECTIONS
* Each lower level adds one strip under the 3.6 V leg, so every trip point is its
* level times 3.55/3.6. A switch shorts the string to VSS just under the strips in
* use, and the ones further down are shorted as well, so at most 0.5 V lies across
* any switch.
Xextra1 B4 B5 VSS sky130_fd_pr__res_high_po_0p35 l=29.72 ; 3.3 V and below, trip at 3.254 V
Xextra2 B5 B6 VSS sky130_fd_pr__res_high_po_0p35 l=39.22 ; 3.0 V and below, trip at 2.958 V
Xextra3 B6 VSS VSS sky130_fd_pr__res_high_po_0p35 l=55.53 ; 2.7 V, trip at 2.663 V
Xshort4 B4 ABOVE33 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; about 40 ohm in series with the 3.6 V leg, which moves its trip by under 1 mV
Xshort5 B5 ABOVE30 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; as Xshort4
Xshort6 B6 ABOVE27 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; as Xshort4

* LEVEL DECODE
Xabove33 LEVEL1 LEVEL0 ABOVE33 VDD VSS divider_nor
Xabove30 LEVEL1 ABOVE30 VDD VSS divider_inverter
Xabove27 LEVEL1 LEVEL0 ABOVE27 VDD VSS divider_nand

* COMPENSATION
* The bottom capacitance follows the bottom leg's conductance, so both legs keep
* one time constant at every level, and the conductance falls in three equal steps
* from 3.6 to 2.7 V. An unused step's lower plate floats on its off switch and adds
* only that junction to TAP.
Xcomp_top TOP TAP sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25 ; 0.5 pF, trimmed up for the parasitics at TAP and the longer lower leg
Xcomp_bottom TAP VSS sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4 ; 0.62 pF, the 2.7 V part
Xcomp_step1 TAP STEP1 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 ; 0.125 pF, 3.0 V and above
Xcomp_step2 TAP STEP2 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 ; as Xcomp_step1, 3.3 V and above
Xcomp_step3 TAP STEP3 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 ; as Xcomp_step1, 3.6 V
Xconnect1 STEP1 ABOVE27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, about 0.3 ns with its step
Xconnect2 STEP2 ABOVE30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; as Xconnect1
Xconnect3 STEP3 ABOVE33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; as Xconnect1

* TAP PULL-DOWN
Xpull_down TAP ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; discharges 1.5 pF in tens of ns

* WIRE LOADS
Cwire_top TOP VSS 5f
Cwire_tap TAP VSS 5f
Cwire_gate GATE VSS 2f
Cwire_gate_b GATE_B VSS 2f

.ends
