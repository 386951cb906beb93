# Biphasic stimulus channel with self-trimmed charge balance

This is a biphasic stimulus-current output channel for a retinal-implant micronode on
SKY130 (sky130A). It drives one electrode with cathodic-first constant-current pulses of
I = 4 uA x 2^range x code (full scale 60, 120 or 240 uA) and trims itself at enable so
that the anodic and cathodic phases of every pulse carry equal charge. Net DC into an
electrode causes gas and pH change in tissue, so the charge mismatch per pulse after trim
is the channel's main figure.

The channel runs from 5 V (4.5 to 5.5 V) and a 1.8 V logic supply over 0 to 70 C. A
1 uA bias current, a 1 MHz clock and a reference electrode at VDD/2 come from outside.

## How it works

A cascoded binary-weighted NMOS DAC has two matched branches on one gate line. Branch S
sinks the cathodic phase. Branch F feeds a cascoded PMOS mirror, whose trimmed copy
sources the anodic phase. The mirror ratio is 0.92125 + 0.0025 x TRIM (6 bits, +-8 % in
0.25 % steps), with a half-step leg that is switched in after calibration; the fixed
1/8-step leg in the base puts the nominal balance in the middle of a step.

At enable the controller forces code 15 of the selected range, connects source and sink
to one calibration node and waits 64 cycles for the DAC gate line to come up. A two-stage
Miller op-amp holds that node at the reference and integrates the difference, a comparator
reads the sign of the ramp, and a successive-approximation search sets TRIM one bit at a
time. Two trials then check that the result brackets the balance (TRIM still reads the
sink as stronger, TRIM + 1 the source), and six short trials at the end codes, in an
irregular order of signs, check that the comparator answers at all. Calibration takes 256
clock cycles, and 292 with one failed verification, which steps TRIM by one and verifies
again without the settle. A search that ends at an end code, or fails its checks twice,
leaves the channel idle with CAL_DONE low and the calibration current off until EN is
toggled.

Phases then pass only through combinational gating of the phase-enable pins, never
resampled by the clock. Each enable first passes a glitch filter with hysteresis (both
filters identical, so both phases see the same delay), and a clockless timer on each
phase switch cuts a phase held longer than its maximum width and keeps the channel idle
until EN is toggled. No output node swings to a rail while its phase switch is open. The
DAC legs are selected only while a pulse is open or a calibration runs, so between pulses
S carries no current and an on-chip buffer holds its switch node near VREF; from the end of
the cathodic phase to the end of the pulse S keeps conducting from VDD. The mirror's
output is steered into the buffer's node whenever neither the anodic nor the calibration
switch is closed, and a keep-alive current of a few uA holds the mirror conducting while it
is off, so its cascodes never pull the unit drains down. While the controller holds the
bias down (before the first EN, in IDLE and LOCKED, and with RANGE 3) the keep-alive is off,
and thick-oxide devices park FEED and every outer unit drain of the mirror at VDDS, so no
thin-oxide unit sees the supply. The leg cascode gates are driven
by a source follower from a replica of the VCN diode, and a thin-oxide dummy on the gate
line for each leg takes back the channel charge of the units it switches, so a pulse
opening barely moves the DAC's bias.

```
 IBIAS --[bias]--IREF--> [sink_dac] = [dac_core] + selects, gate-line amplifier, switches
                           S ==> S_OUT --+--[cathodic]--> ELEC --10k-- VREF (VDD/2)
                           |   (precharged to DUMP while idle; [dump_buffer] reads VREF)
                           |             +--[cal]-------> CALN
                           F ==> FEED --> [source_mirror] = [mirror_core] + trim switches
                                                    OUT --+--[anodic]--> ELEC
                                                          +--[cal]-----> CALN
                                                          +--[steer]---> DUMP
 CALN --> [integrator] --INTOUT--> [comparator] --COMP--> [controller] --TRIM[5:0]
 PH_CATH, PH_ANOD --> [deglitch] x 2 --> [controller] --> [level_shifter] x 16 --> switches
 cathodic and anodic switch drives --> [phase_timer] x 2 --> controller cut inputs
 [por] --> controller reset
```

