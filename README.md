# Nesvolt

Nesvolt is a SKY130 hard-macro charge pump that lifts the 1.8 V core supply to a
regulated 3.6 V bias for a PIN photodiode. Two cross-coupled stages on MIM flying
capacitors form a tripler. Each stage is driven by four phases (two main plates and two
auxiliary plates that switch the PMOS gates between the stage input and output). A
StrongARM comparator compares VBIAS/3 with the 1.2 V reference once a clock cycle and
skips whole pump cycles while VBIAS is high. While disabled, VBIAS and every stage node
are held at VDD and the divider is disconnected. Two inputs, SEL[1:0], choose a lower
level for other photodiodes (see Output levels).

```
 CLK ──► clkgen ──plates (4 per stage)──► pump_core: VDD ─► stage 1 ─OUT1─► stage 2 ─► VBIAS ─┬─ 100 pF, 1 pF + 10 nA (outside)
          ▲  │ CKCMP                        ▲ holds, level shifters, park hold on OUT1          │
         RUN └──► comparator ◄── TAP ── divider (top switch, 1:2, 6 uA) ◄───────────────────────┤
                       ▲ VREF                                     testload ◄── LOAD_EN ─────────┘
```

A small controller (ctrl, SystemVerilog through the stock OpenROAD flow) raises PUMP_EN
once the analog top reports HELD, sets READY at the first skip, and gives the production
tester a test mode that switches in the internal 100 uA load and counts clock cycles
from the release to the first skip (COUNT[7:0]).

The whole circuit runs on transistors at every corner, with the pump core drawn in
Magic and simulated from its extraction in every whole-circuit row, and with the routed
controller extracted in the off bench. A real-number model (model/nesvolt_model.sv)
takes its parameters from block runs at the corner. The datasheet is
doc/datasheet.rst. signoff/pending lists every open item with its reason.

## Blocks

| Cell | File | Contents |
|---|---|---|
| clkgen | spice/clkgen.spice | ctrl clock gate, enable sequencing with HELD, RC park delay (held on in the doubler), whole-cycle gating latches, plate-sensed phases, slew-controlled main plate drivers whose final devices barely conduct together, auxiliary plate drivers |
| pump_core | spice/pump_core.spice, layout/pump_core.tcl | two cross-coupled stages (4 x 4 pF flying, 4 x 0.15 pF auxiliary), gate latches, 2 pF OUT1 reservoir, holds to VDD with g5v0d10v5 level shifters; drawn in Magic, 191.74 x 157.04 um (30111 um2) |
| divider | spice/divider.spice | res_high_po 400 k over 204 to 328 k by level, pfet_g5v0d10v5 top switch with level shifter, switched MIM compensation |
| comparator | spice/comparator.spice | StrongARM with 4 um2 input pair, kickback neutralisation, 1.5 pF VREF decoupling, SR latch cleared by PUMP_EN |
| testload | spice/testload.spice | VREF-referenced 10 uA bias, x10 mirror, nfet_g5v0d10v5 cascode, switched by LOAD_EN |
| ctrl | rtl/ctrl.sv, flow/ | release after HELD, output level latched at the release, READY, test-mode COUNT, asynchronous clear released through a synchroniser, own clock gated off once READY is set; sky130_fd_sc_hd through the stock OpenROAD flow (1276 transistors) |

spice/nesvolt.spice is the analog top (VDD VSS CLK VREF EN TEST PUMP_EN LOAD_EN VBIAS RUN
HELD CLKCTRL LEVEL1 LEVEL0). It is not a listed cell. The off bench runs the routed ctrl beside it as
extracted by Magic (build/ctrl/ctrl.spice), the testmode bench runs ctrl's RTL in
d_cosim, and the start-up, regulation and re-enable benches drive PUMP_EN from EN
(ctrl adds at most three clock periods to a release) and drive the level pins from the
bench's SEL code (`.param sel`).

![pump core layout](doc/plots/pump_core_layout.png)

## Results

