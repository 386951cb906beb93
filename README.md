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
sources the anodic phase. The mirror ratio is 0.92 + 0.0025 x TRIM (6 bits, +-8 % in
0.25 % steps), with a half-step leg that is switched in after calibration.

At enable the controller forces code 15 of the selected range, connects source and sink
to one calibration node and waits 64 cycles for the DAC gate line to come up. A two-stage Miller op-amp holds that node at the reference
and integrates the difference, a comparator reads the sign of the ramp, and a
successive-approximation search sets TRIM one bit at a time. Two more trials then check
that the result brackets the balance (TRIM still reads the sink as stronger, TRIM + 1 the
source), so 208 clock cycles in all. A search that ends at 000000 or 111111, or whose
result fails the check, is rejected and repeated. Phases then pass only through
combinational gating of the phase-enable pins, never resampled by the clock.

```
 IBIAS --[bias]--IREF--> [sink_dac]  gate line VGN driven by its own amplifier
                           S ==> SNK --+--[cathodic]--> ELEC --10k-- VREF (VDD/2)
                           |           +--[cal]-------> CALN
                           F ==> FEED --> [source_mirror] (6-bit trim) --> SRC
                                                    SRC --+--[anodic]--> ELEC
                                                          +--[cal]-----> CALN
 CALN --> [integrator] --INTOUT--> [comparator] --COMP--> [controller] --TRIM[5:0]
 [controller] (SystemVerilog) --> [level_shifter] x 16 --> 5 V switch and trim gates
 [por] --> controller reset
```

| block | file | contents |
|---|---|---|
| bias | xschem/bias.sch | cascoded mirror tree of IBIAS, power-down |
| sink_dac | xschem/sink_dac.sch | 4 uA unit cells in S and F branches, range legs, gate-line amplifier, cathodic, calibration and feed switches |
| source_mirror | xschem/source_mirror.sch | PMOS mirror with binary trim legs, anodic and calibration switches |
| integrator | xschem/integrator.sch | two-stage Miller op-amp, 5 pF MIM Cint, reset switch |
| comparator | xschem/comparator.sch | two-stage open-loop comparator, 1.8 V output stage |
| level_shifter | xschem/level_shifter.sch | 1.8 to 5 V cross-coupled shifter, held off without VDD18 |
| por | xschem/por.sch | power-on reset on VDD18, with a supply dip detector |
| deglitch | xschem/deglitch.sch | glitch filter on each phase enable, two RC and Schmitt-trigger stages of opposite polarity |
| phase_timer | xschem/phase_timer.sch | phase-width timer on each phase switch, no clock |
| controller | rtl/controller.sv | synchroniser, calibration sequencer and SAR, pulse state, code latch, phase gating |
| channel | spice/channel.spice | top level; spice/controller.spice wraps the controller for co-simulation |

The power-on reset, the glitch filter and the phase timer are drawn by hand. The other
leaf schematics are written by a script and committed with it. Most come from a
device list in xschem/lists/ through scripts/xschem_from_list.py. The DAC and mirror
arrays come from scripts/core/gen_sink.py and gen_mirror.py, which also compute their
unit counts, and the block benches trim, dnl, headroom and reference from
scripts/core/gen_benches.py. `make schematics` rewrites them all, and a test checks that
the committed files are current. Each device carries a short note with the reason for its
size.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 4.5-5.5 V | bias, integrator, comparator, level shifters, DAC reference |
| VDDS | supply | = VDD | source mirror and feed branch only |
| VDD18 | supply | 1.71-1.89 V | controller, level-shifter inputs, comparator output |
| VSS | ground | 0 | |
| IBIAS | in | 1 uA | bias reference, sunk |
| VREF | in | VDD/2 | reference electrode and integrator reference |
| ELEC | inout | 0-VDD | electrode, high impedance when idle |
| CLK | in | 1.8 V | 1 MHz |
| EN | in | 1.8 V | rising edge latches RANGE and calibrates; falling edge finishes an owed phase, then idles |
| CODE[3:0], RANGE[1:0] | in | 1.8 V | amplitude; RANGE 3 keeps the channel idle |
| PH_CATH, PH_ANOD | in | 1.8 V | phase enables, cathodic first |
| CAL_DONE, TRIM[5:0] | out | 1.8 V | calibration finished, stored trim code |

EN must rise after both supplies are within range.

## Results

Every figure below comes from the schematic (xschem leaves with estimated wire loads and
junction areas, the controller co-simulated in ngspice through d_cosim), from one
`signoff run signoff/channel.toml` of commit 57b25e6 in a clean clone (`.ci/run`, 34 minutes
on 8 cores, SIGNOFF OPEN with 27 of 31 rows met and the other 4 pending). The worst of the
three corners is given, and for mismatch rows the worst of the 16 fixed-seed samples at tt.
Nothing has been drawn or extracted yet.

