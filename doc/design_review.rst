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
       4.67 wide and 9.35 high gain. n_s is fitted from a sweep of the N3/N4
       device at each corner and temperature (design notes, section 2).
     - transfer at every corner (gain_typical, window_low, window_high),
       ``make gmid``, and the model bench, which reads n_s from N3's and
       N4's own sweeps at every corner (design notes, section 12)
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
     - N1/N2 units are 1440 um2 each, twice the plan's 700 um2 (design
       notes, section 7). The row is judged as mean plus and minus 3 sigma,
       and 100 samples are run outside CI.
     - spread, mean and 3 sigma in the README, and ``make spread-100``
   * - DR4
     - The slope-ratio terms did not close. Moderate inversion of N1/N2, the
       triode term, n_s and M1's term reached 6.4 %, and M1 units switched
       like N4 moved the wrong way.
     - serious
     - N1 stays below an inversion coefficient of 0.01. M1 is a unit array
       with 3 units in the wide range and 8 in the high-gain range, so its
       current density changes less than the branch current.
     - transfer's ratio_error_pct at every corner and ``make ratio-budget``,
       which prints each term from the transfer deck with one change each.
       The model bench prints its own ratio_error_pct at every corner, held
       by the row model_slope_ratio (design notes, section 12)
   * - DR5
     - With 2 pF on VTD and 0.5 to 1.3 uA the 0.2 C settling takes 19 to
       22 us.
     - serious
     - The disabled N4 units are switched off at the gate, N3, N4 and the
       always-on M1 units hold about 400 um2 of gate on VTD at a core
       current near 1 uA, and the settling is simulated on the closed loop.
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
       of a DC sweep down from the hot end to the same corner, temperature
       and range, in both ranges. A run that ends outside the 1 C band reports the whole
       window, which fails the row.
     - power_up_fast and power_up_slow, and the planted fault
       startup_pullup_off, which the power_up_fast row catches
   * - R2
     - trim_wide is judged in the configuration of kind models, which
       simulates the schematic core, so a wrongly drawn N3 or N4 would pass.
     - serious
     - The core is drawn, and signoff/montane_therm.toml simulates its
       extraction in every row. signoff/ptat_core.toml, of kind analog,
       holds trim_wide_extracted with the other blocks on their schematics.
     - ``signoff run signoff/ptat_core.toml`` and every row of
       ``signoff run signoff/montane_therm.toml``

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
     - The core current rose to about 1 uA at 27 C with a kept, and the
       mirror's main devices are 361 um2 at W/L 1 in two 9.5 um segments.
       range_step settles in 14.2 to 16.6 us with the core extracted, in
       ``signoff run signoff/montane_therm.toml``.
     - range_step at 0 and 70 C at every corner
   * - P2
     - The core alone gave sigma 2.24 C on 100 seeds, so mean and 3 sigma
       reached 6.84 C before the mirror and buffer terms. N1/N2 gave 1.49 C
       at 480 um2 a unit, N3 and N4 gave 1.49 C, of which 0.54 C came from
       the kit's 3 nm width shift on 0.30 um N4 segments.
     - serious
     - N1/N2 units hold 1440 um2, N3 and N4 use 0.5 um fingers and each
       enabled M1 set holds 81 um2. The breakdown now puts the mirror first
       (design notes, section 7).
     - ``make spread-100`` and ``make spread-breakdown``
   * - P3
     - M1 enabled in proportion to the branch current did not centre the
       slope ratio. Two wide and four high-gain units of 10.8 um2 gave
       +6.5 % at tt, because M1's negative dm/dT is the same in both ranges.
     - serious
     - M1 is eight units of 6 um x 4.5 um, three of them on in the wide
       range. Its length came from a scan against N3's length (design
       notes, section 4), and the ratio is -1.2 to -2.0 % at the locked
       corners.
     - transfer's ratio_error_pct at every corner and ``make ratio-budget``
   * - P4
     - With 0.30 um fingers the run with every finger 20 nm narrower
       simulates 0.28 um, outside the model's range, so it cannot show that
       no row hinges on width.
     - minor
     - N3 and N4 use 0.5 um fingers, M1 1 um, and every other device
       0.35 um or more, so the narrow run stays inside the model's range.
     - ``make width-skew``
   * - P5
     - An operating point at ss and 25 C returned the zero state of the core
       (VTS = 0 V) after gmin and source stepping failed. A bench that reads
       it would read a dead core.
     - minor
     - DC sweeps run from the hot end down, where Newton finds the running
       core, and every operating point a bench reads is the last point of
       such a sweep. Transients start from 0 V with a 10 us supply ramp and
       100 us before their first event. Where Newton still fails, the
       operating point comes from a 500 us power-up transient. Every bench
       that reads an operating point prints the core current. The
       power-up, kick-back and open-RANGE benches refuse one under 0.25 uA,
       half the least branch current, and so does the row core_running.
     - the row core_running (transfer's least core current over both
       sweeps, at every corner) and the tests of ``montane.measure``

