# montane-therm

Montane-therm is an on-die temperature sensor IP for a CMOS image sensor, built on IHP SG13G2 from the 3.3 V sg13_hv MOS devices alone. A resistorless three-current-mode PTAT core drives a two-stage Miller buffer into the ADC's 2 pF sampling capacitor, and the RANGE pin selects the wide range (-40 to 125 C) or the high-gain range (0 to 70 C). A digital readout in SystemVerilog (rtl/) turns the ADC's codes into a temperature word through a two-point trim and a fixed curvature correction, holds the trim behind a CRC, and drives the range and power-down controls.

The datasheet, doc/datasheet.rst, gives the electrical characteristics, typical curves, application, layout, model and readout. The design notes, doc/notes.rst, give the device fits, budgets, long records and design failures, and doc/design_review.rst lists the review findings with the runs that cover them.

## 1. Block diagram

```
               VDD
                |
   +------------+-----------------------------------------+
   |  mirror_bank   wide-swing cascoded PMOS mirror        |<-- pd
   |   ref    g12    vtd    bias_su     bias_buf (1:4/1:10)|
   +----+------+------+--------+-----------+--------------+
        |      |      |        |           |
   +----+------+------+---+  +-+-------+   |   +----------------+
   |  ptat_core (drawn)   |  | startup |<--+-- | buffer         |<-- pd
   |  N1/N2 1:8, N3, N5   |<-+ g12,vtd |  pd   | 2-stage Miller |---+--> VOUT
   |  N4 6 units, M1 8    |  +---------+  VTS  | PMOS input     |   |
   |                  vts +--------------------+ inp   inn <----+---+
   +----------+-----------+                    +----------------+
              | sel_wide, sel_high
        +-----+------+
        | range_ctl  |<---- pd forces wide
        +-----+------+
              ^ range                 pd (pd_h, pd_b)
   +----------+--+   +-------------+   +-------------+
   | level_shift |   | level_shift |   | dvdd_detect |---> clears both shifters
   +------+------+   +------+------+   +------+------+     while DVDD is absent
          ^ RANGE           ^ PD              ^ DVDD
          | range_hg        | pd                             column ADC (image sensor)
        +-+-----------------+----------------------+          12 bits, 0.30 to 1.70 V
        |  readout (rtl/, 1.2 V standard cells)    |<---- adc_code, adc_valid <--- VOUT
        |  average 1 to 64, two-point trim, cubic  |
        |  correction, CRC-committed trim store    |----> temp, temp_valid
        +------------------------------------------+<---> register port
```

The slope ratio of the two ranges is set by the enabled N4 units, six in the wide range and three in the high-gain range, so G = 2. The readout runs on DVDD at 1.2 V, and its range_hg and pd drive RANGE and PD at DVDD levels. A level shifter for each pin turns it into VDD-level signals. PD high stops the core, the mirror and the buffer and leaves VOUT at VSS. While DVDD is absent from power-up, both level shifters stay cleared and the sensor runs in the wide range, provided RANGE and PD are low. A pin held high while DVDD is absent is not supported. RANGE high then raises the supply current, and PD high leaves the sensor off.

## 2. Results

The figures below come from the run `signoff run signoff/montane_therm.toml`, in which the core is simulated from the project's extraction of its layout, with parallel fingers merged and every wiring capacitor kept (design notes, section 13), and the other blocks from their schematics. The first three columns are the corners of the specification (tt 3.3 V 27 C, ss_cold 3.0 V -40 C, ff_hot 3.6 V 125 C). The fourth, ff_wcs_cold (ff transistors with wcs resistors and capacitors, 3.3 V, -40 C), is a corner of the project's own, where the corner crossings once found the buffer's phase margin under its limit. Where a row is taken at several temperatures, the worst is shown.