| row | limit | bench | tt | slow | fast | mismatch (16, tt) |
|---|---|---|---|---|---|---|
| charge mismatch, code 15, 120 uA range | <= 0.5 % | pulse | 0.145 % | 0.160 % | 0.121 % | 0.276 % |
| charge mismatch, code 8 | <= 1 % | pulse | 0.137 % | 0.142 % | 0.126 % | 0.275 % |
| charge mismatch, code 4 | <= 1 % | pulse | 0.083 % | 0.084 % | 0.079 % | 0.275 % |
| amplitude error, code 15 | <= 5 % | pulse | 0.26 % | 0.16 % | 0.35 % | |
| calibration time | <= 300 us | pulse | 210.5 us | 213.5 us | 210.5 us | |
| supply current in calibration | <= 60 uA | pulse | 25.7 uA | | | |
| DNL, 16 codes, both phases | <= 0.25 LSB | dnl | 0.0005 | 0.0005 | 0.0004 | |
| amplitude change, ELEC 0.9 V to VDD - 0.9 V | <= 1 % | headroom | 0.021 % | 0.017 % | 0.060 % | |
| idle electrode leakage, 70 C | <= 5 nA | leakage | 0.0045 nA | 0.0042 nA | 0.0082 nA | |
| stray charge to calibration done | <= 10 pC | startup | 0.055 pC | 0.049 pC | 0.065 pC | |
| electrode current, one supply alone (own row) | <= 5 nA | startup | 0.024 nA | 0.002 nA | 0.70 nA | |
| charge from the first supply ramp (own row) | <= 10 pC | startup | 0.93 pC | 0.84 pC | 1.07 pC | |
| trim spread over the three power-up cases (own row) | <= 1 LSB | startup | 0 | 0 | 0 | |
| gate-line loop phase margin | >= 60 deg | reference | 70.0 | 69.7 | 68.0 | |
| integrator loop phase margin | >= 60 deg | integrator | 71.7 | 70.8 | 72.0 | |
| logic bench failures, unknown outputs after reset | 0, 0 | logic | 0, 0 | | | |
| largest trim step (own row) | <= 0.3 % | trim | 0.278 % | 0.281 % | 0.272 % | |
| trim span, TRIM 63 (own row) | >= 7.5 % | trim | 7.74 % | 7.73 % | 7.75 % | |
| comparator decision, 50 mV (own row) | <= 2 us | comparator | 0.121 us | 0.110 us | 0.130 us | |
| level-shifter skew, OUT / OUT_B (own rows) | <= 50 ns | level_shifter | 4.4 / 11.0 ns | 5.2 / 13.6 ns | 4.0 / 9.0 ns | |

Other figures of the same run:

| figure | bench | tt | slow | fast |
|---|---|---|---|---|
| trim code found | pulse | 31 | 31 | 31 |
| edge charge, cathodic / anodic phase, code 15 | pulse | 4.1 / 1.6 pC | 7.1 / 1.1 pC | 2.8 / 2.0 pC |
| 240 uA range into 5 kOhm, current drop | headroom | 0.020 % | 0.023 % | 0.026 % |
| gate-line DC loop gain | reference | 128 dB | 131 dB | 122 dB |
| untrimmed mismatch, code 15 / 8 / 4 (no mismatch draw) | trim | 0.014 / 0.011 / 0.011 % | 0.011 / 0.010 / 0.010 % | 0.017 / 0.015 / 0.013 % |
| trim at TRIM 0 | trim | -7.99 % | -7.99 % | -7.98 % |

The cathodic edge charge (4.1 pC at tt, 7.1 pC at slow) is above the plan's budget of 3 pC
a phase. The mismatch rows still hold with margin, and the edge terms grow as 15/code, so
this is the first term to reduce when the core is drawn.

Over the 16 mismatch samples the code-15 amplitude error reaches 4.3 % and the
calibration current 28.7 uA. The amplitude spread comes from the bias tree and the DAC
reference, which calibration does not trim, and leaves little margin to the 5 % of the
main-function rows, which are judged at the corners without mismatch.

The pulse bench at tt (doc/pulse_tt.png, drawn by scripts/plot_pulse.py from the same
run) shows no electrode current before CAL_DONE, six decisions and the two verifying
trials, then a cathodic and an anodic phase at codes 15, 8 and 4:

![pulse bench at tt](doc/pulse_tt.png)

The figures not met or not yet built are listed in signoff/pending.

## Running it

The main job calibrates the channel and delivers pulses at codes 15, 8 and 4 at the
typical corner, with the controller co-simulated, and prints its figures:

    make pulse

The tests (measurement-code tests, then `signoff run` on every configuration in
signoff/) run with:

    make check

`.ci/run` installs what the tests need and calls `make check`.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog, xschem, the sky130A PDK
under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the machine's
sign-off command, which judges every row of signoff/channel.limits.toml over the
corners and mismatch samples. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its
reason.