doc/datasheet.rst gives the electrical characteristics over the corners with the
specification's limit beside each, the plots and the test-mode timing. The main figures
at 3.6 V, whole circuit with the extracted pump core. The start-up bench rows are the
clean-clone CI run of commit 905983f, which added the output levels, the logic and flow
rows are `signoff sim` runs of the logic and flow benches on the same design, and the
other rows are the sign-off run of commit 6e35501 (`make -j 4 test`, 5 mismatch samples
for the regulation bench), because the CI run of 905983f had not finished them when
this README was written.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Mean VBIAS at 100 uA, start-up bench (V) | 3.42 to 3.78 | 3.567 | 3.554 | 3.574 |
| Mean VBIAS, regulation bench, 0 and 100 uA, with mismatch (V) | 3.42 to 3.78 | 3.486 to 3.628 over the 30 runs | | |
| Start-up time at 100 uA (us) | 2.0 (stretch 1.0) | 0.723 | 1.232 | 0.552 |
| Ripple at 100 uA (mV p-p) | 200 | 92.2 | 66.5 | 126.7 |
| Efficiency at 100 uA (%) | 45 (stretch 55) | 46.59 | 45.93 | 44.97, unmet |
| Supply current at no load (uA) | 200 | 43.3 | | |
| Disabled supply current, with ctrl (uA) | 2 at fast | | | 1.63 |
| Largest voltage on a 1.8 V device, start-up, 0 and 100 uA (V) | 2.0 | 1.966 | 1.940 | 2.002, unmet |
| Largest voltage on a 1.8 V device, disable, with ctrl (V) | 2.0 | 2.194, unmet | 2.200, unmet | 2.538, unmet |
| The same, analog top without ctrl (V) | 2.0 | 1.960 | 1.891 | 2.070, unmet |
| Largest voltage on a 1.8 V device, re-enable during the discharge (V) | 2.0 | 1.973 | 1.938 | 2.011, unmet |
| Model start-up against transistors (%) | 10 | 1.8 | | |
| Test-mode COUNT against the first skip (cycles) | 1 | 0 | 0 | 0 |
| Logic bench: failures, checks, unknown outputs | 0, at least 50, 0 | 0, 570, 0 | | |
| ctrl flow: setup and hold slack (ns), route violations | 0, 0 | | 6.09, 0.76 | 6.04, 0.17; 0 violations |
| Drawn core alone, worst pair in regulation (V) | 2.0 | 1.938 to 1.989 over the corners (pump_core.toml) | | |

The unmet rows stand in signoff/pending, with their attempts in doc/failures.rst.
Efficiency and the stress row also fail at 1.89 V with slow transistors, and with
typical ones at -40 C. The main plate drivers were rebuilt so that their final devices
barely conduct together, which took the efficiency at 100 uA from 39.8, 37.4 and 39.7 %
to the figures above. The power breakdown at the three corners is in the datasheet
(`make power-breakdown`). At fast the worst pairs of the start-up are small nodes of the
clock generator's logic, a few mV over 2.0 V, and at the disable stack nodes inside
ctrl's kit cells. The start-up and regulation benches drive PUMP_EN from EN and leave
ctrl out, because a start-up run with the extracted ctrl takes 5.5 times as long. ctrl
stops its own clock once READY is set and then draws 0.8 uA (the losses bench, which
runs it).

![VBIAS start-up at 100 uA at the three corners](doc/plots/startup_corners.png)

The pump core is 30111 um2. `make -j 4 test` on the design of 6e35501 took about 36 min
on this machine (8 cores) with other simulations beside it, and `.ci/run` on a clean
clone of commit e266096 with an empty HOME took 44 min 6 s, with the power breakdown,
the load sweep and the crossings running beside it. It gave the same figures, apart from
the fifth digit of two off-bench figures. A clean-clone `.ci/run` of commit 905983f, which adds the
level rows and runs the model bench at three corners, was started with `make levels`
running beside it at a lower priority and had not finished after 50 minutes, so its
time is not known. In that run the off bench's three runs ended without figures, most
likely at the 30-minute limit of a run, so the off bench now has 60 minutes.

## Output levels

