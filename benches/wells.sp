Nesvolt start-up with the well bipolars of the pump switches added
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=1

Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)

* PMOS SWITCH DRAINS
* Each p+ drain (8.7 um2) in its n-well on the stage output, over the substrate, is a
* vertical PNP, here 19 of the kit's 0.68 um emitters. The collectors reach ground
* through one ammeter, so the charge that they take from the pump is measured.
XQPA1 substrate xdut.xpump.out1 xdut.xpump.fa1 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=19
XQPB1 substrate xdut.xpump.out1 xdut.xpump.fb1 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=19
XQPA2 substrate vbias xdut.xpump.fa2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=19
XQPB2 substrate vbias xdut.xpump.fb2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=19
Vsubstrate substrate 0 0

* NMOS SWITCH DRAINS
* Each n+ drain (2.9 um2) in the stage's p-well over its deep n-well is a vertical NPN.
* Both wells sit on the stage input, so its base and collector are one node.
XQNA1 vddpin vddpin xdut.xpump.fa1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 mult=3
XQNB1 vddpin vddpin xdut.xpump.fb1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 mult=3
XQNA2 xdut.xpump.out1 xdut.xpump.out1 xdut.xpump.fa2 0 sky130_fd_pr__npn_05v5_W1p00L1p00 mult=3
XQNB2 xdut.xpump.out1 xdut.xpump.out1 xdut.xpump.fb2 0 sky130_fd_pr__npn_05v5_W1p00L1p00 mult=3

.tran 1n 4u 0 0.1n
.control
run
let plate = v(xdut.ck1_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate

* SUBSTRATE CURRENT
* Mean collector current from the first pumped cycle to the end of the run
meas tran substrate_a avg i(vsubstrate) from=150n to=4u
let substrate_ua = substrate_a*1e6
print substrate_ua
.endc
.end
