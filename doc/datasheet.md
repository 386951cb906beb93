# Biphasic stimulus channel with self-trimmed charge balance

The channel drives one electrode of a retinal-implant micronode with cathodic-first
biphasic constant-current pulses of I = 4 uA x 2^RANGE x CODE (full scale 60, 120 or
240 uA) on SKY130 (sky130A). At enable it trims the ratio of its anodic source to its
cathodic sink so that both phases of every pulse carry the same charge, because net DC
into the electrode causes gas and pH change in tissue.

Unless stated otherwise, every figure below comes from the clean-clone `.ci/run` of commit
d08ed45 (`signoff run signoff/channel.toml`). In that run the DAC core and the mirror core
are simulated from their extracted layouts, the other analog blocks from their schematics
with junction areas and estimated wire loads, and the controller is co-simulated from its
RTL. Model figures come from the Verilog-A model in the same run, and controller figures
from the routed layout of the OpenROAD flow (flow bench of the same run). Typical is tt,
5.0 V, 27 C; slow is ss, 4.5 V, 0 C with high resistance and capacitance; fast is ff,
5.5 V, 70 C with low resistance and capacitance.

## Operation

A cascoded binary-weighted NMOS DAC has two matched branches on one gate line. Branch S
sinks the cathodic phase and branch F feeds a cascoded PMOS mirror whose trimmed copy
sources the anodic phase. The mirror ratio is 0.92125 + 0.0025 x TRIM over six bits
(+-8 % in 0.25 % steps), with a half-step leg that is switched in after calibration.

When EN rises with RANGE 0 to 2, the controller latches RANGE, forces code 15, connects
both branches to the calibration node and waits 64 clock cycles for the gate line. A
Miller integrator holds that node at VREF and integrates the difference of the two
currents, and a comparator reads the sign of the ramp. A successive-approximation search
sets TRIM one bit at a time, two trials check that the result brackets the balance, and
six short trials at the end codes check that the comparator answers at all. CAL_DONE then
rises and the channel is armed.

While armed, each rising edge of PH_CATH opens a pulse with the CODE present at that edge.
The cathodic switch follows PH_CATH, and the anodic switch follows PH_ANOD once the
cathodic phase has ended. Both enables pass through identical glitch filters and are
gated without the clock. The DAC legs are selected only while a pulse is open, and between
phases every output node is held near VREF or steered into an on-chip buffer, so closing
a phase switch moves no stored charge into the electrode. A phase held longer than the
phase timer's maximum width is cut, and the channel stays idle until EN is toggled.

![calibration and pulses at tt](pulse_tt.png)

The figure shows the pulse bench at tt: no electrode current before CAL_DONE, the six
search decisions, the verifying pair and the six end-code trials, then pulses at codes 15
(2 us gap), 8 and 4. It was drawn by scripts/plot_pulse.py from the pulse bench's record
in the same run.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | bias, integrator, comparator, level shifters, DAC reference, precharge buffer |
| VDDS | supply | = VDD | source mirror, feed branch and precharge buffer |
| VDD18 | supply | 1.71 to 1.89 V | controller, glitch filters, phase timers, level-shifter inputs, comparator output |
| VSS | ground | 0 V | |
| IBIAS | in | 1 uA | bias reference, sunk |
| VREF | in | VDD/2 | reference electrode and integrator reference |
| ELEC | inout | 0 to VDD | electrode, high impedance when idle |
| CLK | in | 1.8 V | 1 MHz |
| EN | in | 1.8 V | a rising edge latches RANGE and calibrates; a falling edge finishes an owed phase, then idles |
| CODE[3:0] | in | 1.8 V | amplitude, latched at each PH_CATH rising edge |
| RANGE[1:0] | in | 1.8 V | full scale 60, 120 or 240 uA; RANGE 3 keeps the channel idle |
| PH_CATH, PH_ANOD | in | 1.8 V | phase enables, cathodic first |
| CAL_DONE | out | 1.8 V | calibration finished, channel armed |
| TRIM[5:0] | out | 1.8 V | stored trim code |

## Operating conditions

| condition | value |
|---|---|
| VDD = VDDS | 4.5 to 5.5 V |
| VDD18 | 1.71 to 1.89 V |
| temperature | 0 to 70 C |
| supply order | either; EN must rise after both supplies are within range |
| CLK | 1 MHz |
| electrode | 10 kOhm to VREF; 5 kOhm on the 240 uA range |
| phase width | 100 us in every specified row |
| interphase gap | at least 2 us |
| maximum phase width (phase timer) | 224 us at slow, 253 us at tt, 252 us at fast; 154 to 391 us at the crossings (doc/crossings.rst) |
| glitch filter | pulses or gaps of 30 ns or less are ignored; 150 ns or more always pass |

A phase held past the phase timer's maximum width is cut, so a hung host leaves at most
240 uA x 391 us, 94 nC, on the electrode.

## Electrical characteristics

