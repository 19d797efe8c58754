.. ============================================================================
.. datasheet.rst   montane-therm temperature sensor datasheet
.. ============================================================================

=======================================
Montane-therm on-die temperature sensor
=======================================

1. Description
==============

Montane-therm is an on-die temperature sensor for a CMOS image sensor on IHP
SG13G2, built from the 3.3 V sg13_hv MOS devices alone. It gives the image
sensor's ADC a voltage proportional to absolute temperature for dark-current
and black-level correction. A resistorless three-current-mode PTAT core sets
the voltage, and a two-stage Miller buffer drives it into the ADC's 2 pF
sampling capacitor. The RANGE pin selects the wide range from -40 to 125 C
or the high-gain range from 0 to 70 C, and the PD pin powers the sensor
down. Both take the 1.2 V levels of the readout's supply DVDD. The readout
applies a two-point trim digitally, so the analog path carries no trim.

2. Features
===========

* Two ranges on one pin, with the slope ratio set by unit counts.
* RANGE and PD at 1.2 V logic levels, and a power-down mode of under a
  nanoampere at typical.
* Runs in the wide range whenever the logic supply is absent from
  power-up and RANGE and PD are low.
* Two-point trim and a curvature correction in the readout, with no analog
  trim, reading within 0.5 C over the wide range at every corner.
* A resistorless core, with every MOS finger inside the kit's stated model
  range.
* Drives the ADC's sampling capacitor directly.
* The core drawn, DRC clean and LVS matched, and simulated from its
  extraction in every sign-off row.
* A Python model that carries the trim, mismatch and noise records.

3. Block diagram
================

The blocks and their nets are shown in the following diagram.

::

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

N1 and N2 set VD3 = Vt ln 8 across the triode device N3. N3 and the N4 array
share VTD, so its overdrive is a fixed multiple of VD3, and M1 takes the
threshold off it at VTS. RANGE switches three of N4's six units at their
gates, so the slope ratio of the two ranges is 6/3. The level shifters take
RANGE and PD from DVDD to VDD levels, and PD turns off the mirror, the
start-up and the buffer.

4. Pins
=======

The top level ip/montane_therm.spice has the following pins.

=====  =========  ====================================================================
Pin    Type       Description
=====  =========  ====================================================================
VDD    supply     positive supply
VSS    supply     ground and substrate
DVDD   supply     logic supply, the high level of RANGE and PD
RANGE  input      DVDD levels, low selects the wide range, high the high-gain range
PD     input      DVDD levels, high powers the sensor down, low runs it
VOUT   output     PTAT voltage into the ADC's sampling capacitor, VSS in power-down
=====  =========  ====================================================================

5. Electrical characteristics
=============================

The figures below come from ``signoff run signoff/montane_therm.toml``
unless the source names another run. That run simulates the core from its
extraction, with parallel fingers merged and every wiring capacitor kept,
and the other blocks from their schematics, at tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C), ff_hot (3.6 V, 125 C) and ff_wcs_cold (ff transistors with
wcs resistors and capacitors, 3.3 V, -40 C). Typical is tt, and min and max
are taken over the four corners. The source gives the bench and whether the
figure comes from the extracted core, the schematics or the model. Where a
row is taken at several temperatures, its worst is given.

