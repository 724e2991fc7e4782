Nesvolt supply current of each block from enable at 100 uA, with the routed controller
.include ../spice/nesvolt.spice
.include surroundings.spice
.param iload=1e-4
.param tloadoff=1

Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)

* METERED TOP
* The analog top with each block's supply behind its own 0 V ammeter. The instance and
* net names are those of nesvolt, so the probes of the other benches reach the same nets.
* VBIAS has no ammeter, because 0 V sources on the VBIAS pins let the first transient
* step diverge at some corners (the divider's level shifter ran to hundreds of volts).
* The divider's current from VBIAS is taken as its top switch's drain current instead.
.subckt nesvolt_metered VDD VSS CLK VREF EN TEST PUMP_EN LOAD_EN VBIAS RUN HELD CLKCTRL LEVEL1 LEVEL0
Vclkgen VDD VDD_CLK 0
Vpump_core VDD VDD_PUMP 0
Vdivider VDD VDD_DIV 0
Vcomparator VDD VDD_CMP 0
Vtestload VDD VDD_LOAD 0
XCLK VDD_CLK VSS CLK EN TEST PUMP_EN RUN CKCMP ENABLE HELD CLKCTRL RELV RELV_N RELS RELS_N REL1 REL1_N CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 LEVEL1 LEVEL0 clkgen
XPUMP VDD_PUMP VSS CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 RELV RELV_N RELS RELS_N REL1 REL1_N VBIAS pump_core
XDIV VDD_DIV VSS VBIAS ENABLE TAP LEVEL1 LEVEL0 divider
XCMP VDD_CMP VSS CKCMP TAP VREF ENABLE RUN comparator
XLOAD VDD_LOAD VSS VREF LOAD_EN VBIAS testload
XWIRES VSS CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 CKCMP RUN ENABLE TAP LOAD_EN VBIAS RELV RELV_N RELS RELS_N REL1 REL1_N LEVEL1 LEVEL0 nesvolt_wires
.ends nesvolt_metered

* CONTROLLER
* As in the off bench, TEST held low and RST_N high, and ctrl drives PUMP_EN and LEVEL.
Xtest_driver vbench 0 0 vbench vbench test sky130_fd_sc_hd__inv_2
Xreset_driver 0 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_2
Vctrl vddpin vdd_ctrl 0
Xctrl vdd_ctrl 0 clkctrl en test rst_n run held pump_en load_en ready
+ count0 count1 count2 count3 count4 count5 count6 count7 sel1 sel0 level1 level0 ctrl

* MACRO
Xdut vddpin 0 clk vref en test pump_en load_en vbias run held clkctrl level1 level0 nesvolt_metered

.tran 1n 4u 0 0.1n
.control
* Device currents are written only when saved here, before the run, and not from a .save card.
save all
save @m.xdut.xclk.xstage1.xdrive1.xmp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage1.xdrive1.xmn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xclk.xstage1.xdrive1.xmpu.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage1.xdrive1.xmk.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage1.xdrive2.xmp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage1.xdrive2.xmn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xclk.xstage1.xdrive2.xmpu.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage1.xdrive2.xmk.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive1.xmp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive1.xmn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive1.xmpu.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive1.xmk.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive2.xmp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive2.xmn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive2.xmpu.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xclk.xstage2.xdrive2.xmk.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdiv.xswitch.msky130_fd_pr__pfet_g5v0d10v5[id]
run

* BLOCK SUPPLIES AND FINAL DEVICES
* The keeper feeds the plate from VDD like the final PMOS, so the two are counted together.
let plate = v(xdut.ck1_2)
let clkgen = i(v.xdut.vclkgen)
let pump_core = i(v.xdut.vpump_core)
let divider = i(v.xdut.vdivider)
let comparator = i(v.xdut.vcomparator)
let testload = i(v.xdut.vtestload)
let ctrl = i(vctrl)
let divider_in = @m.xdut.xdiv.xswitch.msky130_fd_pr__pfet_g5v0d10v5[id]
let pmos_11 = @m.xdut.xclk.xstage1.xdrive1.xmp.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xclk.xstage1.xdrive1.xmk.msky130_fd_pr__pfet_01v8[id]
let nmos_11 = @m.xdut.xclk.xstage1.xdrive1.xmn.msky130_fd_pr__nfet_01v8[id]
let pullup_11 = @m.xdut.xclk.xstage1.xdrive1.xmpu.msky130_fd_pr__pfet_01v8[id]
let pmos_12 = @m.xdut.xclk.xstage1.xdrive2.xmp.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xclk.xstage1.xdrive2.xmk.msky130_fd_pr__pfet_01v8[id]
let nmos_12 = @m.xdut.xclk.xstage1.xdrive2.xmn.msky130_fd_pr__nfet_01v8[id]
let pullup_12 = @m.xdut.xclk.xstage1.xdrive2.xmpu.msky130_fd_pr__pfet_01v8[id]
let pmos_21 = @m.xdut.xclk.xstage2.xdrive1.xmp.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xclk.xstage2.xdrive1.xmk.msky130_fd_pr__pfet_01v8[id]
let nmos_21 = @m.xdut.xclk.xstage2.xdrive1.xmn.msky130_fd_pr__nfet_01v8[id]
let pullup_21 = @m.xdut.xclk.xstage2.xdrive1.xmpu.msky130_fd_pr__pfet_01v8[id]
let pmos_22 = @m.xdut.xclk.xstage2.xdrive2.xmp.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xclk.xstage2.xdrive2.xmk.msky130_fd_pr__pfet_01v8[id]
let nmos_22 = @m.xdut.xclk.xstage2.xdrive2.xmn.msky130_fd_pr__nfet_01v8[id]
let pullup_22 = @m.xdut.xclk.xstage2.xdrive2.xmpu.msky130_fd_pr__pfet_01v8[id]

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate
+ clkgen pump_core divider comparator testload ctrl divider_in
+ pmos_11 nmos_11 pullup_11 pmos_12 nmos_12 pullup_12
+ pmos_21 nmos_21 pullup_21 pmos_22 nmos_22 pullup_22
.endc
.end