Limits are the specification's unless marked as the project's own. The mismatch run is
16 fixed-seed samples at tt, each calibrated on its own.

| parameter | condition | typical (tt) | worst (where) | limit | source |
|---|---|---|---|---|---|
| charge mismatch per pulse | code 15, 120 uA range, 2 us gap | 0.002 % | 0.031 % (fast) | 0.5 % | transistors, extracted cores |
| charge mismatch, mismatch run | code 15 | | 0.118 % (sample) | 0.5 % | transistors, extracted cores |
| charge mismatch | code 8 / code 4 | 0.017 / 0.012 % | 0.038 / 0.052 % (fast) | 1 % | transistors, extracted cores |
| charge mismatch, mismatch run | code 8 / code 4 | | 0.139 / 0.270 % (sample) | 1 % | transistors, extracted cores |
| charge mismatch, every code and range | each range calibrated at its code 15 | 0.082 % | 0.122 % (fast, code 1 of 60 uA) | 0.2 % (stretch) | model |
| amplitude error | code 15, 120 uA range | 0.39 % | 0.55 % (fast), 1.60 % (sample) | 5 % | transistors, extracted cores |
| amplitude error, every code and range | | 0.42 % | 0.61 % (fast) | 5 % (own) | model |
| model against transistors | code-15 amplitude | 0.004 % | 0.014 % (fast) | 1 % | model and transistors |
| DNL | 16 codes, both phases | 0.0003 LSB | 0.015 LSB (sample) | 0.25 LSB | transistors, extracted cores |
| amplitude change with ELEC | 0.9 V to VDD - 0.9 V, code 15 | 0.021 % | 0.048 % (fast) | 1 % | transistors, extracted cores |
| idle electrode leakage | 70 C, after a code-15 pulse, every idle state | 0.004 nA | 0.008 nA (fast) | 5 nA | transistors, extracted cores |
| stray charge before calibration done | phase enables pulsed | 0.059 pC | 0.064 pC (fast) | 10 pC | transistors, extracted cores |
| charge from a supply ramp | either order | 0.93 pC | 1.07 pC (fast) | 10 pC (own) | transistors, extracted cores |
| electrode current, one supply up | | 0.017 nA | 0.54 nA (fast) | 5 nA (own) | transistors, extracted cores |
| calibration time | enable to CAL_DONE | 258.5 us | 258.5 us | 300 us | transistors and RTL |
| calibration time, one failed verification | | 294.9 us | | 300 us (own) | RTL |
| calibrations off the model's balance | 27 per corner, comparator offset and noise drawn | 0 | 0 (every corner) | 0 (own) | RTL on the model |
| supply current in calibration | VDD and VDD18; VDDS, with the two code-15 branches, the precharge buffer and the mirror bias, not counted | 29.7 uA | | 60 uA | transistors and RTL |
| controller supply current | 1 MHz, tt, estimate | 3.8 uA | | | flow power report |
| residual at the found trim | half step on, code 15 | 0.023 % | 0.044 % (slow) | 0.15 % (own) | transistors, extracted cores |
| trim step | smallest / largest of 63 | 0.236 / 0.254 % | 0.219 / 0.261 % | 0.15 / 0.3 % (own) | transistors, extracted cores |
| trim span | TRIM 0 / TRIM 63 | -7.87 / 7.90 % | -7.86 / 7.88 % | -7.5 / 7.5 % (own) | transistors, extracted cores |
| thin-oxide peak of the mirror and DAC units at pulse openings, in the states with the bias down and through supply ramps | openings: code 15, 120 and 240 uA ranges; bias down: power-up with EN low in either supply order, ramps included, RANGE 3, IDLE, LOCKED | 1.30 V (openings), 0.96 V (bias down) | 1.33 V (slow, openings), 1.02 V (fast, bias down) | 1.95 V (own) | transistors and RTL, extracted cores |
| gate-line loop phase margin | | 71.6 deg | 68.4 deg (fast) | 60 deg | transistors |
| integrator phase margin | worse loop state | 69.0 deg | 68.8 deg (slow) | 60 deg | transistors |
| comparator decision | 50 mV overdrive | 0.121 us | 0.130 us (fast) | 2 us (own) | transistors |
| width-error difference of the phase paths | code 15 | 0.6 ns | 11.8 ns (fast) | 50 ns (own) | transistors and RTL |
| power-on reset release | 1 ms VDD18 ramp | 1.25 V | 1.47 V (slow) | 1.65 V (own) | transistors |
| controller setup / hold slack | routed, slow and fast, 5 % derate | | 5.11 / 0.157 ns | 0 ns | flow |

