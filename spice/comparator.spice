.subckt comparator VDD VSS CKCMP TAP VREF PUMP_EN RUN

* EVALUATION CLOCK
* The kickback neutralisation below is matched to this rising edge. Half the
* pull-up leaves a systematic offset above 1 mV at tt (errors_1mv = 10 in the unit bench).
Xclock_p EVAL CKCMP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; about 65 fF of gates on EVAL, hvt for the disabled leakage
Xclock_n EVAL CKCMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; a reset edge of about 0.3 ns, which kicks the high output less than a faster one

* REFERENCE DECOUPLING
* VREF gets the same 1.5 pF that the compensated divider puts on TAP, so the
* kickback at the start of evaluation stays common mode.
Xref_cap VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF

* STRONGARM
* TAP drives the side whose output (OUT_HIGH) falls when TAP is above VREF.
Xtail TAIL EVAL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; fast pull-down of the pair sources
Xinput_tap DRAIN_HIGH TAP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 4 um2, offset sigma about 3 mV
Xinput_ref DRAIN_LOW VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 4 um2, offset sigma about 3 mV
Xlatch_n_high OUT_HIGH OUT_LOW DRAIN_HIGH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; regeneration, small overlap to the other output
Xlatch_n_low OUT_LOW OUT_HIGH DRAIN_LOW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; regeneration, small overlap to the other output
Xlatch_p_high OUT_HIGH OUT_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; regeneration, small overlap to the other output
Xlatch_p_low OUT_LOW OUT_HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; regeneration, small overlap to the other output

* KICKBACK NEUTRALIZATION
* The pair's channel charge appears at evaluation and would hold TAP (400 kohm) low for
* the whole half period, which shifts its mean by several mV against the stiff VREF.
* A copy of each input device with drain and source on EVAL gives that charge back.
Xneutral_tap EVAL TAP EVAL VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad=2.09 as=2.09 pd=15.38 ps=15.38 nf=1 ; 90 % of the input device, matched with the load capacitors below (85 % misses a 1 mV decision at tt)
Xneutral_ref EVAL VREF EVAL VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad=2.09 as=2.09 pd=15.38 ps=15.38 nf=1 ; 90 % of the input device, as on TAP

* LOAD CAPACITORS
* Without the output capacitors the latch regenerates in a few tens of ps, and the
* top-level benches (1 ns step limit, trapezoidal) then settle the decision the wrong way
* at 5 mV and more. About 10 fF makes the regeneration slow enough for the step control.
* At start-up TAP is 0.6 V below VREF, and the tap input device turns on hard at
* evaluation and draws its drain above VDD. The drain capacitors hold it.
Xout_cap_high OUT_HIGH VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; about 10 fF
Xout_cap_low OUT_LOW VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; about 10 fF
Xdrain_cap_high DRAIN_HIGH VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; about 6 fF
Xdrain_cap_low DRAIN_LOW VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; about 6 fF

* PRECHARGE
Xreset_out_high OUT_HIGH EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds the high output at VDD while the other one resets
Xreset_out_low OUT_LOW EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds the high output at VDD while the other one resets
Xreset_drain_high DRAIN_HIGH EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; clears the previous decision, and holds the drain at VDD while the tail starts
Xreset_drain_low DRAIN_LOW EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; clears the previous decision, and holds the drain at VDD while the tail starts

* SR LATCH
* A weak cross-coupled pair flipped by single pull-downs, so the latch has no series
* stack whose middle node can float and be kicked past a rail. PUMP_EN low keeps the
* reset pull-down on, so RUN stays 0 even if the StrongARM still fires. The edges of
* each output couple into the other through the keeper gates, so the pull-downs are
* kept slow enough for the keepers to hold the other side within the rails.
Xset_inv_p SET OUT_LOW VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, hvt for the disabled leakage
Xset_inv_n SET OUT_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds SET at VSS while OUT_LOW falls past it
Xreset_inv_p RESET OUT_HIGH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, hvt for the disabled leakage
Xreset_inv_n RESET OUT_HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds RESET at VSS while OUT_HIGH falls past it
Xdisable_inv_p DISABLE PUMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, so a fast PUMP_EN edge kicks DISABLE little
Xdisable_inv_n DISABLE PUMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum, little coupling from PUMP_EN
XSET_N RUN_B SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; about 5x the keeper, slow enough that RUN does not undershoot VSS
XRESET_N RUN RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; about 5x the keeper, slow enough that RUN_B does not undershoot VSS
XDISABLE_N RUN DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds RUN low while disabled
XKEEP_RUN_P RUN RUN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; weak keeper, RUN rises in about 0.5 ns
XKEEP_RUN_N RUN RUN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; keeper
XKEEP_RUNB_P RUN_B RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; weak keeper
XKEEP_RUNB_N RUN_B RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; keeper

* WIRE LOADS
Cwire_eval EVAL VSS 3f
Cwire_out_high OUT_HIGH VSS 1f
Cwire_out_low OUT_LOW VSS 1f
Cwire_drain_high DRAIN_HIGH VSS 0.5f
Cwire_drain_low DRAIN_LOW VSS 0.5f
Cwire_run RUN VSS 3f
Cwire_run_b RUN_B VSS 1f

.ends
