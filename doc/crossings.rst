Crossings
=========

Before the corners count as closed, each block's shortest bench is run once at the crossings
that the specification's ranges allow, outside CI. Slow and cold (ss, 4.5 V, 0 C) is the slow
corner of every CI run. `make crossings` adds three more, defined in crossings/crossings.toml:

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - VDD / VDD18
     - temperature
     - poly and MIM
   * - fast_hot_low (fast and hot at the low supply)
     - ff
     - 4.5 V / 1.71 V
     - 70 C
     - low
   * - slow_passive_fast (passives against transistors)
     - ss
     - 4.5 V / 1.71 V
     - 0 C
     - low
   * - fast_passive_slow (passives against transistors)
     - ff
     - 5.5 V / 1.89 V
     - 70 C
     - high

Results
-------

All figures below are from one `make crossings` run of commit 5149414 (every bench with
`--samples 0`): leaves from their schematics, and the DAC and mirror cores from their
extracted layouts in the benches that hold them (trim, legs, dnl, headroom, stress,
untrimmed).

.. list-table::
   :header-rows: 1

   * - bench (row)
     - fast_hot_low
     - slow_passive_fast
     - fast_passive_slow
   * - integrator, phase margin (>= 60 deg)
     - 68.2 deg
     - 65.7 deg
     - 71.8 deg
   * - reference, phase margin (>= 60 deg)
     - 68.5 deg
     - 69.1 deg
     - 72.3 deg
   * - comparator, decision for 50 mV (<= 2 us)
     - 0.115 us
     - 0.110 us
     - 0.130 us
   * - level_shifter, skew OUT / OUT_B (<= 50 ns)
     - 4.5 / 10.9 ns
     - 4.9 / 11.3 ns
     - 4.2 / 10.7 ns
   * - trim, residual at the found code (<= 0.15 %)
     - 0.005 %
     - 0.044 %
     - 0.003 %
   * - trim, smallest / largest step
     - 0.246 / 0.261 %
     - 0.219 / 0.261 %
     - 0.246 / 0.261 %
   * - trim, span TRIM 0 / TRIM 63
     - -7.87 / 7.88 %
     - -7.86 / 7.92 %
     - -7.87 / 7.88 %
   * - dnl, worse phase (<= 0.25 LSB)
     - 0.0002 LSB
     - 0.0003 LSB
     - 0.0002 LSB
   * - headroom, amplitude change (<= 1 %)
     - 0.025 %
     - 0.017 %
     - 0.049 %
   * - headroom, 240 uA into 5 kOhm, drop
     - 0.028 %
     - 0.023 %
     - 0.018 %
   * - stress, thin-oxide peak at pulse openings (<= 1.95 V)
     - 1.23 V
     - 1.33 V
     - 1.24 V
   * - untrimmed, ratio before trim at code 15
     - 0.134 %
     - 0.137 %
     - 0.137 %
   * - untrimmed, ratio shift with CALN 4.5 mV off VREF (<= 0.05 %)
     - 7e-6 %
     - 5e-6 %
     - 5e-6 %
   * - deglitch, glitches passed / edges missed (0 / 0)
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - deglitch, width error (<= 5 ns) and shortest pulse passed (30 to 150 ns)
     - 0.14 ns, 60 ns
     - 0.43 ns, 70 ns
     - 1.02 ns, 90 ns
   * - phase_timer, maximum phase width (150 to 500 us), false cuts (0)
     - 264 us, 0
     - 154 us, 0
     - 391 us, 0
   * - por, release on a 1 ms ramp (<= 1.65 V) and margin over the flop level (>= 0.1 V)
     - 1.09 V, 0.75 V
     - 1.44 V, 0.76 V
     - 1.13 V, 0.79 V
   * - legs, worst trim-leg weight error (<= 2 %)
     - 6.2 % (missed)
     - 4.3 % (missed)
     - 6.2 % (missed)

Every block works at every crossing. The trim-leg weights miss their own 2 % row at these
crossings as they do at the slow and fast corners: the fractional legs are longer devices
whose threshold tracks the unit's only partly, so their weights drift with current. The row
stays in signoff/pending (trim_leg_weights) with its attempts in doc/failures.rst; the
residual at the found code, which the drift would spoil, stays within 0.044 % everywhere.

The phase timer's shortest maximum width, 154 us with low poly resistance against slow
transistors, is the closest figure to its limit (150 us): the resistor sets the charging
current and the MOS threshold the trip point, so the two move apart here.

The whole-channel benches (pulse, startup, leakage) and vcn_kick were not run at the
crossings: the first three take 7 to 23 minutes of one core each.