| block | file | contents |
|---|---|---|
| bias | xschem/bias.sch | cascoded mirror tree of IBIAS, power-down |
| dac_core | xschem/dac_core.sch | S and F unit arrays (4 uA units, 1, 2, 4, 8 per bit in legs A, B and C) with their cascodes, reference unit |
| dac_select | xschem/dac_select.sch | leg select: passes VCN to a leg's cascode gates or holds them at VSS |
| sink_dac | xschem/sink_dac.sch | dac_core, 12 leg selects, gate-line amplifier, cascode bias and a source follower driving the leg cascode gates from it, a gate-line dummy for each leg, limiters, cathodic, calibration and feed switches, sink precharge switch, gap steering of S from VDD |
| mirror_core | xschem/mirror_core.sch | PMOS mirror: diode, base output, fixed 1/8 leg, trim legs and half-step leg with their cascodes, drain park devices |
| source_mirror | xschem/source_mirror.sch | mirror_core, trim-leg cascode switches, cascode bias, keep-alive current, FEED park, anodic, calibration and steering switches |
| dump_buffer | xschem/dump_buffer.sch | unity buffer holding the precharge node near VREF |
| integrator | xschem/integrator.sch | two-stage Miller op-amp, 5 pF MIM Cint, reset switch |
| comparator | xschem/comparator.sch | two-stage open-loop comparator, 1.8 V output stage |
| level_shifter | xschem/level_shifter.sch | 1.8 to 5 V cross-coupled shifter, held off without VDD18 |
| por | xschem/por.sch | power-on reset on VDD18, with a supply dip detector |
| deglitch | xschem/deglitch.sch | glitch filter on each phase enable, two RC and Schmitt-trigger stages of opposite polarity |
| phase_timer | xschem/phase_timer.sch | phase-width timer on each phase switch, no clock |
| controller | rtl/controller.sv | synchronisers, calibration sequencer and SAR with comparator check, pulse state, cut latch, code latch, phase gating |
| channel | spice/channel.spice | top level; spice/controller.spice wraps the controller for co-simulation |

Every leaf is an xschem schematic drawn by hand, with the reason for each size beside the
device and estimated wire loads drawn as capacitors. In the two cores the units of one
group share their drain node and are drawn as one kit device with mult = units, which
carries one area-scaled mismatch draw and keeps whole-channel runs short. Both cores are
drawn in Magic and every channel bench that holds them runs on their extracted netlists
(below).

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 4.5-5.5 V | bias, integrator, comparator, level shifters, DAC reference, sink precharge buffer |
| VDDS | supply | = VDD | source mirror, feed branch and precharge buffer only |
| VDD18 | supply | 1.71-1.89 V | controller, glitch filters, phase timers, level-shifter inputs, comparator output |
| VSS | ground | 0 | |
| IBIAS | in | 1 uA | bias reference, sunk |
| VREF | in | VDD/2 | reference electrode and integrator reference; read by gates only outside calibration |
| ELEC | inout | 0-VDD | electrode, high impedance when idle |
| CLK | in | 1.8 V | 1 MHz |
| EN | in | 1.8 V | rising edge latches RANGE and calibrates; falling edge finishes an owed phase, then idles |
| CODE[3:0], RANGE[1:0] | in | 1.8 V | amplitude; RANGE 3 keeps the channel idle |
| PH_CATH, PH_ANOD | in | 1.8 V | phase enables, cathodic first |
| CAL_DONE, TRIM[5:0] | out | 1.8 V | calibration finished, stored trim code |

EN must rise after both supplies are within range. The interphase gap must be at least
2 us, the shortest gap the pulse bench runs. A phase enable held longer than the phase
timer's maximum width (154 to 391 us over the corners and crossings) is cut, so a hung host
leaves at most 240 uA x 391 us, 94 nC, on the electrode. Glitches of 30 ns or less on a
phase enable are ignored, and pulses or gaps of 150 ns or more always pass.

## Results

The datasheet (doc/datasheet.md) collects the operating conditions and the electrical
characteristics with the source of each figure.

