.subckt testload VDD VSS VREF LOAD_EN VBIAS

* ENABLE BUFFER
Xenable_p ENABLE_B LOAD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, so a fast LOAD_EN edge kicks ENABLE_B little
Xenable_n ENABLE_B LOAD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, as the pull-up
Xcascode_drive_p CASCODE_GATE ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; cascode and switch gates in about 1 ns, hvt because it is off while the load is
Xcascode_drive_n CASCODE_GATE ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; holds the cascode off while VBIAS moves

* BIAS BRANCH
Xbias_res VREF BIAS_TOP VSS sky130_fd_pr__res_high_po_0p69 l=96 ; about 47 kohm, 0.47 V at 10 uA
Xbias_switch BIAS_TOP CASCODE_GATE BIAS_GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; about 10 mV drop at 10 uA
Xbias_clamp BIAS_GATE ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; holds the mirror gate off

* MIRROR
* One diode unit against ten output units, all 4/1 um to keep the overdrive and its spread small.
Xdiode BIAS_GATE BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit, 10 uA
Xmirror1 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror2 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror3 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror4 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror5 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror6 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror7 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror8 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror9 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit
Xmirror10 MIRROR BIAS_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit

* CASCODE
* The gate sits at VDD, so the mirror drain stays near VDD - 0.9 V and no 1.8 V
* device sees VBIAS.
Xcascode VBIAS CASCODE_GATE MIRROR VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5.0 as=5.0 pd=21 ps=21 nf=1 ; about 0.2 V overdrive at 100 uA

* WIRE LOADS
Cwire_bias_gate BIAS_GATE VSS 5f
Cwire_mirror MIRROR VSS 5f
Cwire_enable_b ENABLE_B VSS 1f
Cwire_cascode_gate CASCODE_GATE VSS 2f

.ends
