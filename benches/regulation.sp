Nesvolt regulation from a precharged output at one load
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=1
.param sel=0
.param tstop={iload > 1e-6 ? 2.5u : 5u}

* The bench precharges VBIAS just above the level's trip point (3.55 V at 3.6 V)
* through 1 ohm until the macro is enabled, so the run starts near regulation.
Venable ens 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vprecharge vpre 0 {vtarget*3.57/3.6}
Vprecharge_control prec 0 PWL(0 1 40n 1 40.1n 0)
Sprecharge vpre vbias prec 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* The mean needs no node that moves by volts in a step, so the step is limited to
* 0.25 ns, which halves the run. Two of the sign-off cases gave means within 10 mV
* of their 0.1 ns figures.
.tran 1n {tstop} 0 0.25n
.control
run
let plate = v(xdut.ck1_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate
.endc
.end