| Row | Limit | tt | ss_cold | ff_hot | ff_wcs_cold | State |
|---|---|---|---|---|---|---|
| trim_wide, residual after trim (C) | at most 2.0 | 1.41 | 1.34 | 1.54 | 1.53 | met, core extracted |
| trim_high_gain, residual after trim (C) | at most 1.0, stretch | 0.33 | 0.32 | 0.33 | 0.33 | met, core extracted |
| slope_ratio, error against 6/3 (%) | -5 to 5 | -1.70 | -1.95 | -1.22 | -1.26 | met, core extracted |
| gain_typical, wide slope (mV/K) | 1.65 to 2.05 | 1.818 | | | | met, core extracted |
| window_low, lowest output (V) | at least 0.30 | 0.524 | 0.526 | 0.523 | 0.523 | met, core extracted |
| window_high, highest output (V) | at most 1.70 | 1.507 | 1.511 | 1.505 | 1.505 | met, core extracted |
| range_settling, 0 and 70 C (us) | at most 20 | 15.8 | 16.6 | 15.1 | 15.1 | met, core extracted |
| buffer_phase_margin (deg) | at least 60 | 96.7 | 93.9 | 72.6 | 88.8 | met, core extracted |
| power_up_fast, -40 and 125 C (us) | at most 50 | 11.5 | 14.7 | 10.1 | 10.8 | met, core extracted |
| power_up_slow, -40 and 125 C (us) | at most 50 | 0.02 | 0 | 0.08 | 0 | met, core extracted |
| supply_shift (C) | at most 1.0, stretch 0.3 | 0.13 | 0.10 | 0.16 | 0.16 | met, core extracted |
| supply_current (uA) | at most 20 | 12.0 | | | | met, core extracted |
| model_agreement (C) | at most 0.3 | 0.066 | 0.061 | 0.052 | 0.057 | met, model against the core extracted |
| logic_bench, failed checks (count) | at most 0 | 0 | | | | met, readout RTL in Icarus |
| logic_reset, unknown output bits (count) | at most 0 | 0 | | | | met, readout RTL in Icarus |
| flow_setup_slack, slow and fast libraries (ns) | at least 0 | 1.238 | | | | met, routed readout |
| flow_hold_slack, slow and fast libraries (ns) | at least 0 | 0.102 | | | | met, routed readout |
| flow_violations (count) | at most 0 | 0 | | | | met, routed readout |

The spread row is taken at tt on 30 fixed-seed mismatch samples in the same run. Mean and 3 sigma span -5.84 to +6.56 C against a limit of 8 C. On 100 samples with the core extracted (`make spread-100`, design notes section 7) the mean is -0.11 C, sigma 1.88 C, and mean and 3 sigma span -5.75 to +5.53 C.

The row trim_wide_extracted of `signoff run signoff/ptat_core.toml`, which simulates the extracted core with the other blocks on their schematics, is 1.41 C at tt, 1.34 C at ss_cold and 1.54 C at ff_hot against 2 C, and that configuration ends SIGNOFF PASS with DRC clean and LVS matched.

A power-up figure of 0 us means that the output was already inside its 1 C band when the supply ramp ended. The slow ramp also prints the supply at which the output enters that band. It is 2.12 to 2.46 V in the wide range and 2.13 to 2.47 V in the high-gain range at -40 C. At 125 C it is 1.92 V (ff_wcs_cold) to the full supply in the wide range and 2.60 to 2.67 V in the high-gain range. The start-up's power-down cut passes kill at most a threshold below VDD, so in a slow ramp the core starts later than the first design's 1.45 to 1.65 V at -40 C in the wide range.

The project's own rows, from the same run, are given in the following table.

| Row | Limit | tt | ss_cold | ff_hot | ff_wcs_cold |
|---|---|---|---|---|---|
| saturation_margin, least VDS - VDSAT (V) | at least 0.05 | 0.070 | 0.073 | 0.067 | 0.067 |
| core_running, least core current (uA) | at least 0.25 | 0.78 | 0.73 | 0.83 | 0.83 |
| kickback_settling, -40 and 70 C (us) | at most 20 | 4.3 | 4.7 | 3.8 | 4.1 |
| range_open_current (uA) | at most 20 | 9.2 | 7.1 | 11.1 | 8.0 |
| range_open_error (C) | -0.2 to 0.2 | 0.00 | 0.00 | 0.00 | 0.00 |
| range_mid_defined (C) | at most 0.2 | 0.00 | 0.00 | 0.00 | 0.00 |
| model_slope_ratio, the model's error against 6/3 (%) | -5 to 5 | -1.68 | -1.96 | -1.17 | -1.21 |
| readout_wide, worst error of the word (C) | at most 0.5 | 0.086 | 0.180 | 0.141 | 0.141 |
| readout_high_gain, worst error of the word (C) | at most 0.25 | 0.070 | 0.086 | 0.070 | 0.070 |
| wide word with the trim alone (C) | printed | 1.430 | 1.359 | 1.531 | 1.523 |
| high-gain word with the trim alone (C) | printed | 0.328 | 0.336 | 0.320 | 0.320 |
| power_down_current, VDD and DVDD with PD high (nA) | at most 10 | 0.26 | | | |
| power_down_current_corners, the same at every corner (nA) | printed | 0.26 | 0.14 | 29.2 | 0.26 |
| wake_settling, PD falls, -40 and 125 C (us) | at most 50 | 13.4 | 16.6 | 10.9 | 11.9 |
| wake_on_ramp, PD toggled on the 10 us ramp (us) | at most 50 | 11.7 | 14.7 | 10.2 | 10.9 |
| dvdd_absent_error, DVDD at 0 V against the wide range (C) | -0.2 to 0.2 | 0.00 | 0.00 | 0.01 | 0.00 |
| dvdd_absent_running, core current with DVDD at 0 V (uA) | at least 0.25 | 0.98 | 0.73 | 1.22 | 0.83 |
| dvdd_loss_settling, DVDD removed in power-down (us) | at most 50 | 100, not met | 100, not met | 18.1 | 100, not met |
| first_word_wide, first word after reset, range change and PD exit (C) | at most 0.5 | 0.039 | 0.250 | 0.078 | 0.031 |
| first_word_high_gain, first word after the change to high gain (C) | at most 0.5 | 0.039 | | | |
| first_word_time, event to its first valid word (us) | at most 140 | 97.3 | 97.3 | 97.3 | 97.3 |
| readout_cells, logic cells of the routed readout (count) | at most 3,000 | 3,924, not met | | | |
| flow_netlist_bench, failed checks on the routed netlist (count) | at most 0 | 0 | | | |
| flow_netlist_reset, unknown output bits of the routed netlist (count) | at most 0 | 0 | | | |
| flow_netlist_words, outputs differing from the RTL's (count) | at most 0 | 0 | | | |

