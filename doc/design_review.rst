Design review
=============

The plan was reviewed against the specification before design work (R1 to R8), a second
set of cases was worked through later (S1 to S4), and S5 was found while the startup bench
was written. The schematic channel was then reviewed as built (D1 to D21), and the plan's
changes for those findings were reviewed once more (E1 to E5); both tables follow the first. Each fault below was shown with a concrete failing case.
Every fault changed the design, and none eased a limit. The last column names the test or
run that covers it, or the pending row that stands for it while the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 15, 120 uA range. S and F leave triode at the phase edge and return about
       2 pC of channel charge to the DAC gate line. Through a plain 4 uA reference diode
       that becomes 56 to 112 pC of output error (0.5 to 0.9 %). Calibration runs both
       branches continuously, so it never sees the error.
     - breaks mismatch_code15
     - The gate line is driven by an amplifier loop with at least 40 dB of DC gain,
       which divides the returned charge. Branches stay off between pulses, because
       keeping them on costs twice the code current while armed.
     - pulse bench (edge_cath_pc, edge_anod_pc, mismatch rows); reference bench
       (reference_stability)
   * - R2
     - Interphase gap of 8 us or more. F and the mirror had turned off after 8 idle
       cycles, so the anodic phase starts with the mirror gates at VDDS, a deficit of
       about 24 pC (0.2 % at code 15, 0.75 % at code 4).
     - breaks mismatch rows
     - F and the mirror stay on from the opening of a pulse until its owed anodic phase
       ends, counted by phases and not by clock cycles.
     - pulse bench with a 20 us interphase gap
   * - R3
     - Codes 4 and 8. The mirror's gm/I changes with code, so the trim found at code 15
       leaves dVth x d(gm/I), and fixed edge charges grow as 15/code. Code 4 summed to
       1.15 to 1.27 % against 1 %.
     - breaks mismatch_code4_mc
     - Error budget per code with random terms in RSS. Mirror in pfet_01v8 in a VDDS
       well under 5 V cascodes with at least 1,600 um2 a side, edge charge at most 3 pC a
       phase, S/F ratio 3 sigma at most 0.35 % at code 4.
     - mismatch rows at codes 4 and 8 (16 samples); trim bench (untrimmed mismatch)
   * - R4
     - EN rises during a pulse train and CAL_DONE lands between PH_CATH and PH_ANOD. A
       lone 100 us anodic phase (12 nC) passes. EN falling inside a cathodic phase
       blocked the balancing anodic phase (6 nC).
     - unsafe for tissue
     - The pulse state follows the enable edges. Only PH_CATH opens a pulse, PH_ANOD
       passes only while a phase is owed, EN falling lets an owed phase finish, and a
       stopped CLK cannot block it.
     - startup bench (phase enables pulsed through calibration); logic bench cases
   * - R5
     - CODE applied directly. A change from 15 to 14 in the interphase gap leaves
       0.8 nC on the electrode.
     - unsafe for tissue
     - CODE is latched when a pulse opens and held until it closes.
     - logic bench case (code changed inside a pulse)
   * - R6
     - VDD18 up and EN high while VDD still ramps. The comparator is dead, all six
       decisions agree, TRIM ends at 000000 or 111111 and CAL_DONE rises with an 8 %
       imbalance. A stuck comparator does the same.
     - unsafe for tissue
     - An end-code result is rejected and the search repeats with CAL_DONE low. The
       datasheet requires EN to rise after both supplies are in range.
     - startup bench case with EN high before VDD; logic bench stuck-comparator cases
   * - R7
     - Idle leakage measured only with EN low. Armed between pulses, S is biased and
       holds its node low, so the off cathodic switch sees up to 4.6 V at 5.5 V and 70 C.
     - breaks idle_leakage coverage
     - The leakage bench measures with EN low and with the channel armed, and keeps the
       worse.
     - leakage bench (idle_leakage)
   * - R8
     - 240 uA into 5 kOhm at 4.5 V. A mirror sized for 120 uA needs about 1.03 V of the
       1.05 V available and falls into triode.
     - breaks the 240 uA range
     - Source path sized for 240 uA.
     - headroom bench (drop_240_pct)
   * - S1
     - Nothing resets the pulse state at power-up. The owed flag can come up set, so a
       PH_ANOD before any calibration connects the mirror to the electrode.
     - unsafe for tissue
     - A power-on reset cell clears the controller asynchronously while VDD18 ramps, and
       the level shifters hold every switch off while VDD18 is below about 1 V.
     - startup bench (one supply alone, phase enables pulsed); logic bench reset test
   * - S2
     - EN falls, or falls and rises again, in the interphase gap. Clearing TRIM at EN
       falling runs the owed anodic phase up to 8 % off, and recalibrating forces code 15
       (12 nC) or blocks the phase (3.2 nC at code 4, 120 uA range).
     - unsafe for tissue
     - TRIM, RANGE, CODE and bias are held until the owed anodic phase has ended,
       whatever EN does. Power-down and recalibration wait until then.
     - logic bench cases (EN falling in the gap, EN falling and rising in the gap)
   * - S3
     - The startup figure begins at settled supplies, so a switch that turns on while
       only VDD is up (10 uA for 10 ms is 100 nC) would not be seen.
     - hides an unsafe case
     - The startup bench also integrates from the first supply ramp and reports the
       static electrode current while each supply is up alone.
     - startup bench (ramp_charge_pc, one_supply_leak_na)
   * - S4
     - No row holds the extracted core to the mismatch and compliance limits, so a
       layout that adds 0.3 % of coupling would still pass on the schematic.
     - release with an unchecked core
     - signoff/channel.toml points at the extracted netlists of dac_core and mirror_core,
       so the pulse, headroom, dnl and trim benches (and every other bench that holds the
       cores) run on them under the same limits; each core also has its own configuration
       of kind analog with DRC, LVS and one row.
     - pulse, headroom and dnl benches at three corners and in the 16-sample run (clean-clone
       run of 42cc04b); signoff/dac_core.toml, signoff/mirror_core.toml
   * - S5
     - EN high and VDD rising in the middle of a search. Early decisions read a dead
       comparator and clear their bits, late ones are right, and the result is no end
       code, so it is accepted at about 6 % imbalance.
     - unsafe for tissue
     - Every result is verified by two more trials (TRIM and TRIM + 1 must bracket the
       balance) before CAL_DONE rises. Calibration takes 208 cycles with a 64-cycle
       settling time.
     - logic bench case (comparator alive in mid-search); startup bench
       (trim_spread_lsb)

