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
| trim_wide, residual after trim (C) | at most 2.0 | 1.41 | 1.25 | 1.63 | met on the schematic |
| trim_high_gain, residual after trim (C) | at most 1.0, stretch | 0.52 | 0.51 | 0.53 | met |
| slope_ratio, error against 7/3 (%) | -5 to 5 | -2.68 | -3.42 | -1.57 | met |
| gain_typical, wide slope (mV/K) | 1.65 to 2.05 | 1.734 | | | met |
| window_low, lowest output (V) | at least 0.30 | 0.445 | 0.442 | 0.449 | met |
| window_high, highest output (V) | at most 1.70 | 1.662 | 1.658 | 1.670 | met |
| range_settling, 0 and 70 C (us) | at most 20 | 10.9 | 11.1 | 12.4 | met |
| buffer_phase_margin (deg) | at least 60 | 81.8 | 76.4 | 85.9 | met |
| power_up_fast, -40 and 125 C (us) | at most 50 | 11.7 | 13.2 | 10.7 | met |
| power_up_slow, -40 and 125 C (us) | at most 50 | 0 | 0 | 0 | met |
| supply_shift (C) | at most 1.0 | 0.19 | 0.16 | 0.24 | met |
| supply_current (uA) | at most 20 | 15.5 | | | met |
| model_agreement (C) | at most 0.3 | | | | not built, pending |

The spread row is taken at tt from 30 fixed-seed mismatch samples. The mean untrimmed error is -0.3 C and 3 sigma is 7.0 C, so mean and 3 sigma span -7.3 to 6.6 C against a limit of 8 C.

trim_wide is specified with the core extracted. The core is not drawn yet, so this figure is the schematic's, and the check on the extracted core stays open in signoff/pending. A power-up figure of 0 us means that the output was already inside its 1 C band when the ramp ended.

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