The figures below come from `signoff run signoff/channel.toml` in the clean-clone `.ci/run`
of commit d08ed45 (exit 0 after 2,620 s on 8 cores with an empty HOME; 139 measurement tests
passed; SIGNOFF OPEN with 58 of 59 spec items met, the trim-leg weights open in
signoff/pending; all three planted faults of the channel caught; dac_core SIGNOFF PASS;
mirror_core SIGNOFF OPEN on its own mismatch row, also in signoff/pending). The DAC core
and the mirror core are simulated from their extracted layouts (Magic, wiring
capacitance, parallel units merged) in every bench that holds them: pulse, dnl, headroom,
leakage, startup, idle_stress, trim, legs, stress, vcn_kick and untrimmed. The pulse and
startup benches use ngspice's KLU solver, the others its default sparse solver. The other
leaves are simulated from their schematics with junction areas and estimated wire loads,
and the controller is co-simulated in ngspice through d_cosim. signoff marks these rows
"met on the schematic" because some blocks of each bench are not drawn, and its notes name
the blocks that were simulated without layout. For mismatch rows the range over the 16 fixed-seed samples at tt
is given.

| row | limit | bench | tt | slow | fast | mismatch (16, tt) |
|---|---|---|---|---|---|---|
| charge mismatch, code 15, 120 uA range (2 us gap) | <= 0.5 % | pulse | 0.002 % | 0.017 % | 0.031 % | 0.0002 to 0.118 % |
| charge mismatch, code 8 | <= 1 % | pulse | 0.017 % | 0.006 % | 0.038 % | 0.002 to 0.139 % |
| charge mismatch, code 4 | <= 1 % | pulse | 0.012 % | 0.030 % | 0.052 % | 0.002 to 0.270 % |
| amplitude error, code 15 | <= 5 % | pulse | 0.39 % | 0.27 % | 0.55 % | 0.01 to 1.60 % (own row) |
| calibration time | <= 300 us | pulse | 258.5 us | 258.5 us | 258.5 us | |
| supply current in calibration, VDD and VDD18 | <= 60 uA | pulse | 29.7 uA | | | |
| DNL, 16 codes, both phases | <= 0.25 LSB | dnl | 0.0003 | 0.0003 | 0.0002 | 0.003 to 0.015 |
| amplitude change, ELEC 0.9 V to VDD - 0.9 V | <= 1 % | headroom | 0.021 % | 0.017 % | 0.048 % | |
| idle electrode leakage, 70 C, after a code-15 pulse | <= 5 nA | leakage | 0.004 nA | 0.004 nA | 0.008 nA | |
| stray charge to calibration done | <= 10 pC | startup | 0.059 pC | 0.061 pC | 0.064 pC | |
| gate-line loop phase margin | >= 60 deg | reference | 71.6 | 71.9 | 68.4 | |
| integrator phase margin, worse loop state | >= 60 deg | integrator | 69.0 | 68.8 | 69.0 | |
| logic bench failures, unknown outputs after reset | 0, 0 | logic | 0, 0 | | | |

Own rows, for the plan's block budgets and the review's findings:

| row | limit | bench | tt | slow | fast |
|---|---|---|---|---|---|
| thin-oxide peak of the mirror and DAC units at pulse openings, ranges 1 and 2 | <= 1.95 V | stress | 1.30 V | 1.33 V | 1.24 V |
| thin-oxide peak of the mirror and DAC units with the bias down: power-up with EN low in either supply order, supply ramps included, RANGE 3, IDLE, LOCKED | <= 1.95 V | idle_stress | 0.96 V | 0.93 V | 1.02 V |
| charge error from 1 to 39 us after a phase opens, against its plateau, 240 uA range | <= 0.25 % | vcn_kick | 0.078 % | 0.054 % | 0.115 % |
| residual at the found trim, half step on | <= 0.15 % | trim | 0.023 % | 0.044 % | 0.003 % |
| smallest / largest trim step | >= 0.15 / <= 0.3 % | trim | 0.236 / 0.254 % | 0.219 / 0.261 % | 0.246 / 0.261 % |
| trim span, TRIM 0 / TRIM 63 | <= -7.5 / >= 7.5 % | trim | -7.87 / 7.90 % | -7.86 / 7.92 % | -7.87 / 7.88 % |
| trim-leg weights at codes 4 and 15 | <= 2 % | legs | 1.94 % | 4.3 % (missed) | 6.2 % (missed) |
| ratio shift with CALN 4.5 mV off VREF | <= 0.05 % | untrimmed | 3e-6 % | 5e-6 % | 5e-6 % |
| mismatch before trim, code 15, 16 samples | inside +-7.5 % | untrimmed | -0.18 to +0.51 % | | |
| width-error difference of the two phase paths | <= 50 ns | pulse | 0.6 ns | 0.1 ns | 11.8 ns |
| level-shifter skew, OUT / OUT_B | <= 50 ns | level_shifter | 4.4 / 11.0 ns | 5.2 / 13.6 ns | 4.0 / 9.0 ns |
| comparator decision, 50 mV | <= 2 us | comparator | 0.121 us | 0.110 us | 0.130 us |
| electrode current, one supply alone | <= 5 nA | startup | 0.017 nA | 0.0008 nA | 0.54 nA |
| charge from the first supply ramp | <= 10 pC | startup | 0.93 pC | 0.84 pC | 1.07 pC |
| trim spread over the three power-up cases | <= 1 LSB | startup | 0 | 0 | 0 |
| maximum phase width (phase timer), false cuts | 150 to 500 us, 0 | phase_timer | 253 us, 0 | 224 us, 0 | 252 us, 0 |
| glitches passed, width error of the filter | 0, <= 5 ns | deglitch | 0, 1.5 ns | 0, 1.5 ns | 0, 0.9 ns |
| power-on reset release, margin over the flop level | <= 1.65 V, >= 0.1 V | por | 1.25 V, 0.75 V | 1.47 V, 0.79 V | 1.10 V, 0.76 V |
| noise comparator accepted (per 64 enables), square / stuck | <= 1, 0 / 0 | logic | 0.6, 0 / 0 | | |
| calibration with one failed verification | <= 300 us | logic | 294.9 us | | |

