* GATES
* Every terminal gets the diffusion of a 0.29 um contacted strip. Logic PMOS use
* L = 0.2, because at 0.15 they leak about 0.1 uA/um at fast, 105 C.

* Gate capacitor on a node that would otherwise be left light and floating, so
* the gate and channel charge of its neighbours cannot kick it past a rail. It sits
* in inversion near VDD and in accumulation below VSS, where it is needed.
* Each one costs switching charge, so nodes that switch every pumped cycle take
* half the length (about 5 fF) where that holds them within the rails.
.subckt clkgen_damper N VSS l=1
XC VSS N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l={l} ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ about 9 fF at l = 1
.ends clkgen_damper

.subckt clkgen_inverter A Y VDD VSS wn=0.42 wp=0.42 nlen=0.15 plen=0.2
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
.ends clkgen_inverter

* A sits at the output end of the stack, so it takes the later input.
.subckt clkgen_nand A B Y VDD VSS wn=0.42 wp=0.42 damp=1
XNA Y A STACK VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XNB STACK B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
Xdamp STACK VSS clkgen_damper l={damp}
.ends clkgen_nand

.subckt clkgen_nor A B Y VDD VSS wn=0.42 wp=0.84 damp=1
XPB STACK B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
XPA Y A STACK VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
Xdamp STACK VSS clkgen_damper l={damp}
.ends clkgen_nor

* Y = not (A1 and A2 or B)
.subckt clkgen_aoi A1 A2 B Y VDD VSS wn=0.42 wp=0.84 damp=1
XNA1 Y A1 STACK VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XNA2 STACK A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XPA1 PULL A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
XPA2 PULL A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
XPB Y B PULL VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
Xdamp_n STACK VSS clkgen_damper l={damp}
Xdamp_p PULL VSS clkgen_damper l={damp}
.ends clkgen_aoi

* Y = not ((A1 or A2) and B)
.subckt clkgen_oai A1 A2 B Y VDD VSS wn=0.42 wp=0.84 damp=1
XNB Y B STACK VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XNA1 STACK A1 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XNA2 STACK A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1   $ sized by the instance
XPA2 PULL A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
XPA1 Y A1 PULL VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1   $ sized by the instance
Xdamp_n STACK VSS clkgen_damper l={damp}
Xdamp_p PULL VSS clkgen_damper l={damp}
.ends clkgen_oai

* Latch, transparent while C is high and CN low. The keeper is always on and
* ratioed against the pass gate, so no node of the latch is ever left floating.
.subckt clkgen_latch D X XB C CN VDD VSS
XNT D C X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum pass gate
XPT D CN X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum pass gate
XNF XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum
XPF XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum
XNK X XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak keeper, a sixth of the weakest data driver
XPK X XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak keeper, a sixth of the weakest data driver
.ends clkgen_latch