The thin-oxide row covers the mirror and DAC units at pulse openings and in every state in
which the controller holds the bias down. At pulse openings (stress bench) it reads the
mirror units' gate to source, the diode and base drains to their source and gate, and the
DAC gate line VGN; the trim-leg drains and the DAC unit drains are not read there. With the
bias down (idle_stress bench, whole channel with the RTL co-simulated) it reads every unit
drain of both cores as well, to its source and gate:
power-up with EN low in either supply order, the supply ramps themselves included, EN high
with RANGE 3, IDLE after EN falls, and LOCKED, with VDD returning while locked. The worst
bias-down figure is taken as EN falls during a calibration.

The residual charge of the model over 10,000 pulses at 1 kHz (codes 1 to 15 and ranges 0
to 2 drawn with a fixed seed) is 32.1 nC at tt, 34.9 nC at slow and 39.1 nC at fast, a
mean DC current of 3.2 to 3.9 nA.

The controller's RTL was calibrated 27 times at each corner on the model's
source-minus-sink table of every range, with a comparator offset drawn per calibration
(sigma 10 mV, a chosen draw, since the comparator's random offset is not simulated) and
2 mV rms of noise, in the model bench of the same run. Every
calibration was accepted, each clean one at the model's own search result (trim 31) and
each noisy one on the model's balance.

## Mismatch before trim

Over the 16 samples at tt, the source-to-sink ratio at TRIM 32 with the half-step leg off
lies between -0.18 % and +0.51 % at code 15, well inside the +-7.5 % trim span. The
nominal ratio error at TRIM 32 is 0.13 to 0.14 % at the three corners and the crossings
(trim bench), and the search finds TRIM 31 at all three corners.

## Timing

| event | time |
|---|---|
| EN rising to first search decision | 84.5 us |
| one search or verification trial | 18 us |
| EN rising to CAL_DONE | 258.5 us, 294.9 us with one failed verification |
| repeated search after a second failed verification | CAL_DONE about 440 us after EN |
| PH_CATH or PH_ANOD edge to its switch | the glitch filter's delay; the filter changes a width by at most 1.5 ns, and the width errors of the two phase paths differ by at most 11.8 ns |

## Curves

Amplitude and its error against code on the 120 uA range, for both phases, from the dnl
bench at tt (transistors with the extracted cores, TRIM 32 with the half-step leg on, ELEC
at VDD/2), drawn by scripts/plot_code.py:

![amplitude against code](amplitude_code.png)

The two cores as drawn in Magic (scripts/layout_png.py):

![DAC core layout](dac_core_layout.png)

![mirror core layout](mirror_core_layout.png)

Cathodic amplitude error and net charge against code for each range at tt, from the model
(lines) and from transistor pulses with the extracted cores at codes 1, 3 and 15 (points),
each range at the trim found for it, drawn by scripts/plot_model.py from the model bench of
the same clean-clone run:

![amplitude error and mismatch against code](model_codes.png)

The residual charge of the same run over the 10,000-pulse sequence, summed part by part
(each part of 1,000 pulses starts from idle):

![residual charge over 10,000 pulses](model_residual.png)

### Compliance

Amplitude at code 15 against the electrode voltage, for both phases on the 120 uA and
240 uA ranges, at tt, slow and fast. The curves come from the headroom bench
(`signoff sim signoff/channel.toml headroom --corner tt --samples 0`, then slow and fast,
each into its own folder) on commit 3a11a8c, simulated with the extracted DAC and mirror
cores and the other blocks from their schematics. The lines are a transient ramp of ELEC
from 0 V to VDD in 2 ms with the phase switch held closed. The points are the DC sweeps
(0.9 V to VDD - 0.9 V, 120 uA range) and operating points (VDD/2 and 5 kOhm to VREF,
240 uA range) that the headroom row and the 240 uA drop are taken from, and the ramp
agrees with them within 0.002 %. The plot is drawn by scripts/plot_compliance.py:

![amplitude against electrode voltage](compliance.png)

On both ranges and at all three corners, the amplitude stays within 0.1 % of its value
at VDD/2 from 0.75 V to VDD - 0.75 V, and within 1 % from 0.5 V to VDD - 0.45 V (the
ramp is sampled about every 0.05 V). The sink runs out of headroom near VSS and the
source near VDD.

### Trim transfer

Source-to-sink ratio error against TRIM at code 15 of the 120 uA range with the half-step
leg off, at tt, slow and fast. The curves come from the trim bench
(`signoff sim signoff/channel.toml trim --corner tt --samples 0`, then slow and fast) on
commit 3a11a8c, simulated with the extracted cores and the other blocks from their
schematics. The star marks the code that the search rule picks, the largest TRIM at which
the sink still reads stronger, which is 31 at every corner. The lower panel gives each
step with the limits of the project's own rows (0.15 and 0.3 %). The plot is drawn by
scripts/plot_trim.py:

![ratio error and step against TRIM](trim_transfer.png)

Every fourth step, where the fractional legs T0 and T1 hand over to a unit leg, differs
from the others. It is the smallest step at tt and slow (0.236 and 0.219 %) and the
largest at fast (0.261 %), because the weight of the fractional legs drifts with the
corner (the trim-leg weights row, still open).
