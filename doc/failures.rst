Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that showed them and come from the schematic unless marked otherwise.

Trim accepted after a supply came up during the search
------------------------------------------------------

The startup sequence with EN high before VDD made us work through a supply that comes up
in the middle of a search. The early decisions then read a dead comparator as "source
stronger" and clear their bits, the late ones are correct, and the result (for example
000111 against a balance near 33) is no end code, so the end-code rejection accepts it.
The channel would run at about 6 % imbalance. The controller now verifies every result
with two more trials, TRIM (sink must read stronger) and TRIM + 1 (source must read
stronger), and repeats the search if either fails. The logic bench case "comparator alive in mid-search" fails on the earlier
controller and passes now, and the startup bench reports the trim of each power-up case.

Bias outputs high at the fast corner
------------------------------------

At ff the 5 V PMOS model carries an impact-ionisation body current (9 % of the drain
current at 2.5 V across the device, 44 % at 5 V). With the cascodes' bodies at VDD that
current added to IREF, which read 4.5 to 5.0 uA instead of 4 uA. Each PMOS cascode now
sits in its own well with the body tied to its source, and IREF reads 4.009 to 4.015 uA
over the three corners (standalone bias decks).

Bias ratios off with wide mirror devices
----------------------------------------

Mirror outputs drawn as one wide device against a narrow unit reference gave ratio errors
of 6 to 13 %, from the kit's width-dependent threshold terms, and nf > 1 on the 5 V
devices stopped the model ("Pclm not positive"). Every ratio in the bias tree is now made
of identical unit instances.

Integrator drawing current while off
------------------------------------

With IB at zero the class-AB output stage's gates floated and the integrator drew 66 uA.
An enable derived from IB now forces every gate to its rail, and the off current is
50 pA (integrator bench setup, tt).

Integrator slow out of saturation
---------------------------------

After a saturated integration the output stage's gate collapsed to 0 V, and recovering it
through the compensation capacitor took 2.7 us of the 4 us reset. The first stage now has
a 4 uA tail against 1 pF of Cc (4 V/us), and CALN settles to within 3.2 mV of VREF in the
reset (integrator bench, tt).

Calibration bias switches barely on
-----------------------------------

The PMOS series switches that gate IB_INT and IB_CMP dropped about 0.7 V and starved the
integrator's mirror. They are NMOS switches gated by CAL_ON now.

Comparator crowbar current near the trip point
----------------------------------------------

One mismatch sample drew 12.8 uA in the comparator's 1.8 V output gates near the trip
point. The output gates now use long channels, and the worst sample draws 5.8 uA.

Level-shifter input leakage at the fast corner
----------------------------------------------

The thin-oxide input inverter at minimum length leaked 25 nA from VDD18 at ff and 70 C.
It is 0.5 um long now and leaks 1.1 nA.

Power-on reset blind below 0.55 V
---------------------------------

The kit's pfet_01v8 threshold is about 0.95 V, so a dip detector built from it only fired
when VDD18 fell below 0.55 V. The detector uses pfet_01v8_lvt now.

Controller state unknown in co-simulation
-----------------------------------------

d_cosim never delivers a falling edge on a por_n that is low from time zero, so the
flops with an asynchronous reset stayed unknown and the pulse state stalled the
sequencer. The pulse-state flops are now also reset through a two-flop synchroniser that
por_n clears, whose first clocked 0 is an edge. The logic bench starts por_n at 0 with
no edge and flags the earlier behaviour.

Whole-channel run too slow
--------------------------

The first whole-channel pulse run did not finish in 20 minutes. A profile of 60 us showed
about 56 time points a microsecond, almost all around the clock edges, because each edge
switched the CLK input buffer cell and the whole channel was re-solved through it. The
clock now enters the controller's bridge through a 10 Ohm resistor with an estimated
5 fF pin load, and the same 60 us take a quarter of the analysis time.

First trim decision taken before the DAC settled
------------------------------------------------