* MAIN PLATE DRIVER
* The final PMOS gate PG is pulled down by a mirrored current and held back by
* the Miller capacitor, so the plate rises at about I/C whatever its load, light
* while the flying node floats and heavy once its PMOS conducts. MFAST bypasses
* the mirror until PG reaches the sense threshold, which lies near the final
* PMOS threshold.
* The final PMOS and NMOS hand over at their thresholds, so they barely conduct
* together (about 1 uA a driver of overlap at fast). On a rise the final NMOS holds
* the plate while PG falls towards the threshold, else the Miller capacitor would
* pull a plate of about 0.4 pF below ground, and it lets go on an early sense just
* before the final PMOS conducts. On a fall PG is pulled up at once, while a
* keeper holds the plate at VDD against the Miller capacitor, the window closes
* once PG is up (PG_UP), and the final NMOS takes the plate down only once the
* auxiliary plate is back high.
.subckt clkgen_plate_driver OTHER_LOW REQUEST AUX_HIGH_N BIAS OFF PLATE PG_UP VDD VSS
Xcommand OTHER_LOW REQUEST HOLD VDD VSS clkgen_nand wn=1 wp=1   $ drives the RISE inverter, the sense clear and PULL
Xrise HOLD RISE VDD VSS clkgen_inverter wn=1 wp=2   $ about 30 fF of switch and gate inputs
XMPU PG RISE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1   $ lifts PG and the Miller capacitor in about 0.3 ns
XMSINK PG BIAS SINK VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ twenty times the reference, about 35 uA
XMFAST PG PG_HIGH SINK VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1   $ bypass while PG is above the sense threshold, weak enough that the sense stops it near the threshold
XMPD SINK RISE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ switch, carries MFAST
XCM PG PLATE sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9   $ 30 fF and the final PMOS overlap, about 0.7 V/ns at 35 uA, small because its charge is drawn on every fall
* The sense is cleared while the rise request is off and set by its PMOS once PG
* has reached a PMOS threshold below VDD, so no NMOS gate on PG couples its fall
* into the sense output. It then holds until the request ends, although the
* Miller capacitor lifts PG back over the threshold as the plate starts to move.
XSENSE_P PG_SENSE PG VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1   $ sets the sense in about 0.1 ns once it conducts
XSENSE_N PG_SENSE HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ clears the sense as the fall starts
Xrestore PG_SENSE PG_HIGH VDD VSS clkgen_inverter wn=1 wp=2   $ holds the MFAST gate against its channel
Xdamp_sense PG_SENSE VSS clkgen_damper l=0.5
Xdamp_high PG_HIGH VSS clkgen_damper
Xdamp_high2 PG_HIGH VSS clkgen_damper
* The early sense is the same on a low-threshold device, so the final NMOS lets
* go while PG is still about 0.15 V above the final PMOS threshold. The device leaks
* about 1 uA at fast and 105 C into its clear, so its source is switched off while
* the macro is disabled (OFF is RELV_N).
XEARLY_S EARLY_TOP OFF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ switch only
Xdamp_early_top EARLY_TOP VSS clkgen_damper l=0.5
XEARLY_P PG_EARLY PG EARLY_TOP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1   $ trips about 0.15 V before XSENSE_P
XEARLY_N PG_EARLY HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ clears the early sense as the fall starts
Xdamp_early PG_EARLY VSS clkgen_damper l=0.5
* The keeper lets go as the final NMOS turns on, and the two overlap for a few
* tens of ps through the keeper's 3 um only.
Xkeep_n HOLD AUX_HIGH_N KEEP_N VDD VSS clkgen_nand wn=1 wp=2 damp=0.5   $ keeper gate in about 50 ps
XMK PLATE KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1   $ about 300 ohm against 0.25 mA of Miller current, small so the plate edges hardly reach KEEP_N
* PULL = not (PG_EARLY or HOLD and AUX_HIGH_N)
Xpull AUX_HIGH_N HOLD PG_EARLY PULL VDD VSS clkgen_aoi wn=1 wp=2 damp=2   $ final NMOS gate in about 0.1 ns, 18 fF on its stack nodes, the NMOS one floating while HOLD falls
* PG up, for the window, which closes only once the final PMOS is off. Long
* channels keep the crowbar small while PG rests near mid-rail during the slew.
Xup_n PG PG_UP_N VDD VSS clkgen_inverter wn=0.42 wp=0.42 nlen=0.5 plen=0.5   $ trips near mid-rail
Xup PG_UP_N PG_UP VDD VSS clkgen_inverter   $ minimum
Xdamp_up_n PG_UP_N VSS clkgen_damper l=0.5
XMP PLATE PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1   $ the heavy part of the rise at slow; 50 um cost gate charge and moved no more charge
XMN PLATE PULL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ about 1 ns fall
Cwire_pg PG VSS 5f
Xdamp_pull PULL VSS clkgen_damper
.ends clkgen_plate_driver

* AUXILIARY PLATE DRIVER
* The plate is low (its PMOS window open) while the main plate is above its
* middle sense and either its half of the pump clock lasts or the final PMOS gate
* is not yet up. A skipped half never lifts the main plate, so the clock alone
* stands for the request.
.subckt clkgen_aux_driver HALF_N MIDDLE_N PG_UP AUX VDD VSS
Xopen PG_UP HALF_N MIDDLE_N OPEN VDD VSS clkgen_aoi wn=0.6 wp=1.5   $ drives the final inverter in about 0.1 ns
Xdrive OPEN AUX VDD VSS clkgen_inverter wn=1.6 wp=3.2   $ 0.4 to 0.6 ns on about 0.2 pF
.ends clkgen_aux_driver

* FOUR PHASES OF ONE STAGE
* Each step waits on the sensed state of a plate: a main plate rises once the
* other has fallen, its window opens half way up the rise, and it falls once its
* auxiliary plate is back high. The weak side of each sense is slow, which delays
* every step in its safe direction.
.subckt clkgen_phases REQA REQB HIGH_HALF_N LOW_HALF_N BIAS OFF CK1 CK2 CKA CKB VDD VSS middle_wn=0.42 middle_wp=1
Xlow1 CK1 LOW1 VDD VSS clkgen_inverter wn=1 wp=0.42 plen=0.7   $ trips near 0.5 V, weak pull-up sets the guard at fast
Xlow2 CK2 LOW2 VDD VSS clkgen_inverter wn=1 wp=0.42 plen=0.7   $ as Xlow1
Xmiddle1 CK1 MIDDLE1_N VDD VSS clkgen_inverter wn={middle_wn} wp={middle_wp}   $ set by the instance
Xmiddle2 CK2 MIDDLE2_N VDD VSS clkgen_inverter wn={middle_wn} wp={middle_wp}   $ as Xmiddle1
Xhigha CKA HIGHA_N VDD VSS clkgen_inverter wn=0.42 nlen=1 wp=1   $ trips near 1.2 V, weak pull-down delays the main fall
Xhighb CKB HIGHB_N VDD VSS clkgen_inverter wn=0.42 nlen=1 wp=1   $ as Xhigha