The flow's rows come from the bench `flow`, which runs the kit's stock OpenROAD flow on the readout at a 20 ns clock, repairs and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with 5 % derate, and runs the logic bench's stimulus on the routed netlist with the kit's cell models. Its row at tt stands for the flow's single run. The routed core is 308.6 um by 306.2 um (94,499 um2). The cell count misses the budget of 3,000 cells in the Montane-therm architecture (section 7), and that row stays in signoff/pending after three recorded attempts (design notes 11.25). The routed block is pictured in doc/readout_routed.png.

The readout rows take the whole circuit's transfer with the core extracted through the 12-bit ADC with its output noise, the tester's trim on 256 conversions and the readout's RTL in Icarus, 16 conversions a word, each range in 5 K steps. The last two lines are the same words with the curvature correction set to zero, and show what the correction is worth. On 20 mismatch samples at tt (`make readout-mismatch`, design notes section 15) the worst error of the word is 0.273 C in the wide range and 0.102 C in the high-gain range.

The shortest bench of each block was also run at the corner crossings of the specification's ranges, with DVDD at 1.08 V and 1.32 V at two of them (`make crossings`, design notes section 9). Every block works there, and every row is met but the printed power-down current at ff and 125 C, which is leakage above the typical goal. Over every process corner with typical, wcs and bcs resistors and capacitors at both supply and temperature ends (`make stability-box`, design notes section 8) the buffer's phase margin is at least 70.0 deg.

The power-down rows come from the benches power_down, wake and dvdd. The power-down current is the larger of RANGE low and high, and at ff_hot it is leakage, printed against the typical goal of the Montane-therm architecture (section 8). The wake rows are held at -40 and 125 C in both ranges. With DVDD removed while PD and RANGE are high, the sensor was still powered down 100 us later at three corners, since the DVDD-presence detector pulls by leakage alone, and that row stays in signoff/pending after three recorded attempts (design notes 11.29). The datasheet asks that PD and RANGE fall before DVDD is removed. The first-word rows come from the bench cosim, which runs the readout's RTL under d_cosim inside the whole circuit's transient. The high-gain row is held at tt only, the one corner whose temperature lies inside the high-gain range.

The run of signoff/montane_therm.toml ends SIGNOFF OPEN. Every row is met at every corner but readout_cells, dvdd_loss_settling and the stretch row power_down_current_corners at ff_hot, which stay in signoff/pending. Its five planted faults are caught. n4_unit_always_on fails slope_ratio, n4_unit_always_on_model moves the model's slope ratio to -23.7 to -23.3 % and fails model_slope_ratio, startup_pullup_off fails power_up_fast, startup_pullup_on_in_pd, which leaves the start-up's pull-up on in power-down, fails power_down_current, and curvature_ranges_swapped, which corrects each range with the other range's curvature coefficients, fails logic_bench with 8,052 failed checks. `signoff run --release signoff/ptat_core.toml` ends SIGNOFF PASS. Further items of the project's own stay open in signoff/pending. They are the stand-in for M1's well junction below, which no signoff check can judge, the six leaf blocks and the macro that are not drawn yet (Montane-therm architecture, section 11), and the cases E1 to E11 and F1 to F5 of the Design review of the architecture plan, sections 6 and 7, which are not built yet. The locked limits files of the six undrawn leaf blocks and the macro are equal copies of the lock, so the lock check of each configuration passes, and no configuration includes them until its block is drawn.

