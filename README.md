# montane-therm

Montane-therm is an on-die temperature sensor IP for a CMOS image sensor, built on IHP SG13G2 from the 3.3 V sg13_hv MOS devices alone. A resistorless three-current-mode PTAT core drives a two-stage Miller buffer into the ADC's 2 pF sampling capacitor, and the RANGE pin selects the wide range (-40 to 125 C) or the high-gain range (0 to 70 C).

## 1. Block diagram

```
               VDD
                |
   +------------+-----------------------------------------+
   |  mirror_bank   wide-swing cascoded PMOS mirror        |
   |   ref    g12    vtd    bias_su     bias_buf (1:4/1:10)|
   +----+------+------+--------+-----------+--------------+
        |      |      |        |           |
   +----+------+------+---+  +-+-------+   |   +----------------+
   |  ptat_core           |  | startup |   +-->| buffer         |
   |  N1/N2 1:8, N3, N5   |<-+ g12,vtd |       | 2-stage Miller |---+--> VOUT
   |  N4 7 units, M1      |  +---------+  VTS  | PMOS input     |   |
   |                  vts +--------------------+ inp   inn <----+---+
   +----------+-----------+                    +----------------+
              | sel_wide, sel_high
        +-----+------+
        | range_ctl  |<---- RANGE
        +------------+
```

## 2. Results

The figures below come from `signoff run signoff/montane_therm.toml` on the schematic netlists, at the corner that heads each column (tt 3.3 V 27 C, ss_cold 3.0 V -40 C, ff_hot 3.6 V 125 C). Where a row is taken at several temperatures, the worst is shown.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| trim_wide, residual after trim (C) | at most 2.0 | 2.70 | 2.47 | 3.00 | missed, pending |
| trim_high_gain, residual after trim (C) | at most 1.0, stretch | 0.78 | 0.76 | 0.79 | met |
| slope_ratio, error against 7/3 (%) | -5 to 5 | -0.83 | -1.39 | -0.11 | met |
| gain_typical, wide slope (mV/K) | 1.65 to 2.05 | 1.686 | | | met |
| window_low, lowest output (V) | at least 0.30 | 0.606 | 0.608 | 0.605 | met |
| window_high, highest output (V) | at most 1.70 | 1.858 | 1.858 | 1.862 | missed, pending |
| range_settling, 0 and 70 C (us) | at most 20 | 13.3 | 13.1 | 11.4 | met |
| buffer_phase_margin (deg) | at least 60 | 85.3 | 86.7 | 84.7 | met |
| power_up_fast, -40 and 125 C (us) | at most 50 | 9.6 | 9.0 | 7.6 | met |
| power_up_slow, -40 and 125 C (us) | at most 50 | 0 | 0 | 0 | met |
| supply_shift (C) | at most 1.0 | 0.13 | 0.15 | 0.17 | met |
| supply_current (uA) | at most 20 | 15.6 | | | met |
| model_agreement (C) | at most 0.3 | | | | not built, pending |

The spread row is taken at tt from 30 fixed-seed mismatch samples. The mean untrimmed error is -1.5 C and 3 sigma is 6.2 C, so mean and 3 sigma span -7.7 to 4.7 C against a limit of 8 C.

The transfer at typical is plotted in doc/transfer_tt.png (from `make sim`).

## 3. Pins

The top level ip/montane_therm.spice has the following pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| RANGE | input | low selects the wide range, high the high-gain range, CMOS levels of VDD |
| VOUT | output | PTAT voltage into the ADC's 2 pF sampling capacitor |

## 4. Use

The main job simulates the transfer at typical in both ranges, prints its figures and writes build/transfer_tt.png:

    make sim

The test command runs the unit tests and then the whole sign-off of every configuration in signoff/:

    make test

The project needs `signoff`, the sign-off command installed on the machine. The last line of its run decides: only SIGNOFF PASS is signed off. Rows still open are listed in signoff/pending, which the test command prints. Python needs numpy, scipy, pytest, gdstk and matplotlib, which `.ci/run` installs.