4. Review of the whole circuit
==============================

The first whole circuit met every locked row at tt, ss_cold and ff_hot on its
schematic. Its review read netlists, operating points and waveforms, and
reran the benches at more supplies, temperatures and seeds. The table gives
each failing case on that design, the fix in this design and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - M1 used 0.15 um fingers, N3 and N4 0.20 um, outside the model's
       W of 0.30 to 10 um, and N3, N4 and the mirror were longer than
       10 um. M1 at 0.30 um and the same W/L moved the wide slope from
       1.734 to 1.317 mV/K and the slope ratio from -2.7 to +16.0 % at tt.
     - serious
     - Every device lies inside the range, with stacks for longer gates.
       N3 and N4 share 0.5 um fingers, M1 uses 1 um fingers, and the slope
       comes from a, the N4 unit counts (G = 6/3) and M1's current density.
       A 20 nm finger error moves the slope by 0.3 %.
     - ``make width-skew`` (design notes, section 6) and the finger check
       ``python3 -m montane.device_range`` in the test command
   * - C2
     - On 100 samples at tt the untrimmed error had a mean of -0.12 C and
       a sigma of 2.86 C, a band of -8.70 to +8.47 C against 8 C. The
       error tracked the core current.
     - serious
     - N1/N2 units went from 480 to 1440 um2, N3 and N4 to 0.5 um fingers
       and each enabled M1 set to 81 um2, and the core current rose to
       about 1 uA. On 100 samples with the core extracted the band is
       -4.97 to +4.94 C (design notes, section 7).
     - ``make spread-100`` and ``make spread-breakdown`` (design notes,
       section 7), and the spread row on 30 seeds
   * - C3
     - The phase margin was 59.7 deg at ff, 3.6 V and -40 C, because the
       triode nulling device with its gate on VDD fell to 41.5 kohm.
     - serious
     - The nulling resistor is an rhigh poly resistor of 1 um x 70 um,
       which does not follow the supply. M6 keeps its W/L on an 8 um x 1 um
       gate, so that the pole of that resistor and M6's gate stays clear of
       the unity-gain frequency where the resistor is highest (design notes,
       11.15). The least margin over the box is 70.0 deg.
     - ``make stability-box`` over every process corner with typical, wcs
       and bcs passives at 3.0 and 3.6 V and -40 and 125 C (design notes,
       section 8), ``make crossings`` (design notes, section 9) and the
       row buffer_phase_margin at the project's corner ff_wcs_cold
   * - C4
     - With RANGE at 1.5 V the output was 0.188 V and IDD 97.6 uA.
     - serious
     - RANGE has a pull-down of sixteen long NMOS segments with their gates
       on VDD, so an open pin selects the wide range, and a Schmitt trigger
       of 10 um gates drives the switches.
     - the bench range_open and the project's rows range_open_current,
       range_open_error and range_mid_defined at every corner
   * - C5
     - The VTD cascode left saturation at ss, 3.0 V and 70 C in the
       high-gain range (VDS 0.185 V against VDSAT 0.201 V).
     - serious
     - G = 2 lowers VTD in the high-gain range, and the cascode bias device
       of two 0.5 um x 10 um segments lowers VBC. The VTD cascode keeps
       0.110 V at that corner.
     - the bench headroom and the project's row saturation_margin, held at
       50 mV over both ranges at every corner
   * - C6
     - No bench opened the ADC's sampling switch.
     - serious
     - A bench opens the switch, resets the 2 pF capacitor to 0 V and to
       VDD and closes it again with 1 ns edges.
     - the bench kickback and the project's row kickback_settling at -40
       and 70 C at every corner
   * - C7
     - N2's VDS differed from N1's by up to 0.63 V in the high-gain range,
       about +2.9 % on the ratio through drain-induced barrier lowering.
     - minor
     - N1/N2 gates are 2 um long, which cuts the drain-induced barrier
       lowering, and the ratio budget shows the term at +0.58 %. N5's
       comment gives the drain difference.
     - ``make ratio-budget`` (design notes, section 3)
   * - C8
     - The spread bench held a nominal line typed in from another run.
     - minor
     - The bench sets the kit's mismatch parameters to zero after the
       sample, resets and takes the nominal output and slope from the same
       netlist in the same run.
     - the spread row, whose samples print vout_nominal_v
   * - C9
     - power_up_slow read 0 us whatever the start-up did.
     - minor
     - The power-up benches also print the supply at which the output
       enters its 1 C band in both ranges.
     - power_up_slow, quoted in the datasheet's results (section 2)