Other figures of the same run: trim code found 31 at every corner; edge charge of the
cathodic / anodic phase at code 15 (2 us gap) 1.64 / -0.67 pC at tt, 3.76 / 1.65 pC at
slow and 3.94 / -0.37 pC at fast. In the power-up case with EN before VDD the slow corner
repeats its search (doc/failures.rst) and still finds code 31.

The crossings of the specification's ranges (fast and hot at 4.5 V, passives against
transistors) are in doc/crossings.rst: every block works there, and the trim-leg weights
miss their own row as at the slow and fast corners.

The pulse bench at tt (doc/pulse_tt.png, drawn by scripts/plot_pulse.py from the same run)
shows no electrode current before CAL_DONE, the six decisions, the
verifying pair and the six known-sign trials at the end codes, then a cathodic and an
anodic phase at codes 15 (2 us gap), 8 and 4:

![pulse bench at tt](doc/pulse_tt.png)

## Model

The Verilog-A model (model/channel_model.va, compiled by OpenVAF in `make all`) holds the
DAC, mirror and trim as equations: the current of each bit in legs A, B and C of both
branches, the mirror base, six trim legs and half leg (each taken at codes 15 and 3 of its
range and following the square root of the feed current between them), an Early voltage
per phase, and for each range, phase and edge a fixed charge plus a time shift times the
phase current. The `model` bench (model/bench.py) takes every parameter at the corner from
the blocks with both cores extracted: DC runs for the unit groups, leg weights and
compliance, and cathodic-first pulses at codes 15 and 3 of each range for the edge terms.
It applies the controller's search to the model's code-15 table of each range, then runs
the model over every code and range (10 kOhm, 5 kOhm on the 240 uA range, 100 us phases,
2 us gap) and over 10,000 pulses at 1 kHz (codes 1 to 15 and ranges 0 to 2 drawn with seed
1). The figures below come from the model bench of the same clean-clone run of d08ed45.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| code-15 amplitude, model against transistors | <= 1 % | 0.004 % | 0.005 % | 0.014 % |
| worst mismatch over every code and range (stretch) | <= 0.2 % | 0.082 % | 0.094 % | 0.122 % |
| worst amplitude error over every code and range (own row) | <= 5 % | 0.42 % | 0.29 % | 0.61 % |
| residual charge after 10,000 pulses, mean DC current | | 32.1 nC, 3.2 nA | 34.9 nC, 3.5 nA | 39.1 nC, 3.9 nA |
| code 1, 60 uA range, model / transistors | | 0.082 / 0.126 % | 0.094 / 0.126 % | 0.122 / 0.159 % |
| code 1, 240 uA range, model / transistors | | 0.049 / 0.032 % | 0.012 / 0.038 % | 0.116 / 0.046 % |
| controller calibrations off the model's balance, of 27 (own row) | 0 | 0 | 0 | 0 |

