Pump stages at fixed outputs, driven by the clock generator
* The model bench adds the corner header, the block netlists and the kit's cells.

* SUPPLIES
* The core and the clock generator have separate supplies, so the core supply is
* the input current of the first pumping stage (stage 2 through the OUT1 hold while parked).
Vcore vcore_source 0 {vdd}
Rcore vcore_source vdd_core 0.5
Vclock_supply vclock_source 0 {vdd}
Rclock_supply vclock_source vdd_clock 0.5
Vbench vbench 0 {vdd}

* STIMULUS
* CLK rises every 20 ns from 0 and EN at 100.1 ns in a high half, so cycle 0
* starts at 120 ns. RUN is high from the start, so every cycle after release is
* pumped, until the idle window. The model bench fills in the times from the park
* run: the output steps through the stage 2 levels while stage 1 is parked, then
* through the tripler levels once stage 1 has joined and OUT1 has settled. It is
* at 3.0 V through the idle window and the first 80 ns of the discharge, then at VDD.
Vclock clks 0 PULSE({vdd} 0 0 100p 100p 9.9n 20n)
Xclock_driver clks 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4
Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 @DISABLE@ 0 @DISABLE_END@ {vdd})
Xenable_driver ens 0 0 vbench vbench en sky130_fd_sc_hd__inv_2
Vrun runs 0 PWL(0 0 @IDLE@ 0 @IDLE_END@ {vdd})
Xrun_driver runs 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Voutput output_source 0 PWL(0 {vdd} 110n {vdd} @OUTPUT@)
Routput output_source vbias 1

* BLOCKS
Xclkgen vdd_clock 0 clk en 0 en run ckcmp enable held clkctrl relv relv_n rels rels_n rel1 rel1_n
+ ck1_1 ck2_1 cka_1 ckb_1 ck1_2 ck2_2 cka_2 ckb_2 0 0 clkgen
Xpump vdd_core 0 ck1_1 ck2_1 cka_1 ckb_1 ck1_2 ck2_2 cka_2 ckb_2 relv relv_n rels rels_n rel1 rel1_n vbias pump_core

* WIRE LOADS
* As in the macro's top level, with the comparator and divider inputs as gate loads.
Cwire_ck1_1 ck1_1 0 30f
Cwire_ck2_1 ck2_1 0 30f
Cwire_cka_1 cka_1 0 30f
Cwire_ckb_1 ckb_1 0 30f
Cwire_ck1_2 ck1_2 0 30f
Cwire_ck2_2 ck2_2 0 30f
Cwire_cka_2 cka_2 0 30f
Cwire_ckb_2 ckb_2 0 30f
Cwire_ckcmp ckcmp 0 30f
Cwire_enable enable 0 35f
Cwire_run run 0 10f
Cwire_vbias vbias 0 40f
Cwire_relv relv 0 10f
Cwire_relv_n relv_n 0 10f
Cwire_rels rels 0 10f
Cwire_rels_n rels_n 0 10f
Cwire_rel1 rel1 0 10f
Cwire_rel1_n rel1_n 0 10f

.control
set num_threads=1
save v(clk) v(en) v(held) v(ck1_1) v(ck1_2) v(vbias) v(xpump.out1) i(vcore) i(vclock_supply) i(voutput)
tran 0.1n @STOP@ 0 0.25n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pump.txt v(clk) v(en) v(held) v(ck1_1) v(ck1_2) v(vbias) v(xpump.out1) i(vcore) i(vclock_supply) i(voutput)
.endc
.end