The review also found comments with wrong numbers. The start-up, pull-up,
buffer tail and output-stage comments now give the ranges simulated over the
corners.

5. Review of the drawn core and the readout's plan
==================================================

The design with its core drawn and its model was reviewed after both
configurations met every row with the core extracted. Netlists, the layout,
the fault patches and the range-step waveform were read, a clean clone ran
``.ci/run``, and more corners, seeds and uses were simulated on the
extracted core. The following table gives each failing case, the fix in
this design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - ``.ci/run`` on a clean clone took 66 min, and 97 min with 424 min
       of CPU on a shared machine, against the specification's aim of
       30 min. Magic's netlist of the core holds 975 devices, fingers and
       dummies, against 64 in its schematic, and every row simulates it.
       One spread sample took 2.3 min on it against 5 s on the schematic.
     - serious
     - Every row simulates the project's extraction, Magic's netlist with
       parallel fingers merged, shorted dummies dropped and every capacitor
       kept (107 devices). Fingers under 1 um stay apart. Sweeps that a
       bench repeated are dropped, and each fault runs its shortest bench
       that catches it.
     - signoff's pex check on the merged netlist, the tests of
       ``montane.merge``, the tables of CPU time and of every row on both
       netlists (design notes, section 13), and the time of ``.ci/run`` in
       the README
   * - D2
     - power_up_fast.sp and power_up_slow.sp were 66-line near copies, and
       signoff reported power_up_slow's 0.02 us at tt as not measured.
     - minor
     - Both decks set the ramp and time step and include one description
       of the bench. The settling time of tens of ns is right, since the
       output stands just over 1 C from its final value at the ramp's end,
       and the bench's as_printed entry says so.
     - power_up_fast and power_up_slow at every corner
   * - D3
     - The recorded spread breakdown predated the buffer's final M6.
     - minor
     - Rerun on the final netlists with 100 seeds.
     - ``make spread-breakdown`` (design notes, section 7)
   * - D4
     - ``make sim`` on a fresh clone stopped with no drawn core, and the
       layout's and plot's Python packages came only from ``.ci/run``.
     - serious
     - ``make sim`` and ``make test`` install the pinned packages through
       ``make deps``, which ``.ci/run`` calls too, and draw and extract
       the core through ``make extracted``.
     - ``make sim`` alone on a fresh clone with an empty HOME, which drew,
       extracted and simulated the core in 11 s on this machine, whose
       Python packages were already installed