The controller's own RTL is then checked against the model at the same corner
(tests/rtl/tb_model_calibration.sv in Icarus). Its comparator answers from the model's
source-minus-sink table of the range: the integrator ramps by that current over 5 pF from
the end of each reset, and the comparator adds an offset drawn per calibration (sigma
10 mV) and 2 mV rms of noise at each evaluation, from seed 1. The offset is a chosen
draw, not a simulated one: the integrator's offset is 1.5 mV (one sigma, the
calibration_node_isolated row), and the comparator's random offset is not simulated. Each
range is calibrated once without offset or noise, where the trim must equal the model
bench's own search, and eight times with the draws, where the trim must bracket the
model's balance within the current that the offset and six sigma of noise stand for over
the shortest search window (14 us, less two clock cycles for the synchroniser). A refused calibration or an unknown output after reset also fails the own
row model_logic_calibration. Every range found trim 31 at every corner.

The worst mismatch is at code 1 of the 60 uA range at every corner, where the edge charges
set it. The edge terms come from codes 15 and 3 and predict code 1 within 0.07 percentage
points of the transistor runs.

## Controller flow

flow/run.sh (`make flow`) takes rtl/controller.sv through the stock OpenROAD flow on
sky130hd, with flow/config.mk and the constraints in flow/controller.sdc, in build/flow.
Timing is repaired at the slow and fast corners together (ss_100C_1v60 and ff_n40C_1v95,
both outside the 1.71 to 1.89 V and 0 to 70 C of VDD18), and the routed design is then
timed again in OpenSTA one corner per session, on parasitics extracted with the kit's
OpenRCX rules and with a 5 % early and late derate. CLK (1 MHz) and both phase enables are
clocks, the enables at a 25 ns half period, the shortest pulse or gap that the glitch
filter passes. The three clocks are asynchronous to each other: every crossing is held to
20 ns and only the hold checks between clocks are removed. The figures come from the flow
bench of the same clean-clone run of d08ed45, from the routed layout with extracted
parasitics.

| figure | value |
|---|---|
| logic cells (taps and fillers excluded), flops | 618, 66 |
| logic cell area, die | 5,898 um2, 133 x 133 um |
| router DRC markers, unrouted nets | 0, 0 |
| worst setup slack, slow / fast | 5.11 / 8.20 ns |
| worst hold slack, slow / fast | 0.628 / 0.157 ns |
| supply current at 1 MHz, tt (estimate from report_power) | 3.8 uA |

The current is an estimate with CLK at 1 MHz, the phase enables still and the tool's
default activity on the other inputs; the co-simulated calibration-current figure above
leaves it out. The flow's GDS has not been through LVS.

## Core layout

The two cores are drawn in Magic with the kit's device generators, one short Tcl script each
(layout/dac_core.tcl, layout/mirror_core.tcl). `make layout` writes their .mag and GDS into
build/layout, and `make extracted` extracts them with `signoff extract` and merges the
parallel units of each group (scripts/merge_parallel.py) into the netlists that the channel
benches simulate. The pictures are drawn from the GDS by scripts/layout_png.py.

![DAC core layout](doc/dac_core_layout.png)

**DAC core.** The 121 active cells form an 11 by 11 checkerboard inside a ring of 48 dummy
units (gate, drain and source shorted): S units on even cells, F units on odd cells, the
reference unit at the centre, and each group's units in pairs that are point-symmetric about
the centre, so every group of S and F has its centroid there. Units are W 4 um, L 20 um, so a
column is wide enough for 25 metal3 tracks over the gates, one for each group, and every unit
reaches its group's track through the same stub. A substrate tap runs under each row's VSS
line, within 3 um of every unit, inside a VSS ring. The thick-oxide cascodes sit in a row
above the array (S) and below it (F and the reference), each centred on one of its group's
tracks, and the cascode-gate lines run round the right side so that the S and F cascodes of
a group share one net.

![mirror core layout](doc/mirror_core_layout.png)