.. list-table::
   :header-rows: 1
   :widths: 22 30 7 7 7 7 20

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Supply voltage
     - 
     - 3.0
     - 3.3
     - 3.6
     - V
     - specification
   * - Logic supply DVDD
     - 
     - 1.08
     - 1.2
     - 1.32
     - V
     - architecture, section 8
   * - Supply current
     - 27 C, high-gain range, the larger of both ranges
     - 
     - 12.0
     - 
     - uA
     - idd, extracted
   * - Supply current, RANGE open
     - corner temperature
     - 7.1
     - 9.2
     - 11.1
     - uA
     - range_open, extracted
   * - Wide-range slope
     - trim line 0 to 100 C
     - 
     - 1.818
     - 
     - mV/K
     - transfer, extracted
   * - Slope ratio error
     - against 6/3
     - -1.95
     - -1.70
     - -1.22
     - %
     - transfer, extracted
   * - Output, lowest
     - wide range, -40 C
     - 0.523
     - 0.524
     - 
     - V
     - transfer, extracted
   * - Output, highest
     - high gain, 70 C
     - 
     - 1.507
     - 1.511
     - V
     - transfer, extracted
   * - Trimmed error, wide
     - -40 to 125 C, trim 0 and 100 C
     - 
     - 1.41
     - 1.54
     - C
     - transfer, extracted
   * - Trimmed error, high gain
     - 0 to 70 C, trim 10 and 60 C
     - 
     - 0.33
     - 0.33
     - C
     - transfer, extracted
   * - Untrimmed spread
     - 27 C, mean and 3 sigma of 30 samples, tt
     - -5.84
     - 
     - 6.56
     - C
     - spread, extracted
   * - Supply shift
     - 3.0 to 3.6 V, 125 C wide and 70 C high gain
     - 
     - 0.13
     - 0.16
     - C
     - supply, extracted
   * - Range settling
     - to 0.2 C, 0 and 70 C
     - 
     - 15.8
     - 16.6
     - us
     - range_step, extracted
   * - Kick-back settling
     - to 0.2 C, -40 and 70 C
     - 
     - 4.3
     - 4.7
     - us
     - kickback, extracted
   * - Power-up, 10 us ramp
     - to 1 C after the ramp, -40 and 125 C
     - 
     - 11.5
     - 14.7
     - us
     - power_up_fast, extracted
   * - Power-up, 1 ms ramp
     - to 1 C after the ramp, -40 and 125 C
     - 
     - 0.02
     - 0.08
     - us
     - power_up_slow, extracted
   * - Power-down current
     - VDD and DVDD, PD high, RANGE low and high
     - 0.14
     - 0.26
     - 29.2
     - nA
     - power_down, extracted
   * - Wake-up time
     - PD falls, to 1 C, -40 and 125 C
     - 
     - 13.4
     - 16.6
     - us
     - wake, extracted
   * - Wake-up on the ramp
     - PD high during the 10 us ramp, to 1 C after it
     - 
     - 11.7
     - 14.7
     - us
     - wake, extracted
   * - Output with DVDD absent
     - RANGE and PD low, against the wide range with DVDD up
     - 
     - 0.000
     - 0.013
     - C
     - dvdd, extracted
   * - Error of the first word
     - after reset, range change and PD exit, wide
     - 
     - 0.039
     - 0.250
     - C
     - cosim, extracted
   * - Time to the first word
     - after each event
     - 
     - 97.3
     - 97.3
     - us
     - cosim, extracted
   * - Buffer phase margin
     - 2 pF, both ranges
     - 72.6
     - 96.7
     - 
     - deg
     - stability, extracted
   * - Buffer phase margin, box
     - every process, passives, supply and temperature end, run before the power-down switches
     - 70.0
     - 
     - 
     - deg
     - make stability-box, schematic
   * - Saturation margin
     - VDS - VDSAT of the core, 5 K steps
     - 0.067
     - 0.070
     - 
     - V
     - headroom, extracted
   * - Output noise
     - 1 Hz to 100 MHz, wide range, corner temperature
     - 0.120
     - 0.126
     - 0.135
     - C rms
     - model bench .noise, extracted, estimate
   * - Model agreement
     - both ranges
     - 
     - 0.066
     - 0.066
     - C
     - model bench, model

6. Typical curves
=================

The curves below are drawn by ``make datasheet`` from the runs that
``make datasheet-runs``, ``make spread-100`` and ``make model`` record.

.. figure:: ds_transfer.png

   Output against temperature in both ranges at tt, ss_cold and ff_hot,
   core extracted.

.. figure:: ds_trimmed_error.png

   Reading error after the two-point trim at tt, ss_cold and ff_hot, core
   extracted and on its schematic.

.. figure:: ds_spread.png

   Untrimmed error at 27 C in the wide range on 100 mismatch samples at tt,
   core extracted.

.. figure:: ds_power_up.png

   Output through the 10 us supply ramp at tt, -40 and 125 C, core
   extracted.

.. figure:: ds_range_step.png

   Output through RANGE high and back low at tt, 0 and 70 C, core
   extracted.

.. figure:: ds_noise.png

   Output noise density at the sampling capacitor at tt and 27 C, wide
   range, core extracted. This is an estimate from .noise.

7. Application information
==========================

7.1 Two-point trim
------------------