With the verification in place, the whole-channel pulse bench at tt calibrated twice and
raised CAL_DONE at 324 us, over the 300 us limit, and missed its first pulse. The first
trial (bit 5, right after a 16-cycle settling time) read TRIM 32 as "sink stronger", while
every later trial placed the balance between 31 and 32. The DAC gate line VGN starts to
rise about 15 us after the bias is switched on and settles about 45 us after it, so the
first decision saw a DAC that was still starting. The verification caught the one-code
error, but a second search does not fit the time limit. The settling time is now 64
cycles, so calibration takes 208 cycles (about 211 us after EN).

Gate-line buffer with a large current spread
--------------------------------------------

The first gate-line driver buffered a diode-connected reference onto VGN with a two-stage
op-amp. Its load-mirror offset appeared directly on VGN and gave about 13 % sigma of the
DAC current over mismatch samples. The amplifier now senses the drain of a reference
unit that sits on VGN itself and drives VGN so that this unit carries IREF, so its offset
moves only that drain and not the copied current. The gate line is the dominant pole,
with a zero from RZ and CX, and the loop has 68 to 70 degrees of margin and 122 dB or
more of DC gain (reference bench, three corners). One unit's current sigma is now
0.2 % (40 samples of a standalone deck).

Narrow trim legs that do not scale with width
---------------------------------------------

A narrow pfet_01v8 changed its current per micrometre by about a factor of 2 with bias in
this model, and fingered narrow devices gave invalid model parameters, so trim legs
scaled in W did not give binary steps. The legs below one unit (T1, T0 and the half-step
leg) were then built as series stacks of 2, 4 and 8 whole units, with steps of 0.238 to
0.281 % at the three corners (trim bench); they were replaced later, see "Fractional trim
legs that drift with current".

Operating points falling back to gmin stepping
----------------------------------------------

