Drawn pump core in regulation at 100 uA, driven by the clock generator's plate drivers
* Only pump_core is a cell of this configuration, so the other blocks come in as schematics.
.include ../spice/clkgen.spice
.include ../spice/divider.spice
.include ../spice/comparator.spice
.include ../spice/testload.spice
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=1

* VBIAS starts just above the target through 1 ohm until the macro is enabled.
Venable ens 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vprecharge vpre 0 3.62
Vprecharge_control prec 0 PWL(0 1 40n 1 40.1n 0)
Sprecharge vpre vbias prec 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 1n 2.5u 0 0.1n
.control
run
let plate = v(xdut.ck1_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) plate
set filetype=binary
write stress.raw
.endc
.end