SEL[1:0] chooses the level. ctrl latches it at the release and holds it until the next
disable, and drives the latched code (LEVEL1, LEVEL0) to the analog top. The divider
switches its ratio in the bottom leg, where the string is under 1.2 V, and switches its
compensation capacitors with the strips. At 3.0 and 2.7 V stage 1 stays parked with
OUT1 held at VDD and stage 2 pumps alone as a doubler, because a doubler run at 3.0 V at
slow and 100 uA skipped 29 % of its cycles (the datasheet's Output level section).

| SEL | Level (V) | Trip point (V) | Pumping | Mean at 100 uA, tt (V) | Start-up, tt (us) | Ripple, tt (mV) | Efficiency, tt (%) | Stress, tt (V) |
|---|---|---|---|---|---|---|---|---|
| 00 | 3.6 | 3.557 | tripler | 3.567 | 0.723 | 92.2 | 46.59 | 1.958 |
| 01 | 3.3 | 3.254 | tripler | 3.260 | 0.587 | 99.4 | 44.16 | 1.910 |
| 10 | 3.0 | 2.958 | doubler | 2.952 | 0.485 | 64.5 | 54.33 | 1.933 |
| 11 | 2.7 | 2.663 | doubler | 2.667 | 0.403 | 100.3 | 54.51 | 1.921 |

The tt figures are the start-up bench at 100 uA from `make sim` in the clean-clone CI run
of commit 905983f, and the trip points the divider_unit bench at tt on the same design.
The locked rows hold the 3.6 V level. CI holds each lower level where it can fail
(headroom and mean at slow, stress and window opening at fast), and `make levels` runs
every level row at the three corners and records the table in doc/levels_tables.rst
(the run of 905983f ended in SIGNOFF FAIL, with time-outs and too short no-load records
at the lower levels, listed in signoff/pending; its re-enables at fast start from VDD at
both level changes).

## Use

The project needs `signoff`, the sign-off tool installed on the design machines. Only a
run whose last line is `SIGNOFF PASS` is signed off. Until the open items are closed the
run of signoff/nesvolt.toml ends in `SIGNOFF OPEN`.

`make -j 4 test` does everything that CI does (`.ci/run`): it runs the tool tests
(`tclsh tests/run.tcl`), draws the pump core (build/layout), runs the stock OpenROAD
flow on ctrl (`make flow`, build/ctrl) and extracts the routed controller
(`make ctrl-extract`), builds ctrl's RTL for d_cosim, and then runs `signoff run` on
each configuration in signoff/, side by side, printing each log when both have ended.

Outside CI:

| Target | What it runs |
|---|---|
| `make sim` | the start-up bench at tt and 100 uA, drawn into doc/plots/startup_tt.png |
| `make unit BENCH=pump_unit CORNER=fast` | one block bench (the unit benches are in signoff/nesvolt.toml and no row uses them) |
| `make reenable-sweep` | re-enables 20, 90 and 170 ns after the disable, at slow and fast |
| `make crossings` | the block benches at the crossings of the specification's ranges, and the start-up bench at fast and -40 C and at typical and 1.89 V (doc/crossings.rst) |
| `make losses CORNER=tt` | the power breakdown at one corner: each block's share of the supply, the overlap of every pair of final plate devices, the charge a pumped cycle |
| `make power-breakdown` | the same at tt, slow and fast, written into doc/power_breakdown.rst for the datasheet |
| `make load-sweep` | the start-up bench at tt at 25, 50 and 75 uA, for the datasheet's load curves |
| `make datasheet` | the datasheet's tables (doc/datasheet_tables.rst) and plots from the last sign-off run and the load sweep |
| `make noise` | the .noise estimate of the loop's front end at each corner |
| `make wells` | start-up at slow and fast with the vertical bipolars of the pump switches |
| `make holds` | released hold currents over the skips of a no-load regulation at fast |
| `make model` | the model bench at tt |
| `make levels` | every row of the 3.3, 3.0 and 2.7 V levels at tt, slow and fast, and a re-enable from 3.6 to 2.7 V and back (benches/levels/levels.toml), recorded in doc/levels_tables.rst |

## Benches

| Bench | What it runs |
|---|---|
| startup | enable at 100 ns, 4 us at 100 uA or 5 us at no load |
| regulation | VBIAS precharged to 3.57 V, 2.5 us at 100 uA or 5 us at no load |
| off | start-up at 100 uA with the routed ctrl extracted, disable at 1.5 us, disabled until 2.95 us with the clock running |
| reenable | start-up, disable at 2.3 us and a re-enable 20 ns later |
| testmode | TEST from rest with ctrl in d_cosim, and at tt TEST raised in regulation |
| model | block runs for the model's parameters, the transistor start-up at 100 uA and the model in Icarus |
| logic | ctrl with the model in Icarus: the self-checking bench and the reset test |
| flow | OpenSTA on the routed ctrl at the slow and fast libraries, and the router's violations |
| core (pump_core.toml) | the drawn core alone with the other blocks as schematics, in regulation at 100 uA |
| plates_unit | clkgen with the core in regulation: guards, rise and fall times, node against output as each window opens |
| losses | start-up at 100 uA with each block's supply through its own ammeter, the routed ctrl driving PUMP_EN, and the final plate devices' currents saved (outside CI) |

The transient step is limited to 0.1 ns in every bench that measures stress, because
at 1 ns a floating node could move by volts in one step (doc/failures.rst). The
regulation and testmode benches, which measure no stress, use 0.25 ns.

Every bench feeds VDD through 0.5 ohm, VREF through 1 kohm and CLK and EN through kit
inverters, and loads VBIAS with 100 pF, 1 pF and 10 nA behind a 0 V ammeter. The post
scripts are product code in tools/:

- tools/measure.tcl finds the regulated window (whole cycles from the first burst
  after the first skip to the last burst start, at least two pumped cycles) and prints
  start-up time, mean, ripple, efficiency and supply current, or the disabled current.
- tools/stress.tcl flattens the simulated netlist, measures every gate, drain, source
  and body pair of every 1.8 V device over the whole transient (body junctions only
  while forward biased) and prints the worst device, pair and time, and the worst
  device of each block. It prints the analog top apart as well (analog_stress_v, every
  block but ctrl), for the project's own disable row.
- tools/losses.tcl prints the power breakdown of the losses bench over the same window
  as measure.tcl (tools/window.tcl) and fails unless the blocks add up to the measured
  supply current.

## Documents

- doc/design_review.rst keeps the review findings with their fixes and covering runs.
- doc/failures.rst keeps each design failure with its cause and fix.
- doc/crossings.rst gives the block benches at the crossings of the specification's ranges.
- doc/datasheet.rst is the datasheet.
