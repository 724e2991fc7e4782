Nesvolt disable from regulation at 100 uA, then disabled with the clock running
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=2.3u

Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 2.3u 0 2.3001u {vdd})

.tran 1n 4.5u 0 0.1n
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
