Pump core driven by ideal plate phases, open loop
.param iload=1e-4
.param tpark=580n
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* RELEASE PAIRS
* Every hold opens at 100 ns, the OUT1 hold at the end of the park.
Vrelv relv 0 PULSE(0 {vdd} 100n 0.2n 0.2n 10u 20u)
Vrelv_n relv_n 0 PULSE({vdd} 0 100n 0.2n 0.2n 10u 20u)
Vrels rels 0 PULSE(0 {vdd} 100n 0.2n 0.2n 10u 20u)
Vrels_n rels_n 0 PULSE({vdd} 0 100n 0.2n 0.2n 10u 20u)
Vrel1 rel1 0 PULSE(0 {vdd} {tpark} 0.2n 0.2n 10u 20u)
Vrel1_n rel1_n 0 PULSE({vdd} 0 {tpark} 0.2n 0.2n 10u 20u)

* PLATE PHASES, 1 ns main edges and 0.4 ns aux edges through 50 ohm
Vp11 p11 0 PULSE(0 {vdd} {tpark+0.5n} 1n 1n 7.1n 20n)
Vpa1 pa1 0 PULSE({vdd} 0 {tpark+2n} 0.4n 0.4n 5.6n 20n)
Vp21 p21 0 PULSE(0 {vdd} {tpark+10.5n} 1n 1n 7.1n 20n)
Vpb1 pb1 0 PULSE({vdd} 0 {tpark+12n} 0.4n 0.4n 5.6n 20n)
Vp12 p12 0 PULSE(0 {vdd} 100.5n 1n 1n 7.1n 20n)
Vpa2 pa2 0 PULSE({vdd} 0 102n 0.4n 0.4n 5.6n 20n)
Vp22 p22 0 PULSE(0 {vdd} 110.5n 1n 1n 7.1n 20n)
Vpb2 pb2 0 PULSE({vdd} 0 112n 0.4n 0.4n 5.6n 20n)
R11 p11 ck1_1 50
Ra1 pa1 cka_1 150
R21 p21 ck2_1 50
Rb1 pb1 ckb_1 150
R12 p12 ck1_2 50
Ra2 pa2 cka_2 150
R22 p22 ck2_2 50
Rb2 pb2 ckb_2 150

xdut vdd 0 ck1_1 ck2_1 cka_1 ckb_1 ck1_2 ck2_2 cka_2 ckb_2 relv relv_n rels rels_n rel1 rel1_n vbias pump_core

* LOAD
Cdecap vbias 0 100p
Cpd vbias 0 1p
Vload vbias lm 0
Ipd lm 0 10n
Iload lm 0 {iload}

.tran 0.05n 3u
.meas tran vbias_end avg v(vbias) from=2.8u to=3u
.meas tran out1_end avg v(xdut.out1) from=2.8u to=3u
.meas tran idd avg i(vsup) from=2.8u to=3u
.meas tran t36 when v(vbias)=3.6 cross=1
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata pump_wave.txt v(vbias) v(xdut.out1) v(xdut.fa2) v(xdut.ga2) v(xdut.fa1) v(xdut.ga1) v(ck1_2) v(cka_2) v(xdut.gan2)
.endc
.end