The readout stores VOUT at two known temperatures and reads temperature
through the line between them. In the wide range the trim points are 0 and
100 C, and in the high-gain range 10 and 60 C. What remains is the
transfer's bend, which is set by the core's devices and changes little with
process or mismatch. Over 1,000 model samples of mismatch at tt
(``make model-records``) the wide residual stays within 1.343 C and the
high-gain residual within 0.340 C. Untrimmed, the output at 27 C spreads by
a sigma of 1.88 C on 100 samples of the transistors (``make spread-100``),
which the trim takes out.

7.2 RANGE and PD
----------------

RANGE low gives the wide range, and RANGE high the high-gain range.
Both ranges share one trim procedure, each with its own pair of stored
readings. RANGE and PD take DVDD levels. A level shifter for each turns
the pin into VDD-level signals through a cross-coupled latch, which draws no
static current in either state. While the shifter reads low, a pull-down
of four 0.35 um x 10 um segments holds an open pin low. It turns off once
the pin reads high, so a pin driven high draws no static current, and a pin
released while high keeps its level until leakage discharges it. The hold
is powered from VDD and acts only once VDD is up. An open pin therefore
reads low only when DVDD comes up with or after VDD, or after the pin was
last driven low. With DVDD up before VDD, an open PD reads high and the
sensor stays powered down, so both pins are to be driven.
The shifted RANGE passes three gain stages before the range switches, so a
pin that stands between the levels leaves none of them half on.

7.3 ADC interface and tracking time
-----------------------------------

VOUT drives the ADC's sampling switch and capacitor directly. After the
switch closes onto a capacitor left at 0 V or at VDD, the output returns to
within 0.2 C of its tracking value within the kick-back settling time, so
the ADC's tracking phase must be at least that long. After RANGE toggles,
conversions must wait for the range settling time. After power-up, they must
wait for the power-up time, counted from the end of the supply ramp.

7.4 Power-down
--------------

PD high stops every current path of the sensor. It forces the wide select
ahead of range_ctl, cuts the start-up's pull-up, holds the start-up's
injectors off, pulls g12 and VTD to VSS, and turns off the mirror and the
buffer, whose output is pulled to VSS. The supply current of VDD and DVDD
together is then the power-down current of section 5. When PD falls, the
start-up restarts the core, and the output comes within 1 C of its final
value within the wake-up time. The readout's blanking of 60 us after PD
falls covers it (section 10.3).

7.5 Power sequencing
--------------------

VDD and DVDD may come up in either order while RANGE and PD are driven
(section 7.2). While DVDD is absent from power-up, both level shifters stay
cleared and the sensor runs in the wide range, provided RANGE and PD are
low. A pin held high while DVDD is absent is not supported. RANGE high then
raises the supply current, and PD high leaves the sensor off. PD and RANGE
must fall before DVDD is removed. A DVDD-presence detector then clears both
shifters, but only the leakage of off devices pulls it, so that no static
path conducts in power-down, and a DVDD removed while PD is high leaves the
sensor powered down for a long time. The sensor was still powered down
100 us after such a loss at tt, and the design review (section 6, P1) gives
0.63 ms at ff and 125 C and over 20 ms at tt and at -40 C. That case stays
open in the sign-off (row dvdd_loss_settling).

8. Layout
=========

The core is drawn with layout/ptat_core.py (``make layout``) and signed off
in its own configuration, signoff/ptat_core.toml, with DRC clean and LVS
matched. The mirror, start-up, buffer, range control, level shifters and
DVDD-presence detector are schematics with estimated wire loads. The drawn core is shown in the following picture.

.. figure:: ptat_core_layout.png

   The drawn core. N1 sits at the centre of the 3x3 common centroid of the
   N1/N2 units, N4's six units form an array with dummies, and M1's units
   share one isolated p-well.

The cell is 182.4 um wide and 336.9 um high, 61,442 um2, as drawn in
build/gds/ptat_core.gds by ``make layout``. Its pins are labelled on Metal4
lines at the right edge of that drawing, at the heights given in the
following table, measured from the cell's lower edge.

=========  ============
Pin        Height (um)
=========  ============
g12        105.4
vss        140.9
ref        204.4
sel_wide   247.0
sel_high   247.8
vtd        269.9
vts        270.7
vdd        308.0
=========  ============

