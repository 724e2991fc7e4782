Nesvolt start-up from enable at one load
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=1
.param tstop={iload > 1e-6 ? 4u : 5u}

Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)

.tran 1n {tstop}
.control
run
let plate = v(xdut.ck1_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate
set filetype=binary
write stress.raw
.endc
.end