**Mirror core.** The 207 units (W 4.4 um, L 4 um) form one array of 23 by 9 inside a ring of
dummy units whose terminals are all on VDDS. Diode and base units alternate, and the trim
legs T5 to T2 are placed in pairs that are point-symmetric about the centre unit (T2), so
every group has its centroid at the centre of the array. Each column carries eight vertical
metal2 tracks (VDDS, FEED and the six drain nets), every unit reaches them through the same
stubs, and the tracks end on metal3 buses above the array. The long fractional legs sit in
two rows below the array, each row symmetric about the array's centre line. One n-well holds
all thin-oxide devices, with an n-tap ring and n-tap lines through every fourth column gap,
and the thick-oxide cascodes sit above the buses in their own well and ring, inside a p-tap
ring on VSS. The ten drain park devices continue the cascode row to the right, each
dropping to its bus in a free column gap or onto its leg's jog line.

Both cores are signed off on their own (signoff/dac_core.toml and signoff/mirror_core.toml,
at the channel's three corners), in the same clean-clone run of d08ed45:

| cell | area | wiring capacitance | DRC, LVS | row | result |
|---|---|---|---|---|---|
| dac_core | 42,244 um2 | 5,408 fF | pass, match | S-to-F ratio error, code 4 of the 120 uA range, 16 samples at tt (<= 0.35 %) | 0.003 to 0.195 %, SIGNOFF PASS |
| mirror_core | 21,513 um2 | 3,408 fF | pass, match | trim step at the three corners (0.15 to 0.3 %) | worst 0.255 / 0.262 / 0.261 % (largest step, tt / slow / fast) |
| mirror_core | | | | the same steps in 16 samples at tt | 0.132 to 0.401 %, missed, SIGNOFF OPEN |

DRC is the kit's KLayout deck and Magic's full rules. LVS catches both planted layout faults
(a DAC unit drawn on another group's track, and a mirror base unit typed as a diode unit in the placement table).
In the mirror every unit is its own device in the extracted netlist, with its own mismatch
draw, and the spread of the binary steps under mismatch comes from the unit size. A unit's
current varies by 1.48 % (one sigma at 1.2 uA, a standalone deck of 200 units), and the
step from 31 to 32 sets 15 units against each other, about 0.059 % of the output (64 samples
of the extracted core at tt). Longer units (4.4/12 um) met the row on the
extracted core but broke the thin-oxide row at the pulse opening. That row stays in
signoff/pending, and the three attempts are in doc/failures.rst.

## Planted faults

Each is a patch in tests/faults/ that `signoff run` applies to a copy and expects a check
to catch:

| patch | slip | caught by |
|---|---|---|
| mirror_vcp_parked | the mirror's cascode bias parked at VDDS while the mirror is off | thin_oxide_stress (5.0 V at tt) |
| dac_select_swapped | the select of bit 1 in range leg B wired to SEL_B2 | model_every_code_amplitude (about 50 %) |
| controller_unlatched_code | leg selection from the CODE pins instead of the latched code | logic_bench (19 failures) |
| dac_unit_on_wrong_track | a DAC unit drawn on another group's track | LVS of dac_core |
| mirror_table_typo | a mirror base unit typed as a diode unit | LVS of mirror_core |

## Open items

signoff/pending lists what is not met, and CI prints it: the trim-leg weights at the slow
and fast corners and the mirror core's trim steps under mismatch, each missed after the
three attempts recorded in doc/failures.rst. It also lists the trim-leg drains and the DAC
unit drains, which the stress bench does not read at pulse openings (they are read with the
bias down, in idle_stress). CI takes about 44 minutes on 8 cores (2,620 s
in the run above), over the 30 minutes that the specification aims at: the pulse bench's
19 whole-channel runs and the startup bench that follows them set the time.

## Running it

The main job calibrates the channel and delivers pulses at codes 15, 8 and 4 at the
typical corner, with the controller co-simulated, and prints its figures:

    make pulse

The tests (measurement-code tests, then `signoff run` on every configuration in
signoff/) run with:

    make check

`.ci/run` installs what the tests need and calls `make check`. `make flow` runs the
controller's flow alone, and `make crossings` runs each block's shortest bench at the
crossings, outside CI.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog, xschem, the sky130A PDK
under `PDK_ROOT`, Magic for the layout, OpenVAF for the model, Yosys, OpenROAD and
OpenROAD-flow-scripts (`FLOW_HOME`, default /opt/orfs/flow) for the controller's flow,
Python 3 with numpy, scipy, pytest and matplotlib (for the plots), the klayout Python module
for the layout pictures, and
`signoff`, the machine's sign-off command, which judges every row of
signoff/channel.limits.toml and the project's own rows over the corners and mismatch
samples. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending, with its reason.
