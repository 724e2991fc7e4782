.subckt comparator VDD VSS CKCMP TAP VREF PUMP_EN RUN

* EVALUATION CLOCK
Xclock_inv CKCMP VSS VSS VDD VDD EVAL sky130_fd_sc_hd__inv_4

* REFERENCE DECOUPLING
* VREF gets the same 1.5 pF that the compensated divider puts on TAP, so the
* kickback at the start of evaluation stays common mode.
Xref_cap VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF

* STRONGARM
* TAP drives the side whose output (OUT_HIGH) falls when TAP is above VREF.
Xtail TAIL EVAL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; fast pull-down of the pair sources
Xinput_tap DRAIN_HIGH TAP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 4 um2, offset sigma about 3 mV
Xinput_ref DRAIN_LOW VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 4 um2, offset sigma about 3 mV
Xlatch_n_high OUT_HIGH OUT_LOW DRAIN_HIGH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; regeneration
Xlatch_n_low OUT_LOW OUT_HIGH DRAIN_LOW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; regeneration
Xlatch_p_high OUT_HIGH OUT_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; regeneration
Xlatch_p_low OUT_LOW OUT_HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; regeneration

* KICKBACK NEUTRALIZATION
* The pair's channel charge appears at evaluation and would hold TAP (400 kohm) low for
* the whole half period, which shifts its mean by several mV against the stiff VREF.
* A copy of each input device with drain and source on EVAL gives that charge back.
Xneutral_tap EVAL TAP EVAL VSS sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.97 as=1.97 pd=14.18 ps=14.18 nf=1 ; 85 % of the input device, whose channel is partly on in reset
Xneutral_ref EVAL VREF EVAL VSS sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.97 as=1.97 pd=14.18 ps=14.18 nf=1 ; 85 % of the input device, whose channel is partly on in reset

* PRECHARGE
Xreset_out_high OUT_HIGH EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; resets within a few hundred ps
Xreset_out_low OUT_LOW EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; resets within a few hundred ps
Xreset_drain_high DRAIN_HIGH EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; clears the previous decision
Xreset_drain_low DRAIN_LOW EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; clears the previous decision

* SR LATCH
* A weak cross-coupled pair flipped by single pull-downs, so the latch has no series
* stack whose middle node can float and be kicked past a rail. PUMP_EN low keeps the
* reset pull-down on, so RUN stays 0 even if the StrongARM still fires.
Xset_inv OUT_LOW VSS VSS VDD VDD SET sky130_fd_sc_hd__inv_1
Xreset_inv OUT_HIGH VSS VSS VDD VDD RESET sky130_fd_sc_hd__inv_1
Xdisable_inv PUMP_EN VSS VSS VDD VDD DISABLE sky130_fd_sc_hd__inv_1
XSET_N RUN_B SET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 5x stronger than the keeper it overrides
XRESET_N RUN RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 5x stronger than the keeper it overrides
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

.ends
