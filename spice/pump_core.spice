.subckt pump_core VDD VSS CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 RELV RELV_N RELS RELS_N REL1 REL1_N VBIAS

* STAGE 1 (VDD to OUT1)
* Flying capacitors, top plate on the flying node so the bottom-plate parasitic hangs on the driver
XCFA1 FA1 CK1_1 sky130_fd_pr__cap_mim_m3_1 w=44 l=44   $ 4 pF: about 3.6 pC a transfer at 0.9 V excess
XCFB1 FB1 CK2_1 sky130_fd_pr__cap_mim_m3_1 w=44 l=44   $ mirror of XCFA1
XCGA1 GA1 CKA_1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 0.15 pF: a 1.2 V kick flips the latch with margin at 1.0 V of stage swing and overshoots the rails little
XCGB1 GB1 CKB_1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ mirror of XCGA1

* Charge transfer switches
XMNA1 FA1 FB1 VDD VDD sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ 85 ohm at full drive, recharge well inside a half period
XMNB1 FB1 FA1 VDD VDD sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ mirror of XMNA1
XMPA1 FA1 GA1 OUT1 OUT1 sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1   $ about 250 ohm at 1.2 V drive, 1 ns RC with 4 pF
XMPB1 FB1 GB1 OUT1 OUT1 sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1   $ mirror of XMPA1

* Gate latch, side A
* The latch takes the aux node to OUT1 when kicked up and clamps it at VDD when kicked down, so the gate swings between stage input and output.
* Its second node is kicked the other way at the same edge, so the kick never has to overpower the latch.
XIKA1P CKAN_1 CKA_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ kick inverter, 2 um holds CKAN_1 near VDD while the latch swing couples back through XCNA1
XIKA1N CKAN_1 CKA_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1   $ kick inverter, holds CKAN_1 near VSS against the same coupling
XCNA1 GAN1 CKAN_1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ 50 fF, about 3x the latch gates on that node
XLPA1 GAN1 GA1 OUT1 OUT1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense, flips the latch within 0.1 ns of a kick
XLNA1 GAN1 GA1 VDD VDD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense
XRPA1 GA1 GAN1 OUT1 OUT1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ restore high, settles a kick overshoot in about 0.3 ns
XKNA1 GA1 GAN1 VDD VDD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ clamp low, removes a kick undershoot in about 0.3 ns

* Gate latch, side B
XIKB1P CKBN_1 CKB_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ kick inverter, 2 um holds CKBN_1 near VDD while the latch swing couples back through XCNB1
XIKB1N CKBN_1 CKB_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1   $ kick inverter, holds CKBN_1 near VSS against the same coupling
XCNB1 GBN1 CKBN_1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ as XCNA1
XLPB1 GBN1 GB1 OUT1 OUT1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense, flips the latch within 0.1 ns of a kick
XLNB1 GBN1 GB1 VDD VDD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense
XRPB1 GB1 GBN1 OUT1 OUT1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ mirror of XRPA1
XKNB1 GB1 GBN1 VDD VDD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ mirror of XKNA1

* OUT1 reservoir
* Stage 2 recharges its flying node from OUT1 as its plate rises, before stage 1's window opens, so OUT1 needs its own charge store.
XCOUT1 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ 2 pF: keeps the 3.6 pC draw to about 1 V of dip

* STAGE 2 (OUT1 to VBIAS)
XCFA2 FA2 CK1_2 sky130_fd_pr__cap_mim_m3_1 w=44 l=44   $ 4 pF, same as stage 1 so both carry equal charge
XCFB2 FB2 CK2_2 sky130_fd_pr__cap_mim_m3_1 w=44 l=44   $ mirror of XCFA2
XCGA2 GA2 CKA_2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ as XCGA1
XCGB2 GB2 CKB_2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ mirror of XCGA2

XMNA2 FA2 FB2 OUT1 OUT1 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ body on the stage input, no body effect
XMNB2 FB2 FA2 OUT1 OUT1 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ mirror of XMNA2
XMPA2 FA2 GA2 VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1   $ as XMPA1
XMPB2 FB2 GB2 VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1   $ mirror of XMPA2

XIKA2P CKAN_2 CKA_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ kick inverter, 2 um holds CKAN_2 near VDD while the latch swing couples back through XCNA2
XIKA2N CKAN_2 CKA_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1   $ kick inverter, holds CKAN_2 near VSS against the same coupling
XCNA2 GAN2 CKAN_2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ as XCNA1
XLPA2 GAN2 GA2 VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense, flips the latch within 0.1 ns of a kick
XLNA2 GAN2 GA2 OUT1 OUT1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense
XRPA2 GA2 GAN2 VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ restore high
XKNA2 GA2 GAN2 OUT1 OUT1 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ clamp low

XIKB2P CKBN_2 CKB_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ kick inverter, 2 um holds CKBN_2 near VDD while the latch swing couples back through XCNB2
XIKB2N CKBN_2 CKB_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1   $ kick inverter, holds CKBN_2 near VSS against the same coupling
XCNB2 GBN2 CKBN_2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ as XCNA1
XLPB2 GBN2 GB2 VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense, flips the latch within 0.1 ns of a kick
XLNB2 GBN2 GB2 OUT1 OUT1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ fast sense
XRPB2 GB2 GBN2 VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ restore high
XKNB2 GB2 GBN2 OUT1 OUT1 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ clamp low

* LEVEL SHIFTERS
* The release pairs come from clkgen's enable sequencing. Each shifter's output sits at the
* highest node of its stage when released and at VSS when holding.
XS1N1 HG1N RELS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down, 2x the cross-coupled pull-up
XS1N2 HG1 RELS_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down
XS1P1 HG1N HG1 OUT1 OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up
XS1P2 HG1 HG1N OUT1 OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up

XSON1 HO1N REL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down
XSON2 HO1 REL1_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down
XSOP1 HO1N HO1 OUT1 OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up
XSOP2 HO1 HO1N OUT1 OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up

XS2N1 HG2N RELS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down
XS2N2 HG2 RELS_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down
XS2P1 HG2N HG2 VBIAS VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up
XS2P2 HG2 HG2N VBIAS VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up

XSVN1 HVN RELV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down
XSVN2 HV RELV_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ pull-down
XSVP1 HVN HV VBIAS VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up
XSVP2 HV HVN VBIAS VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ weak cross-coupled pull-up

* HOLDS TO VDD
XHV VBIAS HV VDD VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1   $ about 400 ohm, discharges 101 pF in about 40 ns
XHO1 OUT1 HO1 VDD OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1   $ about 125 ohm, feeds stage 2 while stage 1 is parked
XHFA1 FA1 HG1 VDD OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ 7 kohm, 30 ns on 4 pF
XHFB1 FB1 HG1 VDD OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ as XHFA1
XHGA1 GA1 HG1 VDD OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum, 0.3 pF node
XHGB1 GB1 HG1 VDD OUT1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum, 0.3 pF node
XHFA2 FA2 HG2 VDD VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ 7 kohm, 30 ns on 4 pF
XHFB2 FB2 HG2 VDD VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ as XHFA2
XHGA2 GA2 HG2 VDD VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum, 0.3 pF node
XHGB2 GB2 HG2 VDD VBIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum, 0.3 pF node

.ends pump_core
