.. ============================================================================
.. design_review.rst   review findings and the runs that cover them
.. ============================================================================

===========================
Montane-therm design review
===========================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below gives the failing case, its
severity, the fix and the test or run that covers it. Benches are named as in
signoff/montane_therm.toml, and a run at every corner is
``signoff run signoff/montane_therm.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Without the slope factor n_s of N3 and N4 the wide slope comes out at
       2.2 mV/K at a = 5.4, above the gain window, and the high-gain output
       passes 1.70 V.
     - serious
     - The transfer carries n_s. The N3/N4 ratio a was set from simulation,
       4.21 wide and 9.82 high gain. n_s is fitted from a sweep of the N3/N4
       device at each corner and temperature (design notes, section 2).
     - transfer at every corner (gain_typical, window_low, window_high) and
       ``make gmid``
   * - DR2
     - The mirror ratio into the VTD leg scales a, so 40 um2 mirror devices
       give an untrimmed 3 sigma of 10 to 12.6 C.
     - serious
     - The ref, g12 and VTD mirror devices are 361 um2 each in strong
       inversion.
     - spread, 30 fixed seeds at typical, mean and 3 sigma in the README
   * - DR3
     - The 3 sigma budget filled the 8 C row and left nothing for the mean or
       the uncertainty of a 30-sample estimate.
     - serious
     - N1/N2 units are 480 um2 each, smaller than the plan's 700 um2 to
       meet linearity (design notes, section 4). The row is judged as mean
       plus and minus 3 sigma and is met with 0.7 C of margin.
     - spread, mean and 3 sigma in the README
   * - DR4
     - The slope-ratio terms did not close. Moderate inversion of N1/N2, the
       triode term, n_s and M1's term reached 6.4 %, and M1 units switched
       like N4 moved the wrong way.
     - serious
     - N1 stays below an inversion coefficient of 0.01. M1 is a unit array
       with 2 units in the wide range and 14 in the high-gain range, so its
       current density falls where the branch current rises.
     - transfer's ratio_error_pct at every corner and ``make ratio-budget``,
       which prints each term from the transfer deck with one change each
   * - DR5
     - With 2 pF on VTD and 0.5 to 1.3 uA the 0.2 C settling takes 19 to
       22 us.
     - serious
     - The disabled N4 units are switched off at the gate, N3, N4 and the always-on M1
       units hold 261 um2 of gate on VTD, and the settling is simulated on the closed loop.
     - range_step at 0 and 70 C at every corner, with the fitted tail time
       constant
   * - DR6
     - The buffer leg of the mirror had no select input, so the buffer
       current would follow the core current by 2.5 times.
     - minor
     - The buffer leg is five 1/20 units, three of them cut off by series
       switches in the high-gain range.
     - idd in both ranges, stability in both ranges
   * - DR7
     - The high-gain targets were scaled by G instead of derived.
     - minor
     - The high-gain figures are taken from simulation.
     - transfer and idd
   * - DR8
     - Start-up leakage into g12 bends the transfer at 125 C.
     - minor
     - The injectors sit at a gate voltage of VSS against sources at g12 and
       VTD once the core runs.
     - transfer prints startup_leak_na over the wide sweep at every corner

2. Cases from the second review
===============================

Two further cases were found by reading the plan and the specification. The
table below gives their state in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A core that never starts leaves VOUT flat near 0 V. Measured against
       the transient's own end value, both power-up rows pass.
     - serious
     - The power-up benches measure settling against the running-core VOUT
       from an operating point at the same corner, temperature and range, in
       both ranges. A run that ends outside the 1 C band reports the whole
       window, which fails the row.
     - power_up_fast and power_up_slow, and the planted fault
       startup_pullup_off, which the power_up_fast row catches
   * - R2
     - trim_wide is judged in the configuration of kind models, which
       simulates the schematic core, so a wrongly drawn N3 or N4 would pass.
     - serious
     - Not built yet. The core's layout, a configuration of kind analog for
       ptat_core and a transfer bench on the extracted core come with the
       layout.
     - listed in signoff/pending (ptat_core_extracted)

3. Review of the changed plan
=============================

The plan for the second design (every device inside the model's range, G of
6/3, the M1 unit array, the rhigh nulling resistor, the RANGE pull-down and
Schmitt input, and the kick-back and headroom benches) was reviewed before
sizing by a reviewer who had only the specification and the plan. The
reviewer worked the cases below with ngspice decks of the kit's models on the
proposed core geometry, an ideal current mirror where noted, and a
representative buffer. The table gives each failing case and the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - After a step from the high-gain to the wide range at -40 C, VTS took
       20.8 us (tt) and 20.6 us (ss) to settle to 0.2 C with the cascoded
       mirror at 0.42 uA. The mirror's gate line, about 1300 um2 of PMOS
       gate on the diode, is the slowest pole. N3 alone puts 1.34 pF on VTD.
     - serious
     - FIX_P1
     - range_step at 0 and 70 C at every corner
   * - P2
     - The core alone gave sigma 2.24 C on 100 seeds, so mean and 3 sigma
       reached 6.84 C before the mirror and buffer terms. N1/N2 gave 1.49 C
       at 480 um2 a unit, N3 and N4 gave 1.49 C, of which 0.54 C came from
       the kit's 3 nm width shift on 0.30 um N4 segments.
     - serious
     - FIX_P2
     - ``make spread-100`` and ``make spread-breakdown``
   * - P3
     - M1 enabled in proportion to the branch current did not centre the
       slope ratio. Two wide and four high-gain units of 10.8 um2 gave
       +6.5 % at tt, because M1's negative dm/dT is the same in both ranges.
     - serious
     - FIX_P3
     - transfer's ratio_error_pct at every corner and ``make ratio-budget``
   * - P4
     - With 0.30 um fingers the run with every finger 20 nm narrower
       simulates 0.28 um, outside the model's range, so it cannot show that
       no row hinges on width.
     - minor
     - FIX_P4
     - ``make width-skew``
   * - P5
     - An operating point at ss and 25 C returned the zero state of the core
       (VTS = 0 V) after gmin and source stepping failed. A bench that reads
       it would read a dead core.
     - minor
     - FIX_P5
     - COVER_P5
