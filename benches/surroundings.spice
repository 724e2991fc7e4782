* Each deck defines the enable drive Venable (node ens, inverted) and tloadoff.

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vddpin 0.5
Vbench vbench 0 {vdd}
Vref_source vrefs 0 {vref}
Rref vrefs vref 1k

* CLOCK AND ENABLE, through kit inverters for real edges
Vclock clks 0 PULSE({vdd} 0 0 100p 100p 9.9n 20n)
Xclock_driver clks 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4
Xenable_driver ens 0 0 vbench vbench en sky130_fd_sc_hd__inv_2

* OUTPUT LEVEL
* The SEL code sel (0 for 3.6 V, 1 for 3.3 V, 2 for 3.0 V, 3 for 2.7 V) on sel1 and
* sel0, changed to sel_after at tlevel. Benches without ctrl take it as the latched level.
.param sel=0
.param sel_after={sel}
.param tlevel=1
.param vtarget={sel == 0 ? 3.6 : sel == 1 ? 3.3 : sel == 2 ? 3.0 : 2.7}
.param sel1_before={sel >= 2 ? 0 : vdd}
.param sel0_before={(sel == 1 || sel == 3) ? 0 : vdd}
.param sel1_after={sel_after >= 2 ? 0 : vdd}
.param sel0_after={(sel_after == 1 || sel_after == 3) ? 0 : vdd}
Vsel1 sel1s 0 PWL(0 {sel1_before} {tlevel} {sel1_before} {tlevel+0.1n} {sel1_after})
Vsel0 sel0s 0 PWL(0 {sel0_before} {tlevel} {sel0_before} {tlevel+0.1n} {sel0_after})
Xsel1_driver sel1s 0 0 vbench vbench sel1 sky130_fd_sc_hd__inv_2
Xsel0_driver sel0s 0 0 vbench vbench sel0 sky130_fd_sc_hd__inv_2

* LOAD: on-chip decoupling, photodiode and the load sink behind an ammeter
Cdecap vbias 0 100p
Cphotodiode vbias 0 1p
Vload vbias loadm 0
Idark loadm 0 10n
Iload loadm 0 PWL(0 {iload} {tloadoff} {iload} {tloadoff+1n} 0)
