Design review
=============

The plan was reviewed against the specification before design work (R1 to R8), a second
set of cases was worked through later (S1 to S4), and S5 was found while the startup bench
was written. Each fault below was shown with a concrete failing case.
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
     - A configuration of kind analog for the drawn core runs the pulse and headroom
       benches with its extracted netlist under the same limits.
     - pending until the core is drawn (signoff/pending, core_layout)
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
