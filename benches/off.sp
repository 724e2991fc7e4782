Nesvolt disable from regulation at 100 uA, then disabled with the clock running, with the routed controller
.include ../spice/nesvolt.spice
.include surroundings.spice
.param iload=1e-4
.param tloadoff=1.5u

* The disable at 1.5 us follows the slowest start-up (1.2 us at slow) by a few bursts,
* and the disabled current is read over the last 0.4 us, from 1.05 us after it.
Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 1.5u 0 1.5001u {vdd})

* CONTROLLER
* TEST is held low and RST_N high through kit inverters. The controller's
* supply is the macro's, so its leakage counts in the disabled current. SEL comes
* from the surroundings, and the macro reads the level that ctrl latched.
Xtest_driver vbench 0 0 vbench vbench test sky130_fd_sc_hd__inv_2
Xreset_driver 0 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_2
Xctrl vddpin 0 clkctrl en test rst_n run held pump_en load_en ready
+ count0 count1 count2 count3 count4 count5 count6 count7 sel1 sel0 level1 level0 ctrl

* MACRO
Xdut vddpin 0 clk vref en test pump_en load_en vbias run held clkctrl level1 level0 nesvolt

.tran 1n 2.95u 0 0.1n
.control
run
let plate = v(xdut.ck1_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate v(pump_en) v(clkctrl) v(ready)
set filetype=binary
write stress.raw
.endc
.end