M1's isolated p-well junction to its VDD ring is not extracted by Magic. Every bench carries it as a 400 fF capacitor from VTS to VDD, the largest value of the kit's junction model on the drawn well, and this stand-in stays listed in signoff/pending.

The transfer at typical is plotted in doc/transfer_tt.png (from `make sim`) and the drawn core in doc/ptat_core_layout.png.

## 3. Pins

The top level ip/montane_therm.spice has the following pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| DVDD | supply | 1.08 to 1.32 V, the readout's logic supply, the high level of RANGE and PD |
| RANGE | input | DVDD levels, low selects the wide range, high the high-gain range |
| PD | input | DVDD levels, high powers the sensor down, low runs it |
| VOUT | output | PTAT voltage into the ADC's 2 pF sampling capacitor, at VSS in power-down |

VDD and DVDD may come up in either order while RANGE and PD are driven. An open pin reads low only when DVDD comes up with or after VDD, or after the pin was last driven low. With DVDD up before VDD, an open PD reads high and the sensor stays powered down, so both pins are to be driven. PD and RANGE must fall before DVDD is removed, since a DVDD-presence detector that pulls by leakage alone answers a later loss of DVDD only after a long time (row dvdd_loss_settling, open).

## 4. Use

The main job simulates the transfer at typical in both ranges, prints its figures and writes build/transfer_tt.png:

    make sim

Both it and the test command first install the project's Python packages (`make deps`, from requirements.txt), draw the core and extract it (`make extracted`), so a fresh clone needs no other step.

The test command runs the unit tests, checks every MOS finger against the kit's model range, draws the core and measures its latch-up tie distance and wide-metal spacing, and then runs the whole sign-off of every configuration in signoff/:

    make test

CI runs `.ci/run`, which installs the tools that the image may lack and the Python packages, makes the gm/Id sweeps (`make gmid`) and then runs the test command. On a clean clone beside the lock, with an empty HOME, it passed in 17 min 36 s on this machine's eight cores, with 83.6 min of CPU, against the specification's aim of 30 minutes. The bench `flow` takes about 10 of those minutes on three threads, most of them in the detailed route and the gate-level run, and the other benches run beside it.

The long records run outside CI, and their results are in the design notes (doc/notes.rst):

    make width-skew         transfer with every finger 20 nm narrower and wider
    make spread-100         untrimmed spread on 100 mismatch samples
    make spread-breakdown   spread of each device group alone
    make stability-box      phase margin over process, passives, supply and temperature
    make crossings          each block's shortest bench at the corner crossings
    make dvdd-fall          restart after DVDD falls in 10 us, 100 us and 1 ms in power-down
    make ratio-budget       terms of the slope-ratio error
    make model              the model bench at every corner
    make model-records      two-point trim in 1 C steps and 1,000 model mismatch samples
    make logic              the readout's logic bench and reset test alone
    make curvature          fits the curvature coefficients and writes rtl/readout_params.svh
    make synth              cell count and area of the readout on the kit's typical library
    make flow               the readout through the stock OpenROAD flow, alone
    make flow-png           picture of the routed readout from the last make flow
    make readout-mismatch   the word's error on 20 mismatch samples at tt

The records of `make crossings`, `make dvdd-fall` and `make spread-100` and the datasheet's runs were made on the present circuit. Those of `make stability-box`, `make width-skew`, `make spread-breakdown`, `make ratio-budget`, `make model-records` and `make readout-mismatch` were made before the power-down mode and the level shifters were added, and were not run again.

The datasheet's curves are drawn from recorded runs. `make datasheet-runs` records the transfer, power-up, range-step, readout and cosim runs, and `make datasheet` draws doc/ds_*.png from them and from the runs of `make spread-100` and `make model`.

The project needs `signoff`, the sign-off command installed on the machine. The last line of its run decides: only SIGNOFF PASS is signed off. Rows still open are listed in signoff/pending, which the test command prints. The Python packages are pinned in requirements.txt. The logic bench and the bench `cosim` need Icarus Verilog, the latter with ngspice's d_cosim and its Icarus shim, `make synth` needs Yosys, and the bench `flow` needs OpenROAD, Yosys, KLayout and the OpenROAD flow scripts under $FLOW_HOME, all on the machine image. `.ci/run` installs Icarus Verilog from Debian where it is missing, and stops where one of the others is missing.
