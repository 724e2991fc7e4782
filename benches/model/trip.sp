Divider and comparator trip point, and the test load current
* The model bench adds the corner header, the block netlists and the kit's cells.

* SUPPLIES
* The comparator has its own supply, so its current is that of the clocked comparator alone.
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Vcomparator_supply vcomparator_source 0 {vdd}
Rcomparator_supply vcomparator_source vdd_comparator 0.5
Vbench vbench 0 {vdd}
Vref_source vrefs 0 {vref}
Rref vrefs vref 1k
* The test load's bias branch draws about 10 uA from its reference, which would
* move the comparator's by 10 mV through the source resistance, so it has its own.
Vref_load vref_load_source 0 {vref}
Rref_load vref_load_source vref_load 1k

* OUTPUT LEVEL
* The model bench fills in the SEL code of the run, whose trip point is the level
* (3.6, 3.3, 3.0 or 2.7 V) times 3.55/3.6. Each output below is scaled to it.
.param sel=@SEL@
.param scale={(3.6 - 0.3 * sel) / 3.6}
Vlevel1 level1s 0 {sel >= 2 ? 0 : vdd}
Vlevel0 level0s 0 {(sel == 1 || sel == 3) ? 0 : vdd}
Xlevel1_driver level1s 0 0 vbench vbench level1 sky130_fd_sc_hd__inv_1
Xlevel0_driver level0s 0 0 vbench vbench level0 sky130_fd_sc_hd__inv_1

* STIMULUS
* The comparator clock falls every 20 ns from 10 ns, as CLK does in the macro, and
* the divider and the test load are enabled at 50 ns.
Vclock clks 0 PULSE({vdd} 0 0 100p 100p 9.9n 20n)
Xclock_driver clks 0 0 vbench vbench ckcmp sky130_fd_sc_hd__inv_1
Venable ens 0 PWL(0 {vdd} 50n {vdd} 50.1n 0)
Xenable_driver ens 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_1

* OUTPUT
* At 3.6 V, VBIAS holds 3.45 V up to 1300 ns for the ratio, then ramps by 3.7 mV a
* cycle through the expected trip point. The hold is long because TAP settles with
* a time constant near 200 ns wherever the compensation is off its resistor ratio.
* The test load has its own fixed output.
Vbias bias_source 0 PWL(0 {vdd} 40n {vdd} 50n {3.45 * scale} 1300n {3.45 * scale} 2500n {3.67 * scale})
Rbias bias_source vbias 10
Vload_output load_source 0 {3.55 * scale}
Rload_output load_source vbias_load 10

* BLOCKS
Xdivider vdd 0 vbias pump_en tap level1 level0 divider
Xcomparator vdd_comparator 0 ckcmp tap vref pump_en run comparator
Xload vdd 0 vref_load pump_en vbias_load testload
Xrun_load run 0 0 vbench vbench run_load sky130_fd_sc_hd__inv_1

* WIRE LOADS
Cwire_ckcmp ckcmp 0 10f
Cwire_run run 0 10f
Cwire_enable pump_en 0 15f
Cwire_tap tap 0 5f
Cwire_vbias vbias 0 40f
Cwire_level1 level1 0 15f
Cwire_level0 level0 0 15f

.control
set num_threads=1
save v(ckcmp) v(run) v(tap) v(vbias) i(vbias) i(vload_output) i(vcomparator_supply)
tran 0.1n 2500n 0 0.25n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trip.txt v(ckcmp) v(run) v(tap) v(vbias) i(vbias) i(vload_output) i(vcomparator_supply)
.endc
.end
