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

* LOAD: on-chip decoupling, photodiode and the load sink behind an ammeter
Cdecap vbias 0 100p
Cphotodiode vbias 0 1p
Vload vbias loadm 0
Idark loadm 0 10n
Iload loadm 0 PWL(0 {iload} {tloadoff} {iload} {tloadoff+1n} 0)