Every current source that feeds a cascoded diode (the bias's PMOS reference stack, the
mirror's FEED diode) sent the operating point to gmin stepping, up to 10 s each, and the
trim bench took 360 to 700 s. The block benches now set nodesets on those nets, which
brings the trim bench to under 40 s. Note that these nodesets name nets inside the bias
block (xbias.pb, xbias.pc, xbias.nb), so renaming them there makes ngspice stop with an
error and the bench's figures go missing.

Fractional trim legs that drift with current
--------------------------------------------

The review found the trim legs light at code 15 (T0 0.240 %, T1 0.485 %, half step
0.121 %) and the nominal balance on the 31/32 step, so the nominal residual was -0.138 %.
A fixed 1/8-unit leg in the base (FINE) now puts the balance mid-step, and the residual at
the found code is 0.024 / 0.045 / -0.002 % (trim bench, tt / slow / fast). Holding each
fractional leg within 2 % of its weight from code 4 to code 15 took three attempts, each
measured with the legs bench or a standalone deck of the mirror core:

1. Stacks of L = 4 um units, each in its own well with its body on its source: T1 0.530 %,
   T0 0.277 %, half step 0.144 % at 120 uA (+6 to +15 %), and +21 to +56 % at 8 uA.
2. The same stacks with the bodies on VDDS, as first built: -3 to -4 % at 120 uA and +3 to
   +10 % at 32 uA.
3. Single devices of L = 8 um (T1) and 16 um (T0), the half step as two L = 16 um devices in
   series, W trimmed for each weight: 1.91 % at tt, 4.3 % at slow and 6.2 % at fast, worst of
   32 and 120 uA (legs bench).

The third is built. The leg weights move with current because the longer devices' threshold
tracks the unit's only partly, differently at each corner. The own row trim_leg_weights
(2 %) is met at tt and stays in signoff/pending at slow and fast, best figure 4.3 %. The
residual and the smallest step (0.218 % at slow) show the drift costs little at code 15.

Steering the mirror output into the precharge node
--------------------------------------------------

The sink's switch node is now held near VREF by an on-chip buffer while idle. Steering the
mirror output into the same node between phases, the other half of that repair, broke the
thin-oxide row (stress bench, 1.95 V) in both forms tried:

1. OUT steered while the mirror is on and neither ANOD nor M_CAL is closed, and parked at
   VDDS while the mirror is off. At each pulse opening the steering switch pulls OUT from
   VDDS to the buffer node within nanoseconds, through base cascodes that are already
   conducting, while FEED takes about 0.3 us to come down: the base drains are dragged
   down and the units see 2.52 V drain to source (all three corners).
2. OUT steered whenever neither ANOD nor M_CAL is closed, also while the mirror is off.
   With the units off, the leakage of the wide output cascodes pulls the base drains down
   below their gates at VDDS: 2.16 / 2.24 / 2.37 V (tt / slow / fast).

Neither was built. The third form is:

3. OUT steered whenever neither ANOD nor M_CAL is closed, as in the second, with the mirror
   kept conducting while it is off: three thick-oxide devices of L = 20 um in series from
   FEED to VSS, gated by M_ON_B, draw a few uA through the diode, so the base units carry
   current and their drains stay where the cascodes hold them. Stress bench 1.32 / 1.35 /
   1.52 V (tt / slow / fast), within the 1.95 V row.

In the pulse bench at tt (both cores extracted) the anodic edge charge at code 15 fell from
8.1 to 6.4 pC and the anodic edges at codes 8 and 4 are now below 1 pC. The cathodic edge
(2.9 pC at codes 8 and 4, the S-side kick of D8) is no longer offset by the anodic dump, so
the net charge at code 4 went from +0.016 % to -0.093 % (limit 1 %). Small codes need the
cathodic edge itself reduced (vcn_buffer in signoff/pending).

Child subcircuits going stale in their parent's netlist
-------------------------------------------------------

Once the cores became leaves of their own, xschem wrote a copy of mirror_core into
source_mirror's netlist, and make rebuilt that netlist only when source_mirror's own
schematic changed. A bench then ran an old mirror core beside a new one (the legs bench read
+31 % instead of 2 %). Every leaf netlist now keeps its own subcircuit only, and the
simulator takes each child from the child's own netlist.

Co-simulation time reversal behind a sharp filter edge
------------------------------------------------------

With the first glitch filter the co-simulated controller logged "time reversal" in the
Icarus bridge at each anodic phase start, which voids a run. A series resistor into the
filter's output wire slows the edge the bridge sees: 600 kOhm cleared the pulse bench but
not a supply collapse in the startup bench, and a short deck with the same bridges was clean
at 300 to 450 kOhm and from 2 MOhm up, but not at 0.6 to 1.6 MOhm. 300 kOhm is built; 2.5
MOhm would have added 29 ns of width error. This is a workaround of the simulator
interaction found by trial, not a proven cure, so a whole-channel run that logs the error
again points here first.

Power-on reset model error at slow and cold
-------------------------------------------

The reset's long charging devices at W = 0.42 um, L = 20 um fall in a bin of the kit's ss
pfet model with a negative Pclm at 0 C, which plain ngspice stops on. They are 0.55 um wide
now; the release level moved by less than 10 mV (por bench).

Integrator output above VDD after calibration
---------------------------------------------

The last of the six known-sign trials leaves the integrator saturated, and it was powered
down in that state: its output rested at 5.35 to 5.74 V with VDD at 5 V (pulse bench, tt),
held by a drain junction. No row saw it. The controller now closes the integrator reset
with CAL_DONE and keeps the integrator and comparator bias on for four more cycles, so the
output settles to the reference before power-down. The reset then stays closed while the
channel is idle or armed. In the pulse bench at tt the output sits at 2.50 V during those
four cycles and rests at 3.27 V afterwards, the step coming from the Miller capacitor as the
output stage turns off. The calibration time is unchanged (258.5 us), because the park runs
after CAL_DONE. The logic bench fails the earlier controller ("integrator powered down with
its reset open", and the case "integrator park"). The pulse figures moved by at most 0.02 %
in mismatch and 0.8 pC in edge charge, with CALN resting at 3.27 V instead of drifting from
1.3 to 2.2 V.

Buffered VCN moving the opening kick onto the gate line
-------------------------------------------------------

The review's D8 case was a code increase at a pulse opening: the cascode gates of the legs
that switch on charged from CVCN, VCN fell from 1.52 to 1.07 V at slow and took 15 us to
come back, and the phase current ran +33 % then -16 % high and low. A source follower now
drives the leg cascode gates from a replica of the VCN diode (VCN_BUF), and the vcn_kick
bench shows VCN moving by under 1.1 mV and the gate lines settling in 0.2 to 0.3 us at the
three corners. The phase current did not improve, though. With the gate lines charged at once,
the units of the legs that switched on left triode together and handed about a third of
their channel charge back to VGN, which rose by 0.13 V. The cathodic current then ran +43 %
and -15 %, and the charge of the first 38 us of a code-15 phase on the 240 uA range was
1.0 % low where it had been 0.9 % high (tt). The old dip had spread the same charge over
15 us.

The same kick came at every opening with the code held, because between pulses both
branches sit with their units in triode (F is off, and the precharge buffer cannot carry S's
current). It came again, downwards, when S stopped conducting at the end of the cathodic
phase, and the anodic phase started 3 % to 8 % high on the way back.

Two more changes were needed:

1. A thin-oxide dummy on VGN for each leg, driven by a NAND of the leg select and F_ON, so
   its channel forms exactly while the leg's units conduct and takes the released charge
   back. A dummy of 0.6 unit of gate area per unit of the leg and branch (W = 4 um,
   L = 12 um) left the smallest excursion. L = 10.5 and 13.33 um left up to 3.1 % and 1.8 %.
   With an inverter on the select alone, a pulse at a held code still ran +36 % and -14 %.
2. A series switch from VDD into S_OUT that is closed only while the pulse is open and
   neither S_CATH nor S_CAL is, so S keeps conducting through the gap and the anodic phase.
   At 4 um width it moved the charge at the phase edges by 0.7 pC at most (kick deck with
   edge windows added, tt).

With both, the vcn_kick bench gives phase-charge errors of 0.07 / 0.04 / 0.10 % (tt / slow /
fast) against 1.18 to 1.19 % before, and excursions under 1 % apart from a 1.1 to 1.8 % dip in
the first microseconds of a held-code cathodic phase. In the pulse bench at tt the edge
charges fell from 2.9 / 7.9 pC to -0.19 / 0.38 pC, the code-15 mismatch from 0.082 to
0.023 %, and the calibration current rose from 25.1 to 29.7 uA (the follower and its replica).

Core devices off their places in the first layouts
--------------------------------------------------

Magic's device generator puts the lower-left corner of a new cell's bounding box at the
cursor, and that box includes the implants, 0.33 um beyond the well of a thick-oxide
device. The first DAC cascode row came out shifted and overlapping. Each device is now
generated once and every copy is placed by its origin (`getcell ... child 0 0 parent x y`),
so the script's coordinates are the gate centres.

Latch-up distance in the drawn cores
------------------------------------

The first DAC core had taps only in its outer ring, and Magic's full rules flagged 216
diffusions more than 15 um from a tap (LU.2). A substrate tap now runs under each row's
VSS line, within 3 um of every unit. The mirror core met the same rule for its n-well
(LU.3) and got n-tap lines through every fourth column gap.

Whole-channel runs slowed by the extracted cores
------------------------------------------------

Magic extracts every unit and finger as a device of its own. With the DAC core extracted
as it is (290 devices, 48 of them shorted dummies, 635 wire capacitors), the pulse bench
at tt took 767 s against about 420 s with the grouped schematic; both cores would have
put the 16-sample run past the CI budget. The channel runs now take Magic's netlist with
the parallel units of a group merged into one device with m (the kit scales mismatch with
sqrt(W L mult), so a group keeps its area-scaled draw) and the shorted dummies dropped,
every wire capacitance kept (scripts/merge_parallel.py). The cores' own configurations
still judge Magic's netlist as extracted.

S left selected between pulses
------------------------------

The controller held the last code on the legs while the channel was armed, so S kept its
cascodes on between pulses with nothing to sink from but the precharge buffer, which
cannot carry a code current. S_OUT rested at 1.7 mV instead of near VREF (DC operating
point, tt, code 15, F off), against the plan's rule that S stays deselected between pulses
and only its node is precharged. Each cathodic phase then closed onto a node near VSS,
which takes a charge set by the node's capacitance and the electrode voltage, not by the
code: -5.0 pC at the opening of a held-code phase at code 15 of the 240 uA range (the
first microsecond of the vcn_kick bench at tt), and the same charge at small codes, where
it is a large part of the phase. The controller now selects the legs only while a pulse is
open or a calibration runs, and the logic bench fails any leg left selected with F off
(155 failures on the earlier controller). Every opening now charges the cascode-gate lines
from VSS: the opening takes +7.0 pC from the same phase (the lines settle in 0.25 us), a
charge that scales with the code current. Against the clean-clone run of 260c9b7, the
pulse bench at tt moved at codes 8 and 4 from 0.032 / 0.006 % to 0.004 / 0.015 % (the
code-15 pulse, the first after calibration, opened onto deselected legs before as well and
is unchanged, edge charges 1.40 / -0.77 pC), and the idle leakage bench at tt went from
0.386 to 0.004 nA (signoff sim, schematic leaves with both cores extracted).

Startup bench too short for a repeated search
---------------------------------------------

In the power-up case with EN before VDD, VDD comes up between the first and the second
decision of the search. At the slow corner the gate line was still settling when the second
decision was taken, so it was wrong as well as the first; the verification and its
stepped repeat both failed and the controller repeated the search without the settle, as
designed. That path ends about 440 us after EN, and the bench stopped 320 us after EN, so
the clean-clone run of 260c9b7 found no CAL_DONE in that case at slow and the four startup
rows had no value there (tt and fast needed no repeat: CAL_DONE 258.5 us after EN). The
first two power-up windows are now 300 us and the last runs 455 us.

Trim steps under mismatch
-------------------------

With units of W = 4.4 um, L = 4 um the own row mirror_trim_step_mc (every step within 0.15 to
0.3 % in 16 mismatch samples at tt) fails on the extracted core: 0.112 to 0.358 %, with
samples 10 and 12 out, both on the step from 31 to 32. Scratch decks of the same extracted
netlist at seeds 1 to 64 put 17 of 64 samples out, and gave the spread of each step by the bit
that turns on (sigma in % of the input):

- 31 to 32, T5 against 15 units and the fractional legs: 0.059 %
- 15 to 16 and 47 to 48, against 7 units: 0.040 %
- steps that turn T3 on, against 3 units: 0.032 %
- steps that turn T2 on, against 1 unit: 0.016 %
- steps that turn T1 or T0 on: 0.005 and 0.002 %

The kit draws pfet_01v8 mismatch on the threshold alone, 5.86 mV um over sqrt(W L), which is
1.40 mV for the unit. A deck of 200 separate units at 1.2 uA (the unit current at the
120 uA feed) gave a current sigma of 1.48 %, so gm/Id is about 10.6 /V, and 15 units give
sqrt(15) x 1.48 % x 1 % = 0.057 % on the major carry, as measured. The carries sit at 0.233 %
nominal, 0.067 % below the upper limit. For all 16 samples to hold with 96 % odds, the major
carry needs a sigma of about 0.024 %, so a unit's sigma must fall by 2.5 times, to about 0.6 %,
or fewer units must take part in a carry.

In strong inversion gm/Id scales with sqrt(W / (L I)), so with a threshold-only draw the
current sigma scales with 1 / (L sqrt(I)) and hardly with W. Standalone decks at 1.2 uA gave
1.48 % (W/L 4.4/4), 0.78 % (4.4/8 and 2.2/8), 0.74 % (8.8/8), 0.53 % (4.4/12) and 0.40 %
(4.4/16). Three changes were tried, each on the schematic first (scratch netlists, 16 and 64
samples at tt, fractional legs trimmed in W for their weights at 32 and 120 uA):

1. Every unit four times larger at the same W/L (8.8/8 um), T1 one L = 16 um device, T0 and
   the 1/8 legs stacks of two and four such devices. Steps 0.209 to 0.316 % in 16 samples, two
   samples out on the step from 31 to 32, five of 64 out, carry sigma 0.027 %. The units also
   cross into the kit's W > 7 um bin, and the stacked fractional legs drifted by 5 % between 32
   and 120 uA. Not built.
2. Every unit three times longer (4.4/12 um), so gm/Id falls to about 6.6 /V. The unit keeps
   98 % of its current down to 0.39 V of VSD at 2.4 uA, inside the 0.45 V that the cascode bias
   leaves it at full scale. The fractional legs were series stacks of unit-width devices: T1
   two and T0 four of L = 12 um, the FINE and half-step legs five of L = 20 um (eight of
   L = 12 um drifted by 4.4 % between 32 and 120 uA, narrower stacks by 6 to 13 %). On the
   schematic the steps spread from 0.214 to 0.284 % in 16 samples and from 0.207 to 0.296 % in
   64, carry sigma 0.020 %. It was drawn (49,197 um2 against 21,513 um2) and `signoff run
   signoff/mirror_core.toml` passed DRC, LVS and the planted typo, with 0.210 to 0.284 % in
   the 16 samples of the extracted core. The channel benches at tt (signoff sim, extracted
   cores) held trim, legs (1.65 % against 1.94 %), headroom, untrimmed and pulse, but the
   stress bench read 2.00 V against the 1.95 V of thin_oxide_stress (1.30 V before). At the
   opening of the 240 uA phase, FEED carries three times the gate capacitance and slews for
   about 0.1 us, while the diode and base drains fall together to 3.0 V and VCP dips by
   0.3 V. The same scratch
   stress deck with the schematic core gave 1.33, 1.52, 2.37 and 3.36 V for L = 4, 8, 10 and
   12 um, and 5 pF or 20 pF from VCP to VDDS in the core only brought the extracted case to
   1.93 and 1.90 V. Not kept.
3. Units of 4.4/8 um (1.52 V in that stress deck) with the top two bits split into three
   4-unit legs switched as a thermometer by their cascodes alone: one leg through two parallel
   cascodes on CG_T4 and CG_T5, one on CG_T5, one through CG_T4 and CG_T5 in series. The TRIM
   code and the core's ports stay as they are, and a carry then sets at most 7 units against
   each other. On the schematic the steps spread from 0.198 to 0.297 % in 16 samples, one of 64
   samples was out (0.319 %), and the carry sigma was 0.022 %. The T0 step also moved by
   0.01 % with the state of T1, which was not explained. With 0.003 % left in 16 samples whose
   draws change with every netlist, and the legs to be drawn anew, it was not built.

The core is unchanged. The best figure is the second attempt's 0.210 to 0.284 % on the
extracted core, which the opening transient rules out until FEED slews faster or the unit
drains are held at the opening.

The drain park devices added later (below) shifted the kit's per-device draws, because Magic
lists them among the old devices, and the same 16 samples now read 0.132 to 0.401 % with four
samples out. With the park devices moved to the end of the same sample decks, every sample
matched the earlier figures within 2e-6 %, so the devices themselves change no step.

Thin-oxide mirror overstressed while the bias is down
-----------------------------------------------------

The keep-alive stack on FEED was enabled by M_ON_B alone. It was meant for the armed state,
where the bias holds VCP and the diode cascode conducts, but it also ran whenever the
controller held BIAS_ON low: before the first EN, in IDLE, in LOCKED and with RANGE 3. VCP
then floats toward VDDS, the diode cascode passes nothing, and the stack pulled FEED to VSS,
so all 207 thin-oxide mirror units had the whole supply from gate to source. The stress bench
missed it because it raises the bias at time zero.

The idle_stress bench (whole channel, controller co-simulated, both cores extracted) holds
every state that keeps the bias down: power-up with EN low in both supply orders, EN high
with RANGE 3, IDLE after EN falls in a calibration, and LOCKED after a search refused with
VDD down, with VDD returning while locked. Before the repair its thin-oxide peak was 4.99 /
4.50 / 5.46 V (tt / slow / fast, single-bench runs of cace7e6 with the bench added).

Parking FEED alone was not enough. With the keep-alive gated by BIAS_ON and FEED parked at
VDDS, but the core's drain park devices held off, the bench read 1.87 / 1.66 / 2.08 V, the
drain of the off T0 unit lagging VDDS at the end of the 10 us supply ramp with EN low. The
long-leg drains carry more wiring capacitance to VSS than to VDDS, and an off unit and an off
cascode leak too little to lift them. The repair holds every node:

- the keep-alive's lowest device is gated by BIAS_ON, so it runs only while the bias is up;
- MPARK in source_mirror parks FEED at VDDS while BIAS_ON is low;
- ten minimum-size thick-oxide PMOS in mirror_core park the ten outer unit drains at VDDS
  while BIAS_ON is low; the two middle nodes of the stacked legs sit between devices whose
  other ends are both parked.

The idle_stress peak is now 0.96 / 0.93 / 1.02 V (clean-clone run of d08ed45), taken as EN
falls in a calibration, where the unit drains still have their working drops (the FINE
drain at tt and slow, T5 at fast). The pulse-opening stress, idle
leakage, trim, legs, headroom, DNL and untrimmed figures are unchanged at the three corners
(single-bench runs of the repaired tree), and the planted fault mirror_vcp_parked still
reads 5.0 V at tt.

CI past its time limit
----------------------

The landing run with the idle_stress bench did not finish within the CI limit of 7,200 s,
though a clean-clone run of the same tree on an otherwise idle 8-core machine took 3,289 s.
The whole-channel spec runs set the time: the pulse bench's 19 runs (three corners and 16
samples, 10 to 13 minutes each on eight busy cores) go first, because signoff starts runs in
the order of the rows, and the startup bench, whose row comes later, began 28 minutes in
and ran 19 minutes a corner, ending the spec check at 48 minutes. A machine twice as slow
takes the run past the limit.

The pulse and startup benches now use ngspice's KLU solver. The pulse bench's runs take 8 to 10
minutes each on eight busy cores, against 10 to 13 with the default solver. Its figures
move only by the time steps that the two solvers take (clean-clone runs of 5a0f2bb and
2733e1b): the charge mismatch by at most 0.016 % of phase charge (code 8 at tt, 0.001
against 0.017 %, limit 1 %), the edge charges by up to 2.2 pC (slow), and the width-error
difference of the two phase paths by 6.3 ns (fast, 5.5 against 11.8 ns, limit 50 ns). The
startup bench took 13.5 to 14.6 minutes a corner in the clean-clone run of d08ed45, against
21 to 24 with the default solver in that of 2733e1b; its stray charges moved by less than
0.0001 pC, and every other figure of the two runs is the same. KLU for every channel run
was tried and dropped: idle_stress went from about 3.5 to more than 13 minutes a corner and
leakage at fast from 6.5 to more than 18, and the first 100 us of idle_stress at tt took 6 %
more time points and 65 % more Newton iterations with KLU.

The clean-clone run of d08ed45 took 2,620 s, its spec check 2,251 s, against 3,289 and
2,906 s before; the startup runs still end the spec check, starting 22 minutes in.