Review of the schematic channel
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - PH_CATH falls and PH_ANOD rises in the same instant, or PH_ANOD leads by a flop
       delay. The anodic permission sampled the owed flag before the cathodic fall set it,
       so the phase was dropped and every later pulse left 12 nC.
     - unsafe for tissue
     - An anodic enable that rises while the pulse is open counts; the anodic switch
       closes once the cathodic phase has ended, whatever the order of the two edges.
     - logic bench racing-edge cases (zero gap in both orders, PH_ANOD 1 ns and 5 ns
       early, widths checked); pulse bench code-15 pulse at the 2 us minimum gap
   * - D2
     - A bounce on a phase enable opens or closes a pulse, because the pulse state is
       clocked by the raw enable edges.
     - unsafe for tissue
     - Both enables pass through identical glitch filters with hysteresis (leaf
       deglitch) before the controller.
     - deglitch bench (glitch_passed, width error of each edge); pulse bench
       (width_error_diff_ns)
   * - D3
     - A comparator whose output is noise passed calibration about one search in four; a
       stuck one retried for ever with both code-15 branches on.
     - unsafe for tissue
     - Six short trials of known sign in an irregular order after the search; one retry at
       most, then the channel idles with CAL_DONE low and the calibration current off
       until EN is toggled.
     - logic bench random, square-wave and stuck comparators (comparator_noise_accepts,
       comparator_square_accepts, comparator_stuck_accepts)
   * - D4
     - A rejected search restarted at the 64-cycle settle: one retry gave CAL_DONE at
       419 us.
     - breaks calibration_time
     - A failed verification steps TRIM by one and verifies again without the settle.
     - logic bench (logic_calibration_retry_time)
   * - D5
     - PH_CATH held high by a hung host: 240 uA DC until power-on reset.
     - unsafe for tissue
     - A phase timer on each phase switch (leaf phase_timer, no clock) cuts a phase longer
       than the stated maximum.
     - phase_timer bench; logic bench held PH_CATH and held PH_ANOD with CLK stopped
       (cut_phase_length)
   * - D6
     - Every pulse opening pulled FEED down while VCP was parked at VDDS: the thin-oxide
       mirror units saw 2.95 V (slow) to 4.05 V (fast).
     - thin-oxide overstress
     - VCP stays biased while the mirror is off (MOFF_VCP removed).
     - stress bench (thin_oxide_stress, 1.95 V at every corner); planted fault
       mirror_vcp_parked puts the old device back
   * - D7
     - Idle leakage read 15 to 20 us after each forced level with no pulse delivered, so
       the armed state with S biased was never simulated.
     - figure 150 to 240 times low
     - A code-15 pulse first, then each idle state held until the electrode node has
       settled.
     - leakage bench (idle_leakage)
   * - D8
     - Interphase gap of 2 us at 240 uA: the S switch-off kick on VGN disturbs F and the
       mirror; a code increase at a pulse opening dips VCN for 15 us.
     - breaks mismatch rows at short gaps
     - The datasheet states a 2 us minimum gap and the code-15 pulse of the pulse bench
       uses it. A source follower drives the leg cascode gates from VCN, a dummy on VGN
       for each leg takes back the channel charge of its units as they start to conduct,
       and S sinks from VDD from the end of its phase to the end of the pulse
       (doc/failures.rst).
     - pulse bench (mismatch_code15 at the 2 us gap, edge charges); vcn_kick bench
       (opening_charge, 240 uA range)
   * - D9
     - One reference unit per device in the bias chain: sigma(IREF) 2.0 %, 16-sample
       amplitude error up to 4.3 %.
     - yield loss on amplitude
     - Four times the reference area (each unit two devices in series): sigma(IREF)
       1.89 % to 1.00 % over 60 samples of the bias leaf alone.
     - own row function_mc (pulse, 16 samples)
   * - D10
     - Trim legs light at code 15 and the nominal balance on the 31/32 step: residual
       -0.138 %.
     - blocks the 0.2 % stretch
     - A fixed 1/8-unit leg in the base puts the balance mid-step; T1 and T0 are single
       L = 8 and 16 um devices and the half step two L = 16 um devices in series, W
       trimmed for the weight.
     - trim bench (trim_residual, trim_monotonic, trim_low); legs bench
       (trim_leg_weights, missed at slow and fast, pending)
   * - D11
     - DNL taken without mismatch reads 0.0005 LSB whatever the units do.
     - hides unit errors
     - Locked row dnl_mc: the DNL bench in the 16-sample run.
     - dnl bench (dnl_mc)
   * - D12
     - The mismatch before trim came from a run without mismatch (0.014 %).
     - misreported figure
     - A short bench reads the ratio before trim in every mismatch sample; an own row keeps
       it inside the trim span.
     - untrimmed bench (untrimmed_in_span, 16 samples)
   * - D13
     - The integrator margin was taken with the reset open and a 2 pF guess on CALN; with
       the reset closed it was 60.3 deg.
     - margin overstated
     - Both loop states are benched with the comparator leaf and the measured CALN load,
       worse kept.
     - integrator bench (integrator_stability)
   * - D14
     - The startup case with EN before VDD let VDD reach 95 % before the first decision, so
       the verification never acted on transistors.
     - case not exercised
     - VDD comes up between the first and second trial decisions.
     - startup bench
   * - D15
     - The pulse measurement tests put no charge in the gap or the tails.
     - measure untested
     - Known charge before the cathodic edge, in the gap and after the anodic edge.
     - tests/test_pulse_measure.py
   * - D16
     - trim_low printed and not held, no monotonicity row, phase paths bounded one shifter
       at a time.
     - rows incomplete
     - Own rows trim_low, trim_monotonic and the signed difference of the two paths' width
       errors.
     - trim bench; pulse bench (width_error_diff_ns)
   * - D17
     - CI took 53 minutes: hundreds of unit instances set the cost of every whole-channel
       run.
     - CI over its aim
     - Units of one group are one device with mult = units (one area-scaled mismatch
       draw): the DAC array went from 242 devices to 50, the mirror from 230 to 22.
     - CI wall time in the README
   * - D18
     - Every leaf schematic was written by a script as a grid of labelled devices.
     - unreadable schematics
     - Every leaf is drawn by hand with wires; the writers and their test are removed.
     - netgen runs recorded in the redraw commits
   * - D19
     - The power-on reset released at 1.12 V (fast) on a 1 ms ramp, below the 1.71 V
       minimum.
     - reset released early
     - The reset holds the controller until VDD18 is above the level at which the kit's
       flops work, at every corner.
     - por bench (release margin over the measured flop level)
   * - D20
     - The co-simulated controller draws no current, so the calibration-current figure
       leaves the logic out.
     - figure low by the logic's share
     - The flow's power report gives the controller's current as an estimate, 3.8 uA at
       1 MHz, beside the 29.7 uA of the co-simulated calibration.
     - flow bench (cd3b534)
   * - D21
     - Between phases the mirror output sits at VDDS with ANOD open; closing ANOD dumps
       its charge into the electrode (about 2 pC at range 0, several tenths of a percent at
       code 1).
     - blocks the 0.2 % stretch
     - The sink's switch node is precharged near VREF from an on-chip buffer (leaf
       dump_buffer) while idle. The mirror output is steered into the same node whenever
       neither ANOD nor M_CAL is closed, and a keep-alive current of a few uA holds the
       mirror conducting while it is off, so the cascodes never pull the unit drains down
       (two earlier forms broke the thin-oxide row, doc/failures.rst).
     - stress bench at three corners (1.30 / 1.33 / 1.24 V in the clean-clone run of
       42cc04b); pulse bench edge charges (code 15, cathodic / anodic 1.40 / -0.77 pC at tt
       in the same run, against 2.9 / 7.9 pC before the repair); model bench (code 1 of the
       60 uA range, model and transistors)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Steering while the phase switches are open also steers during calibration, when
       CALN is tied to VREF through about 200 Ohm and the search follows the integrator
       offset.
     - breaks every mismatch row
     - The precharge switch is open whenever F is on, so nothing precharges while a
       calibration switch is closed.
     - untrimmed bench (calibration_node_isolated: CALN moved 4.5 mV each way)
   * - E2
     - A steered S runs whenever the channel is armed, and a steer node tied to the VREF
       pin puts its current into the reference electrode.
     - unsafe (DC into tissue)
     - S stays deselected between pulses (the controller selects the legs only while a
       pulse is open or a calibration runs) and only its node is precharged, from an
       on-chip buffer that reads VREF at a gate.
     - logic bench (legs selected with F off); pulse bench edge charges; leakage bench;
       vcn_kick bench (every opening charges the cascode-gate lines from VSS)
   * - E3
     - A balance on a trim step makes the step code a coin flip, so stepping by one fails
       again and 17 % of calibrations end at 316 us or never.
     - breaks calibration_time
     - A code read both ways across the two verifications is taken as the balance.
     - logic bench (balance on a step with comparator noise)
   * - E4
     - With end-code trials and one retry a noise comparator still passes one enable in
       nine.
     - unsafe for tissue
     - Six known-sign trials in an irregular order: at most once in 64.
     - logic bench (comparator_noise_accepts)
   * - E5
     - A cut cathodic phase leaves the owed anodic phase unable to pass while PH_CATH stays
       high, so the channel never re-arms with F and the mirror on.
     - unsafe for tissue
     - The cut closes the pulse on chip (owed cleared, S, F and the mirror off) and the
       channel stays idle until EN is toggled.
     - logic bench held-phase cases with CLK stopped

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the bias down the keep-alive pulled FEED to VSS, 4.5 to 5.5 V across the
       thin-oxide mirror units.
     - device breakdown
     - Keep-alive only with the bias up. FEED and the unit drains parked at VDDS.
     - idle_stress bench (thin_oxide_idle)
