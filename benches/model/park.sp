Stage 1 park of the clock generator, from release to its first plate rise
* The model bench adds the corner header, the block netlists and the kit's cells.

* SUPPLIES
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Vbench vbench 0 {vdd}

* STIMULUS
* As in the pump run: CLK rises every 20 ns from 0, EN rises at 100.1 ns and RUN
* is high, so every cycle from the first whole one is pumped.
Vclock clks 0 PULSE({vdd} 0 0 100p 100p 9.9n 20n)
Xclock_driver clks 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4
Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
Xenable_driver ens 0 0 vbench vbench en sky130_fd_sc_hd__inv_2
Vrun runs 0 0
Xrun_driver runs 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* OUTPUT LEVEL
* The model bench fills in the SEL code of the run and its end. A level at which
* stage 1 has not joined by the end pumps stage 2 alone.
.param sel=@SEL@
Vlevel1 level1s 0 {sel >= 2 ? 0 : vdd}
Vlevel0 level0s 0 {(sel == 1 || sel == 3) ? 0 : vdd}
Xlevel1_driver level1s 0 0 vbench vbench level1 sky130_fd_sc_hd__inv_1
Xlevel0_driver level0s 0 0 vbench vbench level0 sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
Xclkgen vdd 0 clk en 0 en run ckcmp enable held clkctrl relv relv_n rels rels_n rel1 rel1_n
+ ck1_1 ck2_1 cka_1 ckb_1 ck1_2 ck2_2 cka_2 ckb_2 level1 level0 clkgen

* LOADS
* Main plates carry a flying capacitor and its wiring, auxiliary plates a gate
* capacitor and its kick inverter.
Cload_ck1_1 ck1_1 0 4.4p
Cload_ck2_1 ck2_1 0 4.4p
Cload_ck1_2 ck1_2 0 4.4p
Cload_ck2_2 ck2_2 0 4.4p
Cload_cka_1 cka_1 0 0.35p
Cload_ckb_1 ckb_1 0 0.35p
Cload_cka_2 cka_2 0 0.35p
Cload_ckb_2 ckb_2 0 0.35p
Cload_ckcmp ckcmp 0 30f
Cload_enable enable 0 35f
Cload_held held 0 5f
Cload_clkctrl clkctrl 0 10f
Cload_relv relv 0 10f
Cload_relv_n relv_n 0 10f
Cload_rels rels 0 10f
Cload_rels_n rels_n 0 10f
Cload_rel1 rel1 0 10f
Cload_rel1_n rel1_n 0 10f
Cload_level1 level1 0 15f
Cload_level0 level0 0 15f

* The run stops at stage 1's first plate rise, so a long park costs only its own length.
.tran 0.1n @STOP@ 0 0.25n
.control
set num_threads=1
save v(clk) v(en) v(ck1_1) v(ck1_2)
stop when v(ck1_1) > 1.2
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata @RECORD@ v(clk) v(en) v(ck1_1) v(ck1_2)
.endc
.end