Xdrive1 LOW2 REQA HIGHA_N BIAS OFF CK1 UP1 VDD VSS clkgen_plate_driver
Xdrive2 LOW1 REQB HIGHB_N BIAS OFF CK2 UP2 VDD VSS clkgen_plate_driver
Xdrivea HIGH_HALF_N MIDDLE1_N UP1 CKA VDD VSS clkgen_aux_driver
Xdriveb LOW_HALF_N MIDDLE2_N UP2 CKB VDD VSS clkgen_aux_driver
Xdamp_low1 LOW1 VSS clkgen_damper l=0.5
Xdamp_low2 LOW2 VSS clkgen_damper l=0.5
Xdamp_middle1 MIDDLE1_N VSS clkgen_damper l=0.5
Xdamp_middle2 MIDDLE2_N VSS clkgen_damper l=0.5
Xdamp_higha HIGHA_N VSS clkgen_damper l=0.5
Xdamp_highb HIGHB_N VSS clkgen_damper l=0.5
Xdamp_higha2 HIGHA_N VSS clkgen_damper l=0.5
Xdamp_highb2 HIGHB_N VSS clkgen_damper l=0.5
.ends clkgen_phases

.subckt clkgen VDD VSS CLK EN TEST PUMP_EN RUN CKCMP ENABLE HELD CLKCTRL RELV RELV_N RELS RELS_N REL1 REL1_N CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 LEVEL1 LEVEL0

* CLOCK INPUT
Xclock CLK clock_n VDD VSS clkgen_inverter wn=0.65 wp=1.3   $ about 10 fF of latch and gate inputs

* CTRL CLOCK GATE
* The latch is transparent while CLK is low, so CLKCTRL passes whole pulses only.
Xrequest EN TEST request_n VDD VSS clkgen_nor   $ minimum
Xdamp_request request_n VSS clkgen_damper
Xrequest_latch request_n ctrl_off ctrl_on clock_n CLK VDD VSS clkgen_latch
Xdamp_ctrl_on ctrl_on VSS clkgen_damper
Xctrl_clock clock_n ctrl_off CLKCTRL VDD VSS clkgen_nor wn=1 wp=2   $ drives the ctrl clock tree input
Cwire_clkctrl CLKCTRL VSS 10f

* ENABLE SEQUENCING
* A release is accepted only once every hold has engaged (RELS_N high), and then
* keeps itself until PUMP_EN falls. The gate output is RELV_N itself.
Xaccept ENABLE RELS_N PUMP_EN RELV_N VDD VSS clkgen_oai wn=1 wp=1   $ drives both delay switches, the clears and two inverters
Xenable RELV_N ENABLE VDD VSS clkgen_inverter wn=1 wp=2   $ comparator, divider and the sequencing gates
Xrelv RELV_N RELV VDD VSS clkgen_inverter wn=1 wp=2   $ holds a level shifter gate against its thick-oxide drain swing
Xdamp_relv RELV VSS clkgen_damper

* Stage holds engage about 300 ns after disable, once VBIAS has been pulled near VDD.
XPDLY delay RELV_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ charges the delay node in a few ns on release
XNDLY delay_r RELV_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ discharge through XRDLY only
XRDLY delay delay_r VSS sky130_fd_pr__res_high_po_0p35 l=490   $ 500 kohm, with 0.5 pF about 250 ns to the inverter threshold
XCDLY delay VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF
Xrels_n delay RELS_N VDD VSS clkgen_inverter nlen=1 plen=1   $ long channels against the crowbar of the slow ramp
Xrels RELS_N RELS VDD VSS clkgen_inverter wn=1 wp=2   $ holds two level shifter gates against their drain swing
Xdamp_rels RELS VSS clkgen_damper
Xheld PUMP_EN RELS HELD VDD VSS clkgen_nor   $ minimum
Cwire_held HELD VSS 5f

* STAGE 1 PARK
* OUT1 stays held and stage 1 idle for about 18 cycles after release. At 3.0 and
* 2.7 V (LEVEL1 high) the park lasts until the disable, so stage 2 pumps alone
* from OUT1 at VDD as a doubler.
XPPARK park_r RELV_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ switch only
XRPARK park_r park VSS sky130_fd_pr__res_high_po_0p35 l=980   $ 1 Mohm, with 0.7 pF about 360 ns to the inverter threshold
XCPARK park VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19   $ 0.7 pF
XNPARK park RELV_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ empties 0.7 pF within a few ns on disable
Xpark_n park parked VDD VSS clkgen_inverter nlen=1 plen=1   $ long channels against the crowbar of the slow ramp
Xpark_done parked LEVEL1 joinable VDD VSS clkgen_nor   $ minimum

