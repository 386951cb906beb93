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
| por | xschem/por.sch | power-on reset on VDD18 |
| controller | rtl/controller.sv | synchroniser, calibration sequencer and SAR, pulse state, code latch, phase gating |
| channel | spice/channel.spice | top level; spice/controller.spice wraps the controller for co-simulation |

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

RESULTS_TABLE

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
