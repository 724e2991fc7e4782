Nesvolt re-enable during the output discharge at 100 uA
.include ../spice/nesvolt.spice
.include fixture.spice
.param iload=1e-4
.param tloadoff=1
* A re-enable 20 ns after the disable gives the slowest restart of the delays that
* make reenable-sweep covers.
.param treen=20n

* The level may change across the disable (sel, then sel_after from the disable on).
.param sel=0
.param sel_after={sel}
.param tlevel=2.3u

* Disable at 2.3 us from regulation, then enable again while VBIAS is still being discharged.
Venable ens 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 2.3u 0 2.3001u {vdd} {2.3u+treen} {vdd} {2.3001u+treen} 0)

* The restart takes over 2 us at slow, so the record runs 3.2 us past the re-enable to
* hold two regulated bursts after VBIAS has settled.
.tran 1n {5.5u+treen} 0 0.1n
.control
run
let plate = v(xdut.ck1_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate
set filetype=binary
write stress.raw

* VBIAS AT THE RELEASE
* Every start must begin from VDD, a lower level too, so VBIAS is read as the
* release of the re-enable is accepted.
let middle = mean(v(vddpin))/2
meas tran release when v(xdut.relv)=$&middle rise=last > /dev/null
meas tran vbias_release find v(vbias) at=$&release > /dev/null
meas tran vdd_release find v(vddpin) at=$&release > /dev/null
let release_over_vdd_v = vbias_release-vdd_release
print release_over_vdd_v
.endc
.end