M1's isolated p-well junction to its NWell ring is not extracted by Magic.
Every bench carries it as a 400 fF capacitor from VTS to VDD, which stays an
open item of the sign-off.

9. Model
========

The model (model/, design notes section 12) solves the core loop at each
temperature from block runs at the corner: a subthreshold sweep of an N1/N2
unit for n, the N1/N2 pair for Is and the drain term, N3's sweep, the VTD
branch of M1 over N4, and the mirror, start-up, buffer and N5 around a
stand-in core for the mirror ratios, the buffer's offset and the supply
terms. Its parameters at 27 C and tt are given in the following table.

======================================  ==========
Parameter                               tt, 27 C
======================================  ==========
n, N1/N2 subthreshold slope factor      1.381
n_s, N3 and N4 at the operating point   1.450
a, wide range                           4.280
a, high-gain range                      9.379
m, wide range                           11.8 mV
m, high-gain range                      -14.8 mV
Core current, wide range                0.985 uA
======================================  ==========

The command bench ``model`` runs in every sign-off and holds the agreement
with the transistors within 0.3 C at every corner (row model_agreement). The
model's own slope ratio is held within 5 % (row model_slope_ratio), and the
planted fault n4_unit_always_on_model, which ties the gates of one of N4's
switched units to VTD in the schematic and the drawing, moves it to -23.7
to -23.3 % and fails that row. On the transistors the same fault gives
-23.7 to -23.4 %. The model's records, trim in 1 C steps and
1,000 mismatch samples, are in the design notes, section 12.

10. Readout
===========

10.1 Function
-------------

The readout (rtl/, synthesisable SystemVerilog on the kit's 1.2 V standard
cells) turns the image sensor's ADC codes into a trimmed temperature word,
holds the trim, and drives the range and power-down controls. It averages
1 to 64 conversions, reads the average through the range's two-point trim,
and removes the transfer's fixed bend with a cubic correction whose
coefficients are fitted by the model at typical.

The ADC assumed by every bench converts 0.30 to 1.70 V to 12 bits. Code k
stands for 0.30 V + k LSB with an LSB of 1.4 V / 4096 (0.342 mV), rounded to
the nearest code and held within 0 to 4095. That is about 0.19 C a code in
the wide range and 0.094 C in the high-gain range.

10.2 Ports
----------

The top module ``readout`` has the following ports.

===========  =====  ====  ===========================================================
Port         Dir    Bits  Description
===========  =====  ====  ===========================================================
clk          in     1     host clock, 50 MHz
rst_n        in     1     asynchronous reset, active low, released synchronously
reg_we       in     1     register write strobe, one clock
reg_addr     in     4     register address
reg_wdata    in     16    register write data
reg_rdata    out    16    register read data at reg_addr, combinational
adc_code     in     12    conversion result
adc_valid    in     1     adc_code is new, one clock a conversion
range_hg     out    1     high-gain range select, CTRL bit 0
pd           out    1     power-down, CTRL bit 4
temp         out    16    signed temperature word, 1/128 C a step
temp_valid   out    1     temp is a new in-range word, one clock
===========  =====  ====  ===========================================================

10.3 Registers
--------------

The register map is given in the following table. Addresses 13 to 15 read
zero, and writes to read-only registers are ignored.

=======  ===============  =========  ========================================================
Address  Register         Reset      Contents
=======  ===============  =========  ========================================================
0        CTRL             0          bit 0 range_hg, bits 3:1 log2 of the conversions a word
                                     (0 to 6, 7 acts as 6), bit 4 pd
1        BLANK            3000       clocks after reset, a range change or power-down exit
                                     during which conversions are discarded (60 us)
2        TRIM_WIDE_LO     0          average code at 0 C, 12.4 unsigned fixed point
3        TRIM_WIDE_HI     0          average code at 100 C, 12.4
4        TRIM_HG_LO       0          average code at 10 C, 12.4
5        TRIM_HG_HI       0          average code at 60 C, 12.4
6        CURV_WIDE_K2     fitted     k2 of the wide range, signed, 2^-24 per C
7        CURV_WIDE_K3     fitted     k3 of the wide range, signed, 2^-30 per C^2
8        CURV_HG_K2       fitted     k2 of the high-gain range, signed, 2^-24 per C
9        CURV_HG_K3       fitted     k3 of the high-gain range, signed, 2^-30 per C^2
10       TRIM_CRC         0          CRC-16 of registers 2 to 9, written last, commits the set
11       TEMP             0          last word, read only
12       STATUS           0          read only, bits below
=======  ===============  =========  ========================================================

