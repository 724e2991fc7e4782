Nesvolt test mode with the controller in d_cosim
.include ../spice/nesvolt.spice
.include surroundings.spice
.param iload=0
.param tloadoff=1

* With regulated=1, EN rises at 100 ns and TEST arrives in regulation at 1.6 us.
.param regulated=0
.param ttest={regulated ? 1.6u : 100n}
.param tstop={regulated ? 3.8u : 2.4u}

Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n {regulated ? 0 : vdd})

* TEST AND RESET
Vtest tests 0 PWL(0 {vdd} {ttest} {vdd} {ttest+0.1n} 0)
Xtest_driver tests 0 0 vbench vbench test sky130_fd_sc_hd__inv_2
Xreset_driver 0 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_2

* MACRO
Xdut vddpin 0 clk vref en test pump_en load_en vbias run held clkctrl level1 level0 nesvolt

* CONTROLLER
* The bridges switch at VDD/2 with 10 ps delays in place of their 1 ns defaults. PUMP_EN,
* LOAD_EN and LEVEL leave the model inverted and are driven by kit inverters, so the macro
* sees real edges and a real source impedance.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_cosim"]
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Ainputs [clkctrl en test rst_n run held sel1 sel0] [d_clk d_en d_test d_rst_n d_run d_held d_sel1 d_sel0] to_logic
Actrl [d_clk d_en d_test d_rst_n d_run d_held d_sel1 d_sel0]
+ [d_pump_en d_load_en d_ready d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_level1 d_level0] ctrl_logic
Aenables [~d_pump_en ~d_load_en ~d_level1 ~d_level0] [pump_en_n load_en_n level1_n level0_n] to_analog
Xpump_en_driver pump_en_n 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_2
Xload_en_driver load_en_n 0 0 vbench vbench load_en sky130_fd_sc_hd__inv_2
Xlevel1_driver level1_n 0 0 vbench vbench level1 sky130_fd_sc_hd__inv_2
Xlevel0_driver level0_n 0 0 vbench vbench level0 sky130_fd_sc_hd__inv_2
Aoutputs [d_ready d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] [ready count7 count6 count5 count4 count3 count2 count1 count0] to_analog

.tran 1n {tstop} 0 0.25n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(clk) v(test) v(pump_en) v(load_en) v(run) v(held) v(ready) v(vbias)

* FIRST SKIP ON TRANSISTORS
* The release is the last rise of PUMP_EN. The comparator decides at each falling CLK
* edge after it, and RUN stays high through the start-up until the first skip. The
* skip is counted in rising CLK edges from the release to the first that reads RUN low,
* which is one more than the whole periods from the first falling edge to RUN falling.
let half = v(vbench)[0]/2
let period = 20e-9
meas tran release_s when v(pump_en)=half rise=last
meas tran first_fall_s when v(clk)=half fall=1 from=$&release_s
meas tran first_pump_s when v(run)=half rise=1 from=$&release_s
meas tran skip_s when v(run)=half fall=1 from=$&first_pump_s
let skip_cycles = floor((skip_s - first_fall_s)/period) + 1

* COUNT
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit count0 count1 count2 count3 count4 count5 count6 count7
  let count = count + weight*(v($bit)[last] gt half)
  let weight = 2*weight
end
let ready = v(ready)[last] gt half
let count_error_cycles = abs(count - skip_cycles)
let release_us = (release_s - 0)*1e6
let skip_us = skip_s*1e6

* LEVEL
* The SEL code on the pins and the level that the macro reads, both at the end.
let sel_code = 2*(v(sel1)[last] gt half) + (v(sel0)[last] gt half)
let level_code = 2*(v(level1)[last] gt half) + (v(level0)[last] gt half)

echo "release_us = $&release_us"
echo "first_skip_us = $&skip_us"
echo "first_skip_cycles = $&skip_cycles"
echo "count = $&count"
echo "ready = $&ready"
echo "sel_code = $&sel_code"
echo "level_code = $&level_code"
echo "count_error_cycles = $&count_error_cycles"
.endc
.end
