* Planted for tests/test_spice.tcl: the second instance of a kit inverter must be found,
* although its cell name sits on a continuation line. Names in comments do not count.
.subckt planted VDD VSS IN OUT
* sky130_fd_sc_hd__inv_1 in a comment is no instance
Xown_n OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; sky130_fd_sc_hd__inv_2
Xkit IN VSS VSS VDD VDD
+ OUT sky130_fd_sc_hd__inv_1
.ends