STATUS bit 0 is trim_ok (a committed set serves), bit 1 busy (a commit is
being computed), bit 2 out_of_range (the last average fell outside the
clamp), bit 3 word_valid (TEMP holds an in-range word of the present
settings, cleared by a CTRL write or a commit) and bit 4 trim_refused (the
last commit was refused). The reset
values of registers 6 to 9 and the windows of the commit are written by
model/curvature.py into rtl/readout_params.svh.

10.4 Arithmetic
---------------

Each word averages N = 2^CTRL[3:1] conversions, with the code sum kept
exactly (six fractional bits of average). With T1 and T2 the range's trim
temperatures, c1 and c2 its trim codes and c the average code, the readout
computes

::

    T_lin = T1 + (c - c1) (T2 - T1) / (c2 - c1)
    T     = T_lin + (T_lin - T1) (T_lin - T2) (k2 + k3 (T_lin - T1))

and issues round(128 T) as a signed 16-bit word. The gain (T2 - T1) / (c2 -
c1) is computed once, when the set is committed, by a sequential divider,
and one sequential multiplier serves the word. The correction is zero at
both trim temperatures, so the trim stays exact there. The word is within
0.02 C of the same formula in double precision for every average whose
T_lin lies within -50 to 135 C. An average whose T_lin lies outside that
clamp sets TEMP to 0x8000 (below) or 0x7FFF (above), sets out_of_range and
raises no temp_valid.

A conversion counts only while pd is low, the blanking count has run out,
a trim set serves and no commit is busy. The blanking count reloads from
BLANK at reset, at a change of range_hg and at the fall of pd. Any CTRL
write, and the start of a commit, clears the partial average and drops a
word in progress. A word is issued 115 clocks after the conversion that
completes it. Conversions must therefore come at least 200 clocks apart,
far less than a column conversion takes, because an average completed
while the previous word is computed is dropped.

10.5 Trim store and commit
--------------------------

Registers 2 to 9 are a staging set, and words are computed from a separate
active set. Writing TRIM_CRC commits the staging set. The readout computes
CRC-16/CCITT-FALSE (polynomial 0x1021, initial value 0xFFFF, no reflection,
no final inversion) over registers 2 to 9 in address order, each register
high byte first, and compares it with the written value. It then checks,
for each range, that c1 lies within its window around the design code and
that c2 - c1 lies within 5 % of the design difference. Busy rises at the
write of TRIM_CRC. When every check passes, both gains are computed, the
active set is replaced, trim_ok is set and busy falls 65 clocks after the
write. A refused commit sets trim_refused within 10 clocks and leaves the
active set and trim_ok as they were. Writes to registers 2 to 10 while busy
are ignored.

10.6 Trim procedure
-------------------

The tester trims each range at its two temperatures, wide at 0 and 100 C
and high gain at 10 and 60 C. At each temperature it selects the range,
waits out the blanking, averages 256 conversions and writes the average
code with four fractional bits to the range's LO or HI register. It then
writes TRIM_CRC and reads STATUS until busy falls, with trim_ok set and
trim_refused clear.

10.7 Coefficients
-----------------

``make curvature`` runs the model bench at tt in 1 C steps and fits k2 and
k3 of each range to the bend that remains after the two-point trim. It
writes the reset values and the commit windows into rtl/readout_params.svh,
and the logic bench's cases into tests/cases/logic. The following table
gives the fitted coefficients, their register values, and the model's
worst error after the trim without and with the correction, from that run.

==========  ===========  ========  ===========  ========  ===========  ===========
Range       k2 (1/C)     Register  k3 (1/C2)    Register  Trim only    Corrected
                                                          (C)          (C)
==========  ===========  ========  ===========  ========  ===========  ===========
wide        -2.695e-4    -4522     -1.339e-6    -1437     1.302        0.155
high gain   -5.360e-4    -8992     8.92e-7      958       0.332        0.018
==========  ===========  ========  ===========  ========  ===========  ===========

The commit windows are given in the following table in codes. A trim code
outside them is refused.