* OUT1 is released with the other stage holds and not while stage 1 is parked.
Xrel1_n RELV_N joinable RELS REL1_N VDD VSS clkgen_oai wn=1 wp=2   $ holds REL1_N against the release routes beside it in the core
Xdamp_rel1_n REL1_N VSS clkgen_damper
Xrel1 REL1_N REL1 VDD VSS clkgen_inverter wn=1 wp=2   $ holds a level shifter gate against its drain swing
Xdamp_rel1 REL1 VSS clkgen_damper

* ARMING AND COMPARATOR CLOCK
* The pump clock starts with a whole CLK pulse. CKCMP first falls at the end of
* the first whole pulse, so the first decision comes after a full comparator reset
* and the first pumped cycle a full period after the release.
Xenable_latch ENABLE started started_n clock_n CLK VDD VSS clkgen_latch
Xdamp_started started VSS clkgen_damper
Xdamp_started2 started VSS clkgen_damper
Xdamp_started_n started_n VSS clkgen_damper
XNCLEAR_START started RELV_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ overrides the keeper
Xpump_clock clock_n started_n pump_clock VDD VSS clkgen_nor wn=0.65 wp=1.3   $ six latch and gate inputs
Xpump_clock_n pump_clock pump_clock_n VDD VSS clkgen_inverter wn=0.65 wp=1.3   $ six latch and gate inputs
Xarm_latch started_n armed_n armed pump_clock pump_clock_n VDD VSS clkgen_latch
Xdamp_armed armed VSS clkgen_damper
Xdamp_armed_n armed_n VSS clkgen_damper
XPCLEAR_ARM armed_n ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ overrides the keeper
Xckcmp clock_n armed CKCMP VDD VSS clkgen_nand wn=1 wp=1   $ the comparator's clock inverter and 10 fF of wire

* CYCLE GATE
* RUN changes only after CKCMP falls, which follows the fall of the pump clock,
* so a pumped cycle's first half sees a steady RUN. The second half runs from a
* copy of the request taken while CLK was high.
Xrun_n RUN run_n VDD VSS clkgen_inverter   $ minimum, keeps the comparator latch lightly loaded
Xjoin_latch REL1_N joined_n joined clock_n CLK VDD VSS clkgen_latch
Xrun1_n joined RUN run1_n VDD VSS clkgen_nand   $ minimum

Xrequest_a1 pump_clock_n run1_n reqa1 VDD VSS clkgen_nor   $ minimum
Xpump1_latch run1_n pump1_n pump1 pump_clock pump_clock_n VDD VSS clkgen_latch
XPCLEAR_1 pump1_n ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ overrides the keeper
Xrequest_b1 pump_clock pump1_n reqb1 VDD VSS clkgen_nor   $ minimum
Xdamp_pump1 pump1 VSS clkgen_damper

Xrequest_a2 pump_clock_n run_n reqa2 VDD VSS clkgen_nor   $ minimum
Xpump2_latch run_n pump2_n pump2 pump_clock pump_clock_n VDD VSS clkgen_latch
XPCLEAR_2 pump2_n ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ overrides the keeper
Xrequest_b2 pump_clock pump2_n reqb2 VDD VSS clkgen_nor   $ minimum
Xdamp_pump2 pump2 VSS clkgen_damper

* PLATE PHASES AND DRIVERS
* Side A windows may open while the pump clock is high. CKCMP is low in exactly
* the low halves of an armed pump clock, so it stands for side B.
* One reference sets the plate slew of all four drivers. It is off while disabled.
XPBIAS bias_top RELV_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ switch only
XRBIAS bias_top slew_bias VSS sky130_fd_pr__res_high_po_0p35 l=600   $ about 600 kohm, 1.8 uA
XNBIAS slew_bias slew_bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1   $ a twentieth of each mirror output
* Stage 1's flying node passes OUT1 earlier in its rise than stage 2's passes VBIAS,
* so its window sense trips lower.
Xstage1 reqa1 reqb1 pump_clock_n CKCMP slew_bias RELV_N CK1_1 CK2_1 CKA_1 CKB_1 VDD VSS clkgen_phases middle_wn=1 middle_wp=0.42
Xstage2 reqa2 reqb2 pump_clock_n CKCMP slew_bias RELV_N CK1_2 CK2_2 CKA_2 CKB_2 VDD VSS clkgen_phases

.ends clkgen