The review also ran cases on the extracted core that showed no fault. The
sf and fs corner crossings gave trim_wide of at most 1.469 C, a phase
margin of at least 80.1 deg, range settling of at most 16.0 us and power-up
of at most 13.1 us. Twenty mismatch samples of the transfer gave trim_wide
of 1.39 to 1.44 C and a slope ratio of -1.95 to -1.51 %. The spread on 300
samples of the schematics had a sigma of 1.79 C. After supply dips of 1 us
to 2.0 V and to 0.5 V the output came back within 1 C in 7.0 us and
9.95 us, the second through a restart by the start-up. RANGE toggled during
the 10 us ramp gave the right range at most 14.8 us after the ramp. A
cubic fitted at tt left 0.08 to 0.18 C of the wide range's trimmed error at
the four corners, which the readout's curvature correction takes up.

The readout's plan was reviewed with the plan of the whole design. The
following table gives the findings on the readout's logic, the fix in the
RTL and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Words came while the sensor was off or settling. Code 0 reads
       -162 C in the wide range, and a blanking of 25 us counted to
       adc_valid accepted a code sampled before a range change, since a
       column conversion takes some 40 us.
     - serious
     - A pd bit drives the pd output. BLANK counts host clocks from reset,
       a range change and the fall of pd, 60 us by default, which covers
       the range settling and the ADC's latency. Any CTRL write clears the
       average. The bench's ADC samples 600 clocks before adc_valid, and
       reads code 0 while pd is high and code 4095 while settling.
     - the logic bench's reset, blank, blanked and powered_down checks
       (logic_bench)
   * - R2
     - The polynomial folds back outside -40 to 125 C. Codes 2509 to 3669
       read with the wide trim exceeded the word's 256 C, and code 4095
       read a believable 192.7 C.
     - serious
     - T_lin is clamped to -50 to 135 C. Outside the clamp the word
       saturates, out_of_range is set and no temp_valid rises.
     - the logic bench's codes checks, every code of the 12 bits in both
       ranges (logic_bench)
   * - R3
     - A check of c2 > c1 passed 29 of 32 single-bit flips of a wide trim,
       and a re-trim written LO then HI passed with a mixed pair.
     - serious
     - A CRC written last commits the set, with windows on c1 and on
       c2 - c1. The active set is replaced only after both gains are
       computed, and no conversion counts while the commit is busy.
     - the logic bench's flip, window and staging checks (logic_bench)
   * - R5
     - The kit's stock OpenROAD flow times the typical library only, so
       slack at the slow and fast corners is never seen.
     - serious
     - flow/config.mk sets CORNERS = slow fast with both libraries, so the
       flow repairs at both. flow/report.tcl loads both as corners on the
       routed database, sets the 5 % derate before any slack is read, and
       prints the worst setup and hold slack of each.
     - the bench ``flow`` in ``signoff run signoff/montane_therm.toml``
       (flow_setup_slack, flow_hold_slack, flow_violations), and
       ``make flow`` (design notes, section 16)

The same review found one case, R4, that the design of that time did not
reach. Section 6 takes it up with the power-down mode.

6. Review of control at logic levels and power-down
===================================================