==========  ======================  ======================
Range       c1 (codes)              c2 - c1 (codes)
==========  ======================  ======================
wide        799.94 to 927.63        505.31 to 558.56
high gain   2775.06 to 3026.13      496.81 to 549.19
==========  ======================  ======================

10.8 Accuracy of the word
-------------------------

The word's reading error follows from the transfer of the whole circuit,
the ADC's rounding, the output noise, the tester's trim and the readout's
arithmetic. The bench ``readout`` runs them together at each corner with
the core extracted, 16 conversions a word, and reads each range in 5 K
steps (design notes, section 15). The following table gives the worst
error of the word at each corner, with the curvature correction and with
the two-point trim alone, from ``signoff run signoff/montane_therm.toml``.

=========  =========  ==========  ==========  ==========
Range      Word       tt (C)      ss_cold     ff_hot
                                  (C)         (C)
=========  =========  ==========  ==========  ==========
wide       corrected  0.086       0.180       0.141
wide       trim only  1.430       1.359       1.531
high gain  corrected  0.070       0.086       0.070
high gain  trim only  0.328       0.336       0.320
=========  =========  ==========  ==========  ==========

The following curve gives the error of the word against temperature at
three corners, drawn by ``make datasheet`` from the run of ``make
datasheet-runs``.

.. figure:: ds_readout_error.png

   Error of the word in both ranges at tt, ss_cold and ff_hot, core
   extracted, with the correction (solid) and with the trim alone (dashed).

10.9 Size and timing
--------------------

A Yosys synthesis on the kit's typical library (``make synth``) maps the
readout to 2,849 cells, 497 of them flip-flops, on 49,509 um2 of cell area.
The kit's stock OpenROAD flow places and routes the readout at 50 MHz
over the slow and fast libraries with 5 % derate (``make flow``, design
notes section 16). The following table gives the routed block from that
run.

==================================  ================  ==============
Item                                Value             Limit
==================================  ================  ==============
Worst setup slack, slow and fast    1.238 ns          at least 0
Worst hold slack, slow and fast     0.102 ns          at least 0
Routing violations                  0                 0
Logic cells                         3,924             3,000, not met
Flip-flops                          497
Core                                308.6 x 306.2 um
==================================  ================  ==============

The cell count misses its budget, which stays open in signoff/pending
(design notes 11.25). The routed netlist gives the
same words as the RTL on the logic bench's stimulus. The routed block is
shown in the following picture.

.. figure:: readout_routed.png

   The routed readout, drawn by ``make flow-png`` from the run of ``make
   flow``.

10.10 The readout in the transistor run
---------------------------------------

The bench ``cosim`` runs the readout's RTL in Icarus under ngspice's
d_cosim, inside a transient of the whole circuit with the core extracted.
The readout's range_hg and pd drive RANGE and PD through 1 kohm at DVDD
levels. A bench ADC samples VOUT through the sampling switch onto 2 pF
every 40 us and delivers its 12-bit code 40 us after the sample. The host
first writes the trim codes that the bench measures through the same
switch at the trim temperatures, then changes to the high-gain range, back
to the wide range, and into and out of power-down. No word comes while PD
is high. The following table gives the first valid word after each event,
from ``signoff run signoff/montane_therm.toml``.

=============  ==========  ==========  ==========  ===========
Event          tt          ss_cold     ff_hot      ff_wcs_cold
               (C)         (C)         (C)         (C)
=============  ==========  ==========  ==========  ===========
reset, wide    +0.039      -0.250      +0.078      -0.031
to high gain   -0.039
back to wide   +0.039      -0.250      +0.078      -0.031
PD exit        +0.039      -0.250      +0.078      -0.031
=============  ==========  ==========  ==========  ===========

The high-gain word is judged at tt only, the one corner whose temperature
lies inside the high-gain range. At every corner the first word came
67.3 us after the reset's release, 97.3 us after the change to high gain,
90.3 us after the change back and 77.3 us after PD fell, within the
blanking of 60 us and two conversions of 40 us.

The following picture shows the run at tt, drawn by ``make datasheet``
from the run of ``make datasheet-runs``.

.. figure:: ds_cosim.png

   VOUT, RANGE and PD through the readout's events at tt, 27 C, with the
   words that the readout gave.