The changed plan, with the DVDD pin, the level shifters, the DVDD-presence
detector, range_ctl behind the power-down and the start-up's, mirror's and
buffer's switches, went to a reviewer who had only the specification and
the plan. The reviewer worked power sequencing first and simulated sketches
of the new blocks at the corners. The following table gives each failing
case, the fix in this design and the run that covers it. R4 is the finding
of the readout's review (section 5) that this plan answers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R4
     - range_ctl's pull-down draws 1 uA from a high RANGE, the start-up's
       pull-up stays on and its injectors turn on into a stopped core,
       and a cross-coupled shifter without DVDD keeps its last state.
     - serious
     - PD forces the wide select ahead of range_ctl, cuts the start-up's
       pull-up, holds kill low, pulls g12 and VTD to VSS and turns off the
       mirror and the buffer. The shifters' latches are cleared by the
       DVDD-presence detector.
     - power_down_current at tt and power_down_current_corners at every
       corner, with RANGE high and low, the planted fault
       startup_pullup_on_in_pd, and dvdd_loss_settling at every corner
   * - P1
     - With DVDD removed while PD and RANGE are high, a detector that pulls
       by leakage alone released after 0.63 ms at ff and 125 C and not
       within 20 ms at tt or at -40 C. A pull of at least 4.5 nA would be
       needed for 50 us.
     - serious
     - None in the circuit. Two edge mirrors, which copied the current of a
       capacitor from DVDD into the detector's node, met the row at every
       corner but left other benches unable to run (design notes 11.29 and
       11.32). The datasheet asks that PD and RANGE fall before DVDD is
       removed, and the row stays open in signoff/pending.
     - dvdd_loss_settling at every corner, printed as unmet
   * - P2
     - A 1.2 V NMOS of longer gate leaks more, through its halo. At L of
       0.13, 1 and 5 um it gave 3.5, 49 and 36 pA at tt, and 2.2, 18.1
       and 7.0 nA at ff and 125 C.
     - minor
     - The shifters' input inverters use L = 0.13 um.
     - power_down_current_corners at every corner
   * - P3
     - With DVDD at 0 V at -40 C, the detector's node settled near VDD/2
       on a balance of leakages, and its first inverter drew 1.2 to
       1.9 uA.
     - minor
     - The keeper holds the node at VDD once set, and the edge mirror sets
       it on VDD's ramp when DVDD is absent.
     - dvdd_absent_error and dvdd_absent_running at every corner, and the
       bench's absent_idd_ua
   * - P4
     - A pin left open after it was driven high stays high. Its pull-down
       is off while the shifter reads high, and only leakage discharges
       the pad.
     - minor
     - None in the circuit. The datasheet states when an open pin reads
       low.
     - the datasheet, section 7.2
   * - P5
     - On the built circuit, a high pin without DVDD fights its cleared
       latch, and high PD stops the sensor. Open PD reads high with DVDD
       before VDD.
     - serious
     - None. Pins are to be driven.
     - datasheet, sections 7.2 and 7.5

The reviewer also ran cases that showed no fault. VDD ramped in 10 us and
in 1 ms with DVDD at 0 V, DVDD came up before VDD, PD toggled during the
supply ramp, PD fell after a long power-down at both temperature ends, and
a pin sat at DVDD/2. In each the sensor came up in the state that the plan
intends. The corner crossings later found the pin at DVDD/2 unresolved at
ff, 3.6 V and 125 C, which a further gain stage in range_ctl now resolves
(design notes 11.33, ``make crossings``). The following cases of the review set a size or a row in this
design.

* The shifter's latch NMOS needs at least 7.4 times the W/L of its PMOS at
  ss, -40 C, DVDD 1.08 V and VDD 3.6 V, and twice at ff, 125 C and
  3.0 V. The crossings hold both ends (``make crossings``).
* The open-pin hold stays at or below 3 uA with L/W of at least 137.
* Minimum-size switches on g12 and VTD would leak 75 to 100 pA at ff and
  125 C, against 7 pA for long ones, inside the start-up's budget of
  0.2 nA (transfer prints startup_leak_na at every corner).
* VOUT at 0 V in power-down reads as a code of 0, and the readout's 60 us
  blanking keeps it from every word. The bench ``cosim`` checks that no
  word comes while PD is high.

With RANGE at DVDD levels, the fix of section 4 for an open or mid-level
RANGE, a pull-down and a Schmitt trigger on the VDD-level pin, gave way to
the level shifter's open-pin hold and range_ctl's gain stages. The bench
range_open still covers both cases at every corner.
