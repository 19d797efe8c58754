.. ============================================================================
.. notes.rst   design notes, device fits and design failures
.. ============================================================================

==========================
Montane-therm design notes
==========================

1. Core operation
=================

The N1/N2 pair (1:8) holds VD3 at Vt ln 8 across the triode device N3. N3 and
the N4 array share the gate node VTD, so with equal branch currents the
overdrive of VTD is n_s f(a) VD3 with f(a) = a + sqrt(a^2 - a). M1 is
diode-connected from VTD to the N4 drains with its body on its source, and its
source VTS is the output that the buffer takes. VTS is therefore the gate
voltage of the N4 array less the gate voltage of M1, both at the loop current.

The N4 array holds six equal units. Units a to c are always on and units d
to f are on in the wide range only, switched at their gates, so the slope
ratio G is 6/3 = 2. M1 holds eight equal units. Units a to c are on in both
ranges and units d to h in the high-gain range only, so that M1's current
density changes less than the branch current between the ranges.

The buffer's input is VTS, the source of M1, and not VTD itself. VTD still
carries the threshold of N4 and reaches about 2.2 V in the high-gain range,
outside the 0.30 to 1.70 V output window.

2. Device fits
==============

``make gmid`` sweeps sg13_hv_nmos and sg13_hv_pmos and writes gm/ID tables and
fits under build/gmid. ID, gm and gds are the PSP device vectors. The slope
factor n is taken from the steepest d ln ID / dVGS. The specific current is the
current at which gm/ID falls to half its weak-inversion value, divided by 2. VT
is the tangent intercept of sqrt(ID). n_s comes from a W = 2 um, L = 10 um NMOS
with g_ds0 from a cubic fit of ID up to VDS = 50 mV, beta = d g_ds0 / dVGS and
n_s = g_ds0^2 / (2 beta I_sat). The chord form takes beta = g_ds0 / Vov.

The following table gives the weak-inversion fits at L = 10 um, the longest
finger inside the model's range.

=======  ======  =======  ==============  ========  =======  ==============  ========
Corner   T (C)   NMOS n   NMOS Ispec/sq   NMOS VT   PMOS n   PMOS Ispec/sq   PMOS VT
                          (nA)            (V)                (nA)            (V)
=======  ======  =======  ==============  ========  =======  ==============  ========
tt       -40     1.342    139             0.740     1.500    77              0.722
tt       27      1.375    225             0.637     1.540    104             0.647
tt       125     1.446    348             0.502     1.622    146             0.515
ss       -40     1.351    133             0.778     1.514    75              0.772
ss       27      1.384    216             0.676     1.554    101             0.696
ss       125     1.454    333             0.540     1.637    141             0.562
ff       -40     1.334    145             0.702     1.486    79              0.671
ff       27      1.367    235             0.597     1.525    107             0.598
ff       125     1.439    366             0.462     1.607    150             0.468
=======  ======  =======  ==============  ========  =======  ==============  ========

The following table gives n_s and mu Cox of the NMOS at the wide-range
(Vov = 0.55 V) and high-gain (Vov = 1.3 V) operating points.

=======  ======  ======  ========  ========  ==========  ==========  =============  =============
Corner   T (C)   VT (V)  n_s 0.55  n_s 1.3   chord 0.55  chord 1.3   mu Cox 0.55    mu Cox 1.3
                                                                     (uA/V2)        (uA/V2)
=======  ======  ======  ========  ========  ==========  ==========  =============  =============
tt       -40     0.787   1.240     1.571     1.227       1.332       224.8          186.3
tt       27      0.675   1.249     1.516     1.244       1.317       151.3          127.7
tt       125     0.533   1.265     1.481     1.262       1.325       93.2           81.3
ss       -40     0.826   1.248     1.618     1.239       1.338       209.6          168.1
ss       27      0.715   1.258     1.552     1.255       1.324       142.0          117.1
ss       125     0.572   1.275     1.509     1.274       1.333       87.9           75.5
ff       -40     0.748   1.230     1.513     1.213       1.329       242.6          210.7
ff       27      0.635   1.238     1.471     1.231       1.311       162.0          141.7
ff       125     0.494   1.254     1.445     1.249       1.317       99.3           88.9
=======  ======  ======  ========  ========  ==========  ==========  =============  =============

n_s is 1.25 at the wide-range overdrive, as the architecture assumes, but it
rises with overdrive to 1.52 at the high-gain point instead of falling. The
rise comes from beta falling with mobility, which the chord form leaves out.
This is why the high-gain output sits above the plan (section 4).

3. Slope-ratio budget
=====================

``make ratio-budget`` runs the transfer deck at tt on the schematics with one
change each and prints the terms below. Its run on this design gave a
baseline of -1.69 %.

==========================  ========  ==========================================
Term                        Share     Obtained from
==========================  ========  ==========================================
Triode square law           +3.10 %   closed form, a = 4.67 and 9.35
Moderate inversion N1/N2    -0.13 %   N1/N2 at a quarter of their IC
M1 range switching          +4.29 %   M1's high-gain-only units removed
N1/N2 drain voltages        +0.58 %   N2's drain held at N1's drain voltage
Rest                        -9.54 %   n_s with overdrive, M1 at fixed width
==========================  ========  ==========================================

N2's drain follows VTD less the gate voltage of N5 and sits up to 0.6 V above
N1's drain in the high-gain range. With 2 um gates on N1/N2 the term that
this adds through drain-induced barrier lowering is +0.58 %. At 1 um it was
about +2.9 %. The rest is larger than the plan's -2 % for n_s, because n_s
rises with overdrive (section 2). M1's high-gain-only units make up for it.

4. Sizing of the core
=====================

Every finger of the core and the mirror lies inside the kit's stated model
range. Gates longer than 10 um are stacks of equal segments, and N3, N4, M1
and the mirror use fingers of 0.5 um or more, so a width error of 20 nm
leaves them inside the range (section 6). The wide residual follows N3's
length, which sets the curvature of N4's overdrive, more than it follows M1
or N1/N2. Shorter gates on VTD settle faster but bend the wide transfer.

The following table lists the sizings tried. Each row is
``signoff sim signoff/montane_therm.toml BENCH --corner tt,ss_cold,ff_hot
--schematic -j 3`` on the sizing named, with figures at tt unless noted.

=====  ==========================================================  ========  ========  ==========  ==================================
Try    Change                                                      Slope     Ratio     Residual    Other result
                                                                   (mV/K)    (%)       (C)
=====  ==========================================================  ========  ========  ==========  ==================================
A1     mirror in 9.5 um segments, N3/N4 0.5 um fingers, M1 1 um    1.799     -4.20     1.43        saturation margin 16 mV at ss_cold
       fingers, N1/N2 960 um2
A2     M1 3.5 um long, cascode bias device 2 x 10 um               1.778     -3.49                 saturation margin 58 mV at ss_cold
B1     N3 segments 7.5 um, M1 5 um long                            1.819     -1.84     1.49        spread sigma 2.14 C on 30 seeds
C1     N1/N2 1440 um2, N3/N4 0.6 um fingers                                  -3.54                 range settling 17.5 us
C2     N1/N2 1440 um2 only                                                   -1.71                 range settling 21.1 us at ss_cold
D1     N3/N4 W/L raised, 1.27 uA core                              1.754     -0.24     2.08        trim_wide 2.22 C at ff_hot
E4     N3 4 x 7.8 um, N4 6 x 9.72 um, M1 4.5 um, 0.98 uA core       1.818     -1.69     1.41        saturation margin 56 mV at ss_cold
E5     E4 with the cascode bias device 0.5 um wide                 1.818     -1.69     1.41        the design
=====  ==========================================================  ========  ========  ==========  ==================================

E5 is the design. Its N1/N2 units hold 1440 um2 each, N3 and the N4 array
hold 468 um2 and 175 um2, and each enabled M1 set at least 81 um2.

5. Operating points
===================

The core is a self-biased loop with a zero-current state, and its N3 and N4
stacks add inner nodes that carry a few hundred nanoamperes. At ss and
-40 C, Newton's method from zero fails on the whole circuit, and gmin and
source stepping fail too. The supply sweep of source stepping stops near
1.26 V, where the core snaps on. Newton converges at the hot end of every
corner and follows the running core down in 5 K steps. The ngspice default
fallback, a 10 us transient, returned an operating point that was not yet
settled (0.496 V instead of 0.477 V at -40 C on ss), so a wide-range residual
of 11.2 C at ss_cold was a simulation error.

The benches therefore work as follows.

* DC temperature sweeps run from the hot end down, and an operating point
  that a bench reads is the last point of such a sweep.
* Transients start from 0 V with uic, the supply ramps in 10 us, and the
  first event comes 100 us later.
* The stability bench sweeps down from the hot end, writes every node
  voltage at the corner's temperature with ngspice's wrnodev and gives them
  back as nodesets, so Newton converges at once. It refuses an operating
  point whose VOUT or VTD lies more than 2 mV from the sweep's last point.
* Where Newton fails anyway, the operating point comes from a 500 us
  power-up transient (``optran 1 1 1 100n 500u 0``). Benches that ramp
  their sources start every ramp at its final value while they take
  operating points (11.27). Since the level shifters and the detector
  joined, Newton fails at the first point of some sweeps, and signoff notes
  the fallback for eight benches. Their figures agree with the runs before
  the power-down mode, the wide residual within 0.003 C at every corner.
* Every bench feeds VDD and DVDD through 1 ohm with 1 nF of decoupling
  (11.30).
* The row core_running refuses a core below 0.25 uA in the transfer, and the
  power-up, kick-back and open-RANGE benches refuse one as well.

The extracted core holds some 800 finger devices, each with its own gmin. At
the default 1e-12 S they pulled VTD 0.7 mV low along a temperature sweep and
raised the extracted wide residual from 1.57 to 2.09 C at ff_hot. Both
configurations set gmin to 1e-15 S.

6. Width skew
=============

``make width-skew`` reruns the transfer on the schematics with every finger
20 nm narrower and 20 nm wider. The table gives its run on this design.

=======  ========  ========  ========  ==========  ==========  ========  ========
Fingers  Corner    Slope     Ratio     trim_wide   trim_high   VOUT min  VOUT max
                   (mV/K)    (%)       (C)         (C)         (V)       (V)
=======  ========  ========  ========  ==========  ==========  ========  ========
drawn    tt        1.818     -1.70     1.41        0.33        0.524     1.507
drawn    ss_cold   1.831     -1.95     1.34        0.32        0.526     1.511
drawn    ff_hot    1.807     -1.22     1.54        0.33        0.523     1.505
-20 nm   tt        1.813     -1.52     1.44        0.33        0.526     1.507
-20 nm   ss_cold   1.827     -1.78     1.37        0.33        0.528     1.512
-20 nm   ff_hot    1.802     -1.04     1.57        0.33        0.525     1.506
+20 nm   tt        1.822     -1.85     1.39        0.33        0.523     1.506
+20 nm   ss_cold   1.835     -2.10     1.31        0.32        0.524     1.511
+20 nm   ff_hot    1.810     -1.38     1.51        0.33        0.521     1.505
=======  ========  ========  ========  ==========  ==========  ========  ========

The slope moves by 0.3 %, the ratio by 0.18 points and the wide residual by
0.03 C, so no row hinges on the finger width.

7. Mismatch
===========

``make spread-100`` runs the spread bench at tt on 100 mismatch samples with
the core extracted and its fingers merged (section 13). Its run on the
circuit with the power-down mode gave a mean of -0.11 C and sigma 1.88 C, so
mean and 3 sigma span -5.75 to +5.53 C, inside the design target of 6.5 C.
The single readings lie between -5.10 and +4.48 C. Before the power-down
mode the same target gave a mean of -0.07 C and sigma 1.87 C, its earlier
run on Magic's netlist a mean of -0.02 C and sigma 1.65 C, and the review
of the drawn core found 1.79 C on 300 samples of the schematics (design
review, section 5).

``make spread-breakdown`` runs the spread bench on the schematics at tt with
the kit's mismatch switched off on every device outside one group, on 100
seeds. The following table gives its run on the final netlists, with the
buffer's M6 at its 8 um x 1 um gate (11.15). N5 adds a sigma of 0.012 C,
and the range switches, start-up and range control add none, so they are
left out of it.

=========  ==========  =================
Group      Sigma (C)   Share of variance
=========  ==========  =================
mirror     1.13        40 %
N3/N4      0.86        23 %
N1/N2      0.82        21 %
M1         0.45        6 %
buffer     0.40        5 %
all        1.79        100 %
=========  ==========  =================

The groups' sigmas add in root sum square to 1.75 C against 1.79 C for all
devices together. An earlier run of 60 seeds, made before M6 was resized,
gave the same shares within 4 points. This breakdown was made before the
power-down switches and the level shifters were added, and it was not run
again.

The mirror's main devices hold 361 um2 each at W/L 1. A mirror at W/L 0.5 of
the same area raised the range settling to 18.6 us and left 10 of 30
operating points without a solution, so the mirror keeps its share.

The model's 1,000 samples (section 12) give a sigma of 1.55 C. Its mirror
terms, the main devices of the N1 and VTD legs against the input leg, come
to 0.85 C, below this table's 1.13 C, which also holds the cascodes, the
buffer's leg and the cascode bias.

8. Phase margin over the box
============================

``make stability-box`` runs the stability bench on the schematics at every
process corner with typical, wcs and bcs resistors and capacitors, at 3.0 and
3.6 V and at -40 and 125 C, with three supplies at tt and 27 C. The following
table gives the phase margin of the follower into 2 pF in degrees, W for the
wide and HG for the high-gain range.

=======  =======  =====  =====  ======  =====  ======  =====  ======
Process  VDD (V)  T (C)  typ W  typ HG  wcs W  wcs HG  bcs W  bcs HG
=======  =======  =====  =====  ======  =====  ======  =====  ======
tt       3.0      27     101    96.7    -      -       -      -
tt       3.3      27     101    96.6    -      -       -      -
tt       3.6      27     101    96.6    -      -       -      -
tt       3.0      -40    98.5   101     91.7   96.6    97.2   93.5
tt       3.0      125    92.1   81.1    102    90.1    79.4   71.4
tt       3.6      -40    98.3   101     91.3   96.3    97.2   93.2
tt       3.6      125    92.3   81.2    102    90.3    79.5   71.3
ss       3.0      -40    99.7   101     93.9   98.8    96     91.3
ss       3.0      125    90.1   79.5    100    88.1    77.8   70.2
ss       3.6      -40    99.5   101     93.6   98.5    96.1   91
ss       3.6      125    90.4   79.5    101    88.2    77.9   70
ff       3.0      -40    97.2   100     89.1   94.1    98     95.5
ff       3.0      125    94     83.2    102    92.5    81.1   72.9
ff       3.6      -40    96.9   100     88.6   93.8    98     95.2
ff       3.6      125    94.2   83.2    102    92.7    81.3   72.8
sf       3.0      -40    98.6   101     92.1   97.1    96.5   92.4
sf       3.0      125    91.2   80.2    101    89.1    78.5   70.6
sf       3.6      -40    98.4   101     91.7   96.8    96.5   92.1
sf       3.6      125    91.4   80.3    101    89.3    78.7   70.5
fs       3.0      -40    98.5   101     91.2   96      97.8   94.6
fs       3.0      125    93     82.2    102    91.3    80.3   72.3
fs       3.6      -40    98.3   101     90.8   95.7    97.9   94.3
fs       3.6      125    93.3   82.3    102    91.4    80.4   72.2
=======  =======  =====  =====  ======  =====  ======  =====  ======

The least margin is 70.0 deg, at ss with bcs passives, 3.6 V and 125 C in
the high-gain range. There the nulling resistor is at its lowest and the
Miller zero does least. This record was made before the buffer's
power-down switches were added and was not run again. The corner crossings
run with them (section 9) give the same least margin of 70.1 deg at their
corners as before.

9. Corner crossings
===================

``make crossings`` runs each block's shortest bench once on the schematics at
the crossings that the specification's ranges allow. These are ss and ff at
3.0 and 3.6 V and -40 and 125 C with their own passives, and ss with bcs and
ff with wcs resistors and capacitors at 3.3 V. Two more set DVDD to 1.08 V
with VDD 3.6 V at ss and -40 C, where the shifters' input devices have the
least drive, and to 1.32 V with VDD 3.0 V at ff and 125 C. The benches are
transfer (core and mirror), stability (buffer), range_open (range_ctl and
the RANGE shifter), power_up_fast (start-up), headroom (mirror), wake (the
PD shifter and the power-down switches) and power_down. The transfer sweeps
its own temperatures, so its figures depend on process and supply only, and
wake takes the worse of -40 and 125 C. The following table gives the run.

=====  ===  ===  ====  ====  ========  =====  ========  ========  =====  ========  ========  ======  ====  =====
Proc.  VDD  T    R, C  DVDD  Residual  Ratio  VOUT min  VOUT max  PM     IDD open  Power-up  Margin  Wake  PD
       (V)  (C)        (V)   (C)       (%)    (V)       (V)       (deg)  (uA)      (us)      (V)     (us)  (nA)
=====  ===  ===  ====  ====  ========  =====  ========  ========  =====  ========  ========  ======  ====  =====
ss     3.0  -40  wcs   1.2   1.34      -1.95  0.526     1.51      93.9   7.07      13.8      0.0731  15.4  0.134
ss     3.0  125  wcs   1.2   1.34      -1.95  0.526     1.51      88.1   9.91      13.1      0.0731  15.4  3.66
ss     3.6  -40  wcs   1.2   1.35      -1.92  0.526     1.51      93.5   7.19      9.16      0.0731  10.9  0.132
ss     3.6  125  wcs   1.2   1.35      -1.92  0.526     1.51      88.2   10        10.4      0.0731  10.9  4.08
ff     3.0  -40  bcs   1.2   1.52      -1.27  0.523     1.5       95.5   7.98      10.1      0.0667  11.1  0.203
ff     3.0  125  bcs   1.2   1.52      -1.27  0.523     1.5       72.9   11        10.6      0.0667  11.1  25.6
ff     3.6  -40  bcs   1.2   1.54      -1.22  0.523     1.5       95.2   8.12      7.97      0.0668  8.71  0.335
ff     3.6  125  bcs   1.2   1.54      -1.22  0.523     1.5       72.8   11.1      9.15      0.0668  8.71  27.9
ss     3.3  -40  bcs   1.2   1.35      -1.95  0.526     1.51      91.2   7.12      11        0.0731  12.6  0.133
ss     3.3  27   bcs   1.2   1.35      -1.95  0.526     1.51      82.2   8.73      10.1      0.0731  12.6  0.176
ss     3.3  125  bcs   1.2   1.35      -1.95  0.526     1.51      70.1   9.94      11.2      0.0731  12.6  3.86
ff     3.3  -40  wcs   1.2   1.53      -1.26  0.523     1.5       88.8   8.04      8.93      0.0667  10.1  0.251
ff     3.3  27   wcs   1.2   1.53      -1.26  0.523     1.5       96.3   9.76      8.47      0.0667  10.1  1.04
ff     3.3  125  wcs   1.2   1.53      -1.26  0.523     1.5       92.6   11.1      9.89      0.0667  10.1  26.7
ss     3.6  -40  wcs   1.08  1.35      -1.92  0.526     1.51      93.5   7.19      9.17      0.0731  10.9  0.131
ff     3.0  125  bcs   1.32  1.52      -1.27  0.523     1.5       72.9   11        10.6      0.0667  11.1  26.9
=====  ===  ===  ====  ====  ========  =====  ========  ========  =====  ========  ========  ======  ====  =====

Every block works at every crossing, and every row is met but the printed
power-down current at ff and 125 C, where the leakage of 25.6 to 27.9 nA
exceeds the typical goal of 10 nA. The least phase margin is 70.1 deg, with
ss transistors against bcs resistors and capacitors at 3.3 V and 125 C. An
earlier run of this record found 55.1 deg with ff transistors against wcs
resistors and capacitors at 3.3 V and -40 C (11.15). That case is kept in
signoff/montane_therm.toml as the corner ff_wcs_cold, at which every row
of the sign-off is held. An earlier run with the power-down mode found
RANGE at DVDD/2 unresolved at ff, 3.6 V and 125 C (11.33).

10. The drawn core
==================

``make layout`` runs layout/ptat_core.py, a gdstk script that takes every
size from its SIZES table and writes build/gds/ptat_core.gds. N1 sits at the
centre of a 3x3 common centroid with the eight N2 units around it and a ring
of dummies. Each unit is drawn as two halves with a VSS tie strip between
them, so that no N+ lies more than 20 um from a tie. N4's six units form an
array with dummies at both ends. M1's eight units share one isolated p-well,
a hole in an NWell ring over nBuLay with the ring on VDD and a p-tap on VTS.

The following figures come from ``signoff run signoff/ptat_core.toml`` and
``python3 -m montane.layout_rules build/gds/ptat_core.gds`` on this layout.

============================  ==========================================
Item                          Result
============================  ==========================================
Cell area                     61,442 um2
DRC (KLayout deck)            clean
LVS (netgen)                  match
Wiring capacitance            3,025 fF
LU.b, worst N+ to tie         11.73 um, no portion over 20 um
Wide-metal spacing            no violation
Planted fault                 M1's well without nBuLay, caught by LVS
============================  ==========================================

Magic extracts no well junction, so M1's p-well to its NWell ring is
estimated with the kit's dpwdnw model on the drawn hole of 13.08 um x
42.26 um (552.8 um2, 110.7 um of perimeter). Across VDD - VTS of 1.59 to
3.12 V it gives 321 to 379 fF at -40 C and 333 to 401 fF at 125 C. Every
bench carries 400 fF from VTS to VDD in its place.

11. Design failures
===================

11.1 Unequal finger widths of N3 and N4
    The first core had N4 units 0.3 um wide and N3 3 um wide in one finger.
    The narrow-width shift of VT and of its temperature coefficient entered
    through the triode device, and the slope was 0.89 mV/K with a residual of
    6.7 C. N3 and N4 now share their finger width.

11.2 Buffer pair with its well on the tail
    With the pair's well on the tail node the input devices left saturation at
    0.3 V input at ff, and the loop gain fell to 51 dB. The well is on VDD,
    where body effect lifts the pair's gate-source voltage and the gain stays
    above 108 dB (scratch runs of the buffer alone).

11.3 Device vectors in a DC sweep
    A device current such as @n.xdut.xcore.xn1.nsg13_hv_nmos[ids] is kept
    at the last sweep point only, unless it is saved before the sweep. The
    first transfer deck printed a constant core current. Every deck now saves
    the device vectors that it prints.

11.4 Single-point temperature sweep
    A DC temperature sweep of one point gives scalars, which cannot be indexed,
    and the spread deck failed in every sample. A sweep down from the hot end
    now starts at least 5 K above the corner's temperature, so it always holds
    two points or more.

11.5 Trim residual and high-gain window of the first core
    Early sizings of the first core left the wide residual at 2.2 to 3.7 C or
    the high-gain output at 1.86 V. The overdrive of N4 bends with
    temperature and carries a positive intercept. N3 was lengthened, which
    met both rows at every corner.

11.6 Narrow M1 units and spread
    A first cut of the first core used M1 units of 1.3 um2, and the
    untrimmed 3 sigma reached 8.3 C. Each enabled M1 set now holds 81 um2.

11.7 Fingers outside the model's range
    The first core took about a quarter of its wide slope from the narrow-width
    drift of 0.15 um and 0.20 um fingers, which the model only extrapolates.
    M1 at 0.30 um moved the slope ratio from -2.7 to +16.0 %. Every finger now
    lies inside the range, the slope comes from a, the N4 unit counts and
    M1's current density, and the test command checks every netlist with
    ``python3 -m montane.device_range``.

11.8 Untrimmed spread on 100 samples
    The first core's 3 sigma was 7.0 C on the 30 locked seeds and 8.6 C on
    100. The error tracked the core current. N1/N2 units went from 480 to
    1440 um2, the N3/N4 fingers to 0.5 um and the M1 sets to 81 um2, and the
    core current rose to about 1 uA at 27 C (section 7).

11.9 Nulling resistor that follows the supply
    A triode NMOS with its gate on VDD fell to 41.5 kohm at ff, 3.6 V and
    -40 C, and the phase margin to 59.7 deg. The nulling resistor is an rhigh
    resistor of 1 um x 70 um.

11.10 RANGE without a defined state
    At RANGE = 1.5 V the first circuit drew 97.6 uA and gave 0.19 V. A
    pull-down of sixteen 0.35 um x 10 um segments and a Schmitt trigger of
    10 um gates now hold the pin and the switches.

11.11 VTD cascode out of saturation
    At ss, 3.0 V and 70 C in the high-gain range the VTD cascode had VDS
    0.185 V against VDSAT 0.201 V. G = 2 lowers VTD, and the cascode bias
    device of two 0.5 um x 10 um segments lowers VBC. The cascode now keeps
    0.110 V.

11.12 Operating points at the cold end
    Newton, gmin and source stepping all failed at ss and -40 C, and
    ngspice's 10 us transient fallback gave an unsettled point, which read as
    a wide residual of 11.2 C. Section 5 gives the method that replaced it.
    Nodesets of the loop's nodes did not make the operating point reliable,
    and a nodeset taken in one range broke the other.

11.13 gmin on the extracted core
    With some 800 finger devices the default gmin of 1e-12 S moved VTD by
    0.7 mV along the sweep and the extracted wide residual to 2.09 C at
    ff_hot. gmin is 1e-15 S in both configurations.

11.14 AC operating point of the drawn core
    Forcing the stability bench's operating point from a 500 us power-up
    transient failed with a time step too small at tt on the resized core,
    and Newton with gmin and source stepping ran past the sign-off's
    30-minute limit in the high-gain range at tt. Nodesets of ten loop nodes
    did not help. Nodesets of every node from the sweep's last point gave
    the operating point in seconds (section 5).

11.15 Pole of the nulling resistor and M6's gate
    With ff transistors against wcs resistors and capacitors at 3.3 V and
    -40 C the follower's margin was 55.1 deg in the wide range. There the
    rhigh resistor is at its highest, and with M6's 72 um2 gate it made a
    pole of a few MHz, while the low Miller zero held the loop gain near
    0 dB up to 3.9 MHz. Three changes were tried in scratch runs of the
    stability bench over every process corner with typical, wcs and bcs
    passives, at 3.0 and 3.6 V and -40, 27 and 125 C. A 1 um x 50 um
    resistor moved the worst case to bcs and 125 C at 57.9 deg, and a
    1 um x 35 um resistor gave 52.1 deg there. M6 and M7 at twice the width
    and current gave 34.4 deg at tt, wcs, 3.0 V and -40 C. M6 at the same
    W/L on an 8 um x 1 um gate gave at least 70.0 deg, and the buffer keeps
    that size (section 8).

The figures of 11.16 to 11.22 come from scratch runs of the model's block
decks and of ``signoff sim signoff/montane_therm.toml model`` at the corner
named, before each fix.

11.16 One charge-based law for N3 and N4
    At tt and 25 C the first model fitted VT0, n, beta and a mobility term of the
    charge-based law to each device's sweep at each temperature. N4 in
    saturation fitted within 0.13 %, but N3 in triode at VD3 left 0.4 to
    1 % in current over a window of 1.5 about its operating current, and n
    ran to values of 0.2 or 6. In the loop 0.1 % of current in N3 against
    N4 moves VTD by 0.6 mV, which is 0.3 C in the wide range. N3 and N4
    therefore enter the model as their own sweeps (section 12), and the
    square law's n_s, beta and VT are read from those sweeps where the
    devices run.

11.17 N4 read across its saturation knee
    With N4's sweeps at drains of 0.5 and 1.6 V and a straight line between
    them, the model's VTD was 56 mV high at 125 C, because at 0.5 V N4 is in
    triode when hot (VDSAT near 0.6 V). The VTD branch is now swept as one
    block, the range's M1 units over its N4 units, so N4 sees VTS as its
    drain.

11.18 Impact ionization in N5
    At ff and -40 C the mirror's input leg carried 0.06 % more than N3. The
    difference is the impact-ionization current of N5's drain to the
    substrate at 1.8 V of VDS, which grows as the device cools and shrinks
    in the high-gain range, where VTD and N5's source are higher. A model
    with N5's source current as the mirror's input missed by 0.3 C at
    ff_hot. The mirror's block run now holds N5 as a transistor with N2's
    current drawn from its source. The same term moves with the supply,
    which brought the model's supply shift from 0.03 C to 0.15 C at ff_hot,
    against 0.16 C on the transistors.

11.19 The drain term of N2
    VD3 depends on how far N2's drain sits above N1's. A drain term taken
    from N1's own sweeps at N1's current left VD3 0.03 to 0.06 mV high in
    the high-gain range, and the same term at an N2 unit's current left it
    0.05 mV low. Either gave 0.24 to 0.32 C at ff_hot. The pair block now
    sweeps N2's drain from 0.3 V below the common gate to 1.0 V above it and
    the model reads VD3's change from there, which brought VD3 within
    0.012 mV at every corner.

11.20 Fit windows on coarse sweeps
    At ss_cold the subthreshold fit found 3 points between 1 and 100 nA,
    as N1's sweep started at 0.1 V, and with 1 C steps the pair's fit found
    fewer than 3 points in its window of 1.1 about the operating current.
    N1's gate sweep now starts at -0.2 V, and the pair's fit takes the five
    nearest points when its window holds fewer.

11.21 Stand-in sources below 0 C
    The pass-2 sources first followed temperature through pow(temper, k).
    ngspice's pow() takes no negative base, so below 0 C the stand-in
    current fell and the mirror's output into N1 read 0.21 uA against
    0.79 uA at -40 C. The polynomials are now written in Horner form.

11.22 Noise operating point under Sparse
    With Sparse in place of KLU the noise run found no operating point at
    tt. Gmin and source stepping and the 500 us transient all failed and
    left NaN on every node. The run now starts from nodesets of every node,
    written by a sweep from the hot end, and the bench fails unless its
    VOUT lies within 2 mV of the transfer's.

11.23 Merged narrow fingers
    The first merge of the extracted core made every group of parallel
    fingers one instance with m copies. The kit draws w and l once per
    instance, so N3's sixty 0.5 um fingers shared one width draw, and the
    untrimmed spread on 300 samples had a sigma of 2.03 C against 1.65 C on
    Magic's netlist. Fingers narrower than 1 um now stay apart, which gave
    1.83 C (section 13).

11.24 Datasheet curves on the merged netlist
    The curves script took a run's core as extracted only where signoff's
    cells file named Magic's netlist, so after the merge it refused every
    run of the drawn core and drew no curve. It now takes either of
    signoff's two headers for an extracted core.

11.25 Cells of the routed readout
    The Montane-therm architecture (section 7) budgets the readout at 3,000
    cells. The routed block of the stock flow holds 3,924 logic cells,
    against 2,849 in the Yosys count on the typical library. The kit has no flip-flop with an enable and none
    without a reset, so each of the trim store's 278 held bits costs a
    flip-flop and a hold multiplexer. Liberty's fanout limit of 8 adds
    about 340 buffers on the reset, the range select and the register
    port's bits, and the flow adds 70 port buffers and a clock tree of 113
    buffers. Three attempts are recorded in the following table, from
    scratch runs of the flow with flow/config.mk varied. The third feeds the
    flow the netlist of ``make synth`` in place of its own synthesis. The
    row readout_cells stays in signoff/pending with the product's 3,924.

    ==================================================  ===========  =====  ===============
    Attempt                                             Synthesised  Final  Final taken
    ==================================================  ===========  =====  ===============
    1. stock settings, clock tree with dummy loads      3,688        3,987  routed
    2. area mapping, ripple adders, no dummy loads      3,679        3,924  routed
    3. the netlist of ``make synth`` through the flow   2,850        3,351  after the tree
    ==================================================  ===========  =====  ===============

11.26 Buffer switch into the input pair
    The first power-down plan pulled the first stage's output n1 to VDD.
    M1 then conducted backwards from its drain, and 30 uA flowed from VDD
    in power-down. The switch now pulls n1 to VSS, which also holds M6 off.

11.27 Ramped sources under the optran fallback
    In the bench range_open the high-gain reference took a fresh operating
    point at 60 C, the upper trim point. Newton, gmin and source stepping
    failed there, and signoff's optran fallback ran its transient with
    every ramped source at its value at t = 0, which is 0 V. It returned a
    stopped core on a supply of 0 V. running_point.spice now sweeps from the
    hot end on the trim points' grid, and it sets the deck's parameter
    dc_ref while it sweeps, which starts every ramp at its final value.
    The fallback's transient itself then stopped with a timestep too small
    in the faulted transfer at ff_wcs_cold. Ramping the supplies in that
    transient mended it, but a fallback taken inside a DC sweep then
    returned every node at 0 V, and the high-gain sweeps at tt and ss_cold
    read a stopped core. The supplies stay stepped, and the tighter time
    step of 11.34 lets the transient complete.

11.28 Pull-up cut of the start-up
    The power-down cut of the start-up's pull-up stack was first placed at
    the VDD end. In power-down the stack drained into kill, and at wake-up it
    recharged one 10 um segment after another. With DVDD falling in 10 us,
    100 us and 1 ms at tt, ss_cold and ff_hot, seven of nine transients
    stopped with a timestep too small in that wave, and the bench dvdd did
    at ff_wcs_cold. The following table gives the placements tried, from
    ``signoff sim`` of the benches transfer, dvdd and wake, and later of
    power_up_slow, power_up_fast, kickback, headroom, range_open and
    range_step, at the four corners.

    ==============================================  ==================================================
    Cut                                             Result
    ==============================================  ==================================================
    1. PMOS at the VDD end                          wake stopped at wake-up at -40 C at every corner
    2. the stack's gates on pd_h                    wake stopped at tt, -40 C, dvdd at ss_cold and ff_wcs_cold
    3. PMOS at the kill end, well on VDD            the transfer's DC sweep failed at ff_hot and -35 C
    4. PMOS at the kill end, well on its source     power_up_slow stopped at every corner at -40 C
    5. NMOS at the kill end, gate on pd_b           six runs failed, each mended by 11.30 and 11.31
    ==============================================  ==================================================

    The fifth keeps the stack at VDD in power-down, so nothing recharges at
    wake-up, and its NMOS passes kill's low level with the stack's full
    drop.

11.29 Loss of DVDD in power-down
    The DVDD-presence detector pulls its node up only by the leakage of two
    off PMOS devices. With DVDD removed in 1 us while PD and RANGE were
    high, the sensor was still powered down 100 us later at tt. The review
    (design review, section 6, P1) found 0.63 ms at ff and 125 C and over
    20 ms at tt and at -40 C. The row dvdd_loss_settling took the three
    attempts in the following table, each from ``signoff sim`` of the bench
    dvdd at the four corners.

    ==================================================  ==============================================
    Attempt                                             Result
    ==================================================  ==============================================
    1. leakage pull alone                               not settled within 100 us at tt
    2. edge mirror of 0.22 pF and a keeper              7.7, 10.1, 6.5 and 7.7 us, but its node failed
                                                        DC sweeps at the ff corners (11.32)
    3. edge mirror of 1.0 pF with a leaker on its node  11.8, 17.7, 10.4 and 11.1 us, but supply ramps
                                                        stopped in four benches (11.32)
    ==================================================  ==============================================

    The times are at tt, ss_cold, ff_hot and ff_wcs_cold. Neither edge
    mirror left the other benches able to run at every corner, so the
    design keeps the leakage pull and the keeper of the second attempt, and
    the row stays in signoff/pending with its figure. The datasheet asks
    that PD and RANGE fall before DVDD is removed.

11.30 Supply without decoupling
    Every bench fed VDD and DVDD through 1 ohm with no capacitance. At the
    fast edges of the DVDD-presence detector and of wake-up, Newton failed
    on the VDD node and transients stopped with a timestep too small, in
    three of nine runs of ``make dvdd-fall`` with the edge mirror of 11.29. With
    100 pF the slow supply ramp of power_up_slow still stopped at some
    corners. Each bench now carries 1 nF of decoupling on VDD and on DVDD,
    1 ns with the 1 ohm, which moves no figure of a bench whose events take
    microseconds.

11.31 MIM capacitor on the shifter's latch
    The level shifter's latch first came up cleared through a 40 fF MIM
    capacitor on its output. With it, Newton failed at the first point of
    several DC sweeps, the transfer at ff_hot and the power-up references at
    tt and -40 C among them, and the optran fallback's transient stopped
    with a timestep too small. An NMOS gate of 10 um x 4 um takes its place,
    and the same runs converge.

11.32 Node of the edge mirror
    The edge mirror of 11.29 copied the displacement current of a
    capacitor from DVDD through a PMOS diode into the detector's node. At
    rest the diode's node y carried only leakage, and Newton failed on it at
    the cold end of DC sweeps at the ff corners, in kickback, power_up_fast,
    power_up_slow and wake. A 1 Gohm stand-in from y to VDD mended all of
    them. A leaker of twenty 0.3 um x 10 um segments then tied y to VDD
    while the detector read DVDD present, with the capacitor grown to
    1.0 pF and the copy to eight times. With its gates on the detector's
    node their charge pulled the node 0.12 V below VSS as y fell, so they
    hung on the buffered output. That mirror fired during every supply
    ramp, and the ramps of kickback, power_down, power_up_fast and
    power_up_slow stopped with a timestep too small at several corners. A
    keeper of two segments had first left a floating node between them,
    which was pumped above VDD. The keeper is one device.

11.33 RANGE at the shifter's threshold
    The first range_ctl took the shifter's output straight into its NOR
    gate. ``make crossings`` held RANGE at DVDD/2 at ff, 3.6 V and 125 C
    with bcs passives, where the pin stands at the shifter's threshold. The
    shifter's output sat at 1.98 V, both selects were half on, the core
    stopped at 0.04 uA with the start-up injecting, and 101 uA flowed.
    range_ctl now takes the shifter's output through an inverter of long
    devices, so three gain stages stand before the switches, and that
    crossing gives the wide range with 19.0 uA.

11.34 Time steps of the whole circuit
    With the level shifters, the detector and the Schmitt trigger in the
    circuit, transients stopped with a timestep too small on the VDD node
    during supply ramps, in one to three runs of a whole sign-off. The
    point moved with any change of the netlist, and even with the set of
    saved vectors, and each single cure tried on one run, a smaller step or
    another method, passed that run alone. The configuration sets trtol to
    1 in place of 7, which bounds each step by a tighter estimate of its
    error. Both stopped runs then completed, at some 10 % more CPU, and the
    power-down, wake and kick-back figures at tt moved by at most 0.2 %.

12. The model
=============

The model (model/) predicts VOUT against temperature in both ranges from
block runs that the command bench ``model`` makes at the corner through the
sign-off's header and netlist. It solves the core loop at each temperature:

* VD3 = Vt [F^-1(k_g I / Is) - F^-1(I / (8 Is))] + E(VD2 - VD1), with F the
  charge-based inversion function, Is the specific current of one N1/N2
  unit and E the VD3 that N2's drain adds as it rises above N1's drain.
* I = I_N3(VTD, VD3), from N3's own sweep at six drain voltages.
* k_v I = I_branch(VTD) and VTS = VTS_branch(VTD), from the sweep of the
  range's M1 units over its N4 units.
* VOUT = VTS + Vos.

I is the current of N2 and N3. k_g and k_v are the mirror's ratios into N1
and into the VTD branch over I, and Vos is the buffer's offset. All three
come from a second block run of the mirror bank, start-up, buffer and N5 around
sources that follow the first solution in temperature. The slope factor n
comes from the subthreshold slope of an N1/N2 unit between 1 and 100 nA.
In the strong-inversion limit with ideal mirrors and buffer the loop reduces
to Vov = n_s f(a) Vt ln 8 with a = k_v beta_3 / (G beta_4), and the tests
check that limit to 1e-9. The square law's VT, n_s and beta are read from
the N3 and N4 sweeps where the devices run, so they carry the square law's
failure at low overdrive when cold, and M1's level shift m = VTS - Vov is
read from the branch sweep.

The bench prints agreement_c, the largest difference between the model's
VOUT and the whole circuit's over both ranges, through the transistors' trim
slope. The following table gives the fitted parameters at 27 C, linear
between the 25 and 30 C points, from the model bench in
``signoff run --release signoff/montane_therm.toml``. a is the effective
ratio k_v beta_3 / (G beta_4) and I the core current in the wide range.

===========  ======  ======  =======  =======  =========  =========  ===========
Corner       n       n_s     a wide   a high   m wide     m high     I (uA)
                                               (mV)       (mV)
===========  ======  ======  =======  =======  =========  =========  ===========
tt           1.381   1.450   4.280    9.379    11.8       -14.8      0.985
ss_cold      1.388   1.461   4.282    9.419    10.4       -25.5      0.934
ff_hot       1.374   1.439   4.276    9.317    14.0       -4.2       1.043
ff_wcs_cold  1.374   1.439   4.275    9.317    14.0       -4.2       1.042
===========  ======  ======  =======  =======  =========  =========  ===========

The model's supply shift comes from the second block run at 3.0 and 3.6 V.
It is 0.09 to 0.15 C in the wide range, against 0.10 to 0.16 C of the
supply row on the transistors, and most of it is N5's impact-ionization
current, which follows the mirror's input voltage (section 11.18).

The long records run the bench with 1 C steps and then read its fitted
points (``make model-records``). The following table gives the two-point
trim residual of model and transistors in 1 C steps, trim at 0 and 100 C
wide and at 10 and 60 C high gain.

===========  ==========  ==========  ================  ==============
Corner       Range       Model (C)   Transistors (C)   Agreement (C)
===========  ==========  ==========  ================  ==============
tt           wide        1.302       1.398             0.066
tt           high gain   0.332       0.327             0.052
ss_cold      wide        1.238       1.326             0.061
ss_cold      high gain   0.330       0.324             0.068
ff_hot       wide        1.480       1.524             0.046
ff_hot       high gain   0.345       0.330             0.055
ff_wcs_cold  wide        1.471       1.515             0.050
ff_wcs_cold  high gain   0.345       0.329             0.060
===========  ==========  ==========  ================  ==============

The transistors' figures here differ from the transfer row by up to 0.02 C.
The 1 C and 5 C sweeps land 25 uV apart at the 100 C trim point, which is
inside the simulator's reltol of 1e-4.

The mismatch terms take the kit's Pelgrom coefficients on the device areas
of the schematics (model/mismatch.py) and enter the solved model through
its sensitivities. 1,000 samples at tt give an untrimmed error at 27 C in
the wide range with a mean of -0.09 C and a sigma of 1.55 C, so mean and
3 sigma span -4.73 to +4.55 C. The following table gives each term's sigma
at 27 C in the wide range.

=======================================  ==========
Term                                     Sigma (C)
=======================================  ==========
VD3 (N1 against N2, VT and beta)         0.797
Mirror ratio into the VTD branch         0.783
VT of the enabled N4 units               0.609
VT of the enabled M1 units               0.428
Mirror ratio into N1                     0.335
Buffer offset (input pair)               0.293
VT of N3                                 0.278
beta of the enabled N4 units             0.127
beta of N3                               0.108
=======================================  ==========

The model leaves out the buffer's load mirror, the cascodes and N5, which
is where its sigma falls short of the transistors' 1.65 C on 100 samples
(section 7). Mismatch moves the trimmed residual little. Over the 1,000
samples the wide residual is at most 1.343 C and the high-gain residual
at most 0.340 C.

Noise comes from .noise of the whole circuit at the corner's temperature in
the wide range, with Sparse in place of KLU and the operating point held by
nodesets from a sweep. The output at the sampling capacitor is integrated
from 1 Hz to 100 MHz, which holds the buffer's closed-loop band and the
switch's pole. The figure is an estimate, since ngspice's devices make no
noise in a transient. In ``signoff run --release
signoff/montane_therm.toml`` it is 228 uV rms at tt and 27 C, or
0.126 C rms through the wide slope, and 219 to 245 uV rms (0.120 to
0.135 C rms) at the other corners, each at its own temperature. The density is
about 600 nV/sqrt(Hz) from 200 Hz to 50 kHz and falls above, and flicker
noise rises below 200 Hz.

That run also gives the model's agreement as 0.052 to 0.066 C over the four
corners, the model's slope ratio as -1.96 to -1.17 % against -1.95 to
-1.22 % on the transistors, and its wide slope at tt as 1.818 mV/K. With the
fitted n_s and a, the closed form n_s f(a) Vt ln 8 gives 2.09 mV/K at tt.
In the run of ``make model-records``
VOV itself rises by 2.14 mV/K between 0 and 100 C at tt, since m falls by
0.32 mV/K, so the closed form with the fitted n_s and a falls 2.5 % short
of VOV's slope in the wide range.

13. Merged extraction and the cost of sign-off
==============================================

``make extracted`` draws the core, writes Magic's netlist with ``signoff
extract`` and merges its parallel fingers with ``python3 -m montane.merge``
into build/extracted/ptat_core_merged.spice. Every row of both
configurations simulates the merged netlist. Signoff's pex check matches it
against the schematic and finds all of Magic's wiring capacitance in it
(section 10). The following table gives the core in the two netlists.

================================  ======  ======
Item                              Magic   Merged
================================  ======  ======
MOS devices                       975     107
of which shorted dummies          176     0
Capacitors                        131     131
================================  ======  ======

A group of parallel fingers becomes one instance with the finger's w and l
and m set to the finger count. Its ad, as, pd and ps are the means over
the group, and a finger with drain and source swapped counts its drain
junction on the group's source side. The fingers carry pre_layout = 0, so
the kit's fringe term, which it divides by ng, is zero, and each finger
other than a dummy gives its own as, so the kit takes the junctions as
given. ng does not serve, since the kit's sg13_hv_nmos sets one finger's
gate resistance and bulk resistors of 0.002 ng/w for the whole instance.
In scratch runs at 125 C, N2's 576 fingers as one instance of ng = 576
had a gate resistance of 35 ohm, where 576 fingers of 43.8 ohm in parallel
have 0.08 ohm, and 6.19 pF at the N3 end of N2 against 11.02 pF for the
separate fingers. With m the
whole core agreed with Magic's netlist within 4e-7 in every port current
and every port capacitance at 1 MHz, at -40, 27 and 125 C in both ranges
(scratch runs). ``python3 -m pytest tests/test_merge.py`` checks eight
fingers of both orientations against their merged instance in the same way.

The kit draws w and l once per instance, 3 nm each, while the VT and
mobility draws scale with the area of the whole instance. m copies therefore
share one width and one length draw. With N3's 0.5 um fingers merged as
well, the untrimmed spread at tt on 300 samples had a sigma well above that
of Magic's netlist on 100 samples (section 7). Fingers narrower than 1 um
therefore stay apart, which keeps N3's 60 fingers as drawn. The following
table gives the spread runs behind that rule, from ``signoff sim
signoff/montane_therm.toml spread --corner tt --samples N`` and from a
scratch copy of the spread deck that sets the VT and mobility draws to
zero. ``-D core_netlist=`` runs Magic's netlist.

=============================  ==================  =======  ========  =========
Netlist                        Draws               Samples  Mean (C)  Sigma (C)
=============================  ==================  =======  ========  =========
Every finger merged            all                 300      -0.03     2.03
Merged, under 1 um apart       all                 300      -0.05     1.83
Merged, under 1 um apart       all                 100      -0.07     1.87
Merged, under 1 um apart       w and l only        100      0.00      0.53
Magic's                        w and l only        12       -0.11     0.46
=============================  ==================  =======  ========  =========

The width and length draws of the merged netlist exceed Magic's by less
than their own sampling error, and in root sum square with the other
draws they raise the sigma by about 0.02 C. The 30 fixed seeds of the
spread row draw other numbers on the two netlists, which hold other
instances, and the row's mean and 3 sigma scatter by about 0.8 C from one
set of 30 draws to another.

At ff_hot on Magic's netlist the default gmin of 1e-12 S moves VTD by up
to 0.25 mV along the wide sweep and the wide residual from 1.541 to
1.663 C. These figures come from ``signoff sim`` at ff_hot on scratch
copies of the configuration and of the transfer deck that also write VTD,
one for each gmin, with ``-D core_netlist=`` for Magic's netlist. On the
merged netlist the two values of gmin give the same VTD within 1 nV and
the same figures. gmin stays at 1e-15 S, which runs on Magic's netlist
still need.

The following table gives each bench's CPU time at tt, with every
temperature of the bench, and the number of such runs in ``signoff run
signoff/montane_therm.toml``. A bench runs at four corners, twice as many
where a fault reruns its row, and the spread row runs 30 samples at tt. The
Magic column comes from ``signoff sim signoff/montane_therm.toml BENCH
--corner tt`` before the core's extracted key was set, the model with
``-D core_netlist=``, and the spread from 12 samples of the scratch run
above. The merged column comes from ``signoff sim
signoff/montane_therm.toml BENCH --corner tt -j 1`` with the sweeps of this
section's last paragraphs. Other runs shared the machine during both sets.

==============  ====  ===========  ============  ===========  ============
Bench           Runs  Magic (s)    Merged (s)    Magic, full  Merged, full
                                                 run (min)    run (min)
==============  ====  ===========  ============  ===========  ============
kickback        4     652          60.0          43.4         4.0
range_step      4     773          39.6          51.6         2.6
power_up_slow   4     467          46.3          31.2         3.1
power_up_fast   8     370          29.6          49.4         3.9
spread          1     2027         334           33.8         5.6
supply          4     146          12.1          9.7          0.8
range_open      4     132          13.9          8.8          0.9
model           8     95           28.6          12.7         3.8
idd             1     62           8.1           1.0          0.1
stability       4     52           6.6           3.4          0.4
transfer        8     47           6.6           6.3          0.9
headroom        4     41           6.7           2.7          0.4
all                                              254          26.7
==============  ====  ===========  ============  ===========  ============

The model bench gains least, since its block runs take the core's devices
from the schematic. signoff/ptat_core.toml runs the transfer bench at three
corners besides.

The following table gives every locked row's figure at tt on Magic's
netlist and on the merged one, and a tenth of the row's margin at tt. The
Magic column comes from the runs above and, for the spread row, from
``signoff run --release signoff/montane_therm.toml`` on the same seeds. The
merged column comes from ``signoff sim signoff/montane_therm.toml BENCH
--corner tt -j 1``, with the five decks that the next paragraphs change
taken as they stood, from a scratch copy of the configuration.

=====================  ==============  ========  ========  ===============
Row                    Limit           Magic     Merged    Tenth of margin
=====================  ==============  ========  ========  ===============
trim_wide (C)          at most 2.0     1.4154    1.4153    0.058
trim_high_gain (C)     at most 1.0     0.32760   0.32752   0.067
slope_ratio (%)        -5 to 5         -1.6975   -1.6975   0.33
spread (C)             -8 to 8         -4.24     -5.97     0.38
gain_typical (mV/K)    1.65 to 2.05    1.8180    1.8180    0.017
window_low (V)         at least 0.30   0.52441   0.52441   0.022
window_high (V)        at most 1.70    1.50693   1.50693   0.019
range_settling (us)    at most 20      15.780    15.780    0.42
buffer_phase_margin    at least 60     96.68     96.68     3.7
(deg)
power_up_fast (us)     at most 50      11.435    11.435    3.9
power_up_slow (us)     at most 50      0.0194    0.0197    5.0
supply_shift (C)       at most 1.0     0.12869   0.12869   0.087
supply_current (uA)    at most 20      12.021    12.021    0.80
model_agreement (C)    at most 0.3     0.06598   0.06594   0.023
=====================  ==============  ========  ========  ===============

Every row but spread moves by less than a thousandth of its margin. The
spread row moves with its draws, as the spread runs above show. The
project's own rows move by at most 0.0004 us (kickback_settling), and
range_open_error and range_mid_defined stay under 3e-6 C.

The power-up, kickback and range-step decks took each range's trim slope
from a sweep of 100 to 0 C (60 to 10 C in the high-gain range) and its
running output from a second sweep down from the hot end, which at -40
and 0 C passed the same points again. benches/running_point.spice now does
both for these decks and for range_open's high-gain reference. Where the
corner's temperature lies on the trim points' 5 K grid, one sweep from the
hot end runs on past the lower trim point and gives both. Elsewhere, as
for range_open at tt, the slope keeps a sweep of its own. The slope from
the continued sweep is 1.81804 mV/K at tt, the transfer row's gain,
against 1.81828 mV/K from a sweep started at 100 C. Since the slope only
sets each bench's 1 C or 0.2 C band, the settling times move by 0.6 ns or
less. The following table gives the figures that moved, on
the merged netlist at tt, from the runs above.

=========================  =======  ===========  ===========
Figure                     T (C)    Two sweeps   One sweep
=========================  =======  ===========  ===========
power_up_fast.settle_us    -40      8.6865       8.6867
power_up_fast.settle_us    125      11.4346      11.4349
power_up_slow.settle_us    125      0.01972      0.02025
kickback.settle_us         -40      3.6205       3.6207
kickback.settle_us         70       4.2806       4.2809
range_step.settle_us       70       15.7800      15.7802
=========================  =======  ===========  ===========

The power-up decks differ only in their ramp and time step. Each sets
t_ramp and t_step and includes benches/power_up.spice, which holds the
circuit and its control. In the slow ramp's run at 125 C the wide range's
VOUT stands 1.0045 C above its final value when the ramp ends, so it
enters its band 0.020 us later and stays there. That figure is the
settling time in us, which the bench's as_printed entry tells signoff.

Each fault is aimed at the shortest bench that catches it through its
row. range_open runs shorter than power_up_fast, but with the start-up
pull-up off it missed its rows at tt only, where the dead output drifts,
and met them at the other three corners, so startup_pullup_off stays on
power_up_fast. The N4 faults build with ``make extracted``, and
m1_well_without_nbulay with ``make layout``, since signoff extract refuses
a drawing that fails LVS.

``time signoff run signoff/montane_therm.toml`` took 3 min 28 s on the
machine's eight cores, with 23.2 min of CPU. Its spec check took 150 s and
its four faults 57 s. Every row but the flow's three pending rows met its
limit at every corner, and each fault was caught. ``time signoff run
signoff/ptat_core.toml`` took 11 s and ended SIGNOFF PASS.

14. The readout
===============

The readout's RTL is four modules in rtl/. readout.sv holds the register
file, the CRC check and the commit sequence. readout_reset_sync.sv releases
the asynchronous reset on the clock, readout_trim.sv holds the staging and
active trim sets with the sequential divider that computes each range's
gain, and readout_word.sv holds the averaging, the blanking and the one
sequential multiplier that serves the word. The datasheet (section 10)
gives the ports, registers and arithmetic.

``python3 -m montane.logic``, the bench ``logic``, writes a command
stimulus, runs benches/logic_tb.sv on the RTL in Icarus, and replays the
log through the double-precision reference of model/readout.py. The
testbench's ADC samples 600 clocks before each conversion's adc_valid. A
sample taken while pd is high reads code 0, and one taken within 390 clocks
of reset, a range change or the fall of pd reads code 4095, so a
conversion that blanking should have dropped gives a word far off. The
following table gives each kind of case and the checks that it made in the
run of ``signoff run signoff/montane_therm.toml``, where logic_bench and
logic_reset were both 0.

============  =======  ==========================================================================
Kind          Checks   Cases
============  =======  ==========================================================================
reset         171      reset values, no word while blanked, blanking from reset
store         67       a pattern written to registers 0 to 10 and read back, read-only registers
transfer      715      the model's transfer at tt in 1 C steps, averaging 1, 4 and 64
coefficients  1477     k2 and k3 at full scale of both signs over the clamp
mismatch      1001     20 model mismatch samples at tt, each trimmed on its own codes
codes         24576    every code of the 12 bits in both ranges, TEMP and STATUS read
blank         173      range changes, power-down and CTRL writes while averaging
staging       12       trim writes while converting, a commit while converting, writes while busy
flip          292      every bit of a committed set and of its CRC flipped, each refused
window        52       commit windows at their bounds, mixed LO and HI pairs, a good re-trim
latency       6138     a word within 200 clocks of each completed average
outputs       66       range_hg and pd against the CTRL bits last written
blanked       56       conversions dropped by blanking, which may give no word
powered_down  10       conversions dropped while pd is high
untrimmed     6        conversions dropped with no committed trim
busy          1        conversions dropped while a commit is busy
============  =======  ==========================================================================

Each word must lie within 0.02 C of the reference where the reference's
T_lin lies inside the clamp, and be 0x8000 or 0x7FFF with out_of_range
set and no temp_valid outside it. Averages within 0.001 C of the clamp's
edges are taken either way. The reset test holds reset for some clocks at
the start and in the middle of the run and counts every output bit that is
X or Z during and after reset. The longest word took 115 clocks from its
last conversion.

The planted fault tests/faults/curvature_ranges_swapped.patch corrects each
range with the other range's k2 and k3. In the same run it failed 8,052
checks of logic_bench.

A Yosys synthesis on the kit's typical library (``make synth``) gives 2,849
cells. The routed block's count is in section 16.


15. Accuracy of the word
========================

``python3 -m montane.readout``, the bench ``readout``, measures the
product's temperature word from the transistors at each corner. It sweeps
the whole circuit with the core extracted over both ranges in 5 K steps,
runs the output noise at the ADC's sampling capacitor at the ends and the
middle of each range, and converts the sweep with the 12-bit ADC of the
datasheet (section 10.1). The noise below 781 Hz, half the rate of words of
16 conversions 40 us apart, is drawn once a word and held for its
conversions, since flicker noise does not average out within a word. The
rest is drawn for each conversion. Both parts come from a generator with a
fixed seed and are interpolated in temperature between the noise runs.
The tester's trim averages 256 conversions at each trim temperature. The
readout's RTL in Icarus then reads the same codes twice, once with the
curvature coefficients at their reset values and once with k2 = k3 = 0,
16 conversions a word.

The following table gives the worst error of the word at each corner, from
the readout rows of ``signoff run signoff/montane_therm.toml``. The last
two lines take the sweep's codes without noise through the double-precision
formula, rounded by the ADC and unrounded.

======================================  ======  =======  ======  ===========
Figure (C)                              tt      ss_cold  ff_hot  ff_wcs_cold
======================================  ======  =======  ======  ===========
Wide, corrected                         0.086   0.180    0.141   0.141
High gain, corrected                    0.070   0.086    0.070   0.070
Wide, trim only                         1.430   1.359    1.531   1.523
High gain, trim only                    0.328   0.336    0.320   0.320
Wide, no noise, ADC rounding            0.203   0.195    0.219   0.219
Wide, no noise, no rounding             0.078   0.188    0.102   0.102
======================================  ======  =======  ======  ===========

The output noise is 245 to 253 uV rms in the wide range and 339 to 359 uV
rms in the high-gain range, the largest of each range's three noise runs.
At ss_cold the worst error, -0.180 C at -40 C, is the correction's own
mismatch to that corner's bend. At the other corners the bend leaves 0.08
to 0.10 C, and noise and rounding add the rest. Noise dithers the ADC's
rounding, so the word of 16 noisy conversions lies closer than the
rounded noise-free code.

``make readout-mismatch`` runs the bench on 20 mismatch samples at tt.
The following table gives the spread of each sample's worst error, from
that run.

==========  ==============  ==============
Range       Corrected (C)   Trim only (C)
==========  ==============  ==============
wide        0.070 to 0.273  1.336 to 1.539
high gain   0.047 to 0.102  0.305 to 0.398
==========  ==============  ==============

The worst sample, seed 2, reads 0.273 C off at -40 C, where its unrounded
noise-free error is already 0.203 C. Mismatch moves the bend at the cold
end, which the fixed correction does not follow.

16. The readout through the stock flow
======================================

``python3 -m montane.flow``, the bench ``flow``, runs the kit's stock
OpenROAD flow on the readout with flow/config.mk and flow/readout.sdc. The
flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries, with CORNERS = slow fast, and synthesises on the typical one.
After the route, flow/report.tcl loads both libraries as corners, the SDC,
and the flow's own extraction of the routed nets, sets the 5 % derate
itself and prints the worst setup and hold slack of each corner, the
unrouted nets and the cells. The bench adds the detailed router's DRC
count. It then runs the logic bench's stimulus on the routed netlist with
the kit's cell models in Icarus, and on the RTL, and compares every word,
register read and control output of the two runs.

The SDC gives the host 8 ns of each 20 ns period on either side of the
block's ports, counted from the mean clock arrival at the block's
registers, and 0.2 ns of setup uncertainty. The reset input reaches only
the synchroniser and is bounded to one period. The clock tree is built in
clusters of 8 sinks, since Liberty's fanout limit of 8 binds the tree too,
and timing is repaired after the tree is built.

The following table gives the figures of ``make flow``.

=================================  =========  =========
Figure                             slow       fast
=================================  =========  =========
Setup slack, clk (ns)              1.238      2.788
Hold slack, clk (ns)               0.260      0.102
=================================  =========  =========

The route has no DRC violation and no unrouted net. The core is 308.6 um by
306.2 um (94,499 um2), 61.9 % filled by logic cells. On the routed netlist
the logic bench fails no check and finds no unknown output after reset,
and no word, read or output differs from the RTL's. Icarus ignores the
cell models' timing blocks, so that run is of zero delay.

The following table gives the routed block's logic cells by kind, from the
same run. Fill cells are left out.

==============================  =====
Kind                            Cells
==============================  =====
flip-flops                      497
clock-tree buffers              113
port buffers                    70
fanout buffers                  340
hold buffers                    6
inverters                       366
other logic                     2,532
total                           3,924
==============================  =====

In ``make flow`` the flow took 354 s on 3 threads, 280 s of it in the
detailed route, and the gate-level run took 206 s.

17. Control at logic levels and power-down
==========================================

17.1 Level shifters
-------------------

Each of RANGE and PD passes a level shifter (ip/level_shift.spice). An
inverter of 1.2 V devices on DVDD gives the pin's complement, and the pin
and its complement pull down the two sides of a cross-coupled latch on VDD.
The 1.2 V devices have the shortest gate, 0.13 um, since the halo makes
longer 1.2 V gates leak more (design review, section 6, P2). The latch's
NMOS devices of 2 um x 0.45 um hold 59 times the W/L of its 0.3 um x 4 um
PMOS devices, against the 7.4 times that the latch needs at ss, -40 C,
DVDD 1.08 V and VDD 3.6 V. An NMOS gate of 40 um2 on the output makes the
latch come up cleared while VDD ramps with the pin low. While the latch
reads low, four 0.35 um x 10 um segments hold an open pin low. A reset
input, driven by the DVDD-presence detector, clears the latch. At a pin
that stands at the latch's threshold one output sits between the rails,
so range_ctl takes it through an inverter of long devices (11.33).

17.2 DVDD-presence detector
---------------------------

The detector (ip/dvdd_detect.spice) holds its node lost low through an
NMOS of 2 um x 1 um whose gate is DVDD. Two off PMOS devices of 10 um pull
the node up by leakage alone, so no static path conducts in power-down. A
keeper of 0.3 um x 10 um holds the node high once it passes the first
inverter's threshold, so the node never rests between the rails, and the
NMOS overcomes the keeper when DVDD returns. The output lost_h clears both
level shifters. After power-up with DVDD absent, each latch comes up
cleared by its own load. A DVDD removed after power-up is answered only as
fast as the leakage charges the node (11.29).

17.3 Power-down switches
------------------------

PD high reaches the blocks as pd_h at VSS and pd_b at VDD levels. The
following table gives the switches and what each stops.

==============  ===========================  ===================================
Block           Switch                       Action
==============  ===========================  ===================================
range_ctl       NOR of range_b and pd_h      forces the wide select
startup         NMOS at the pull-up's foot   cuts the pull-up
startup         NMOS on kill                 holds the injectors off
startup         NMOS on g12 and on VTD       stop the core
mirror_bank     PMOS on ref                  holds the mirror off
buffer          NMOS on bias, PMOS on pb     stop both stages' bias
buffer          NMOS on n1 and on out        hold M6 off and VOUT at VSS
==============  ===========================  ===================================

The switches on g12 and VTD are 0.3 um x 2 um, long for leakage. With the
injectors they add 0.0071 nA of off-state current into g12 and VTD at
ff_hot, the largest over the transfer's sweep, against the start-up's
budget of 0.2 nA at ff and 125 C.

17.4 Figures at the corners
---------------------------

The following table gives the figures of the new benches at each corner,
from ``signoff run signoff/montane_therm.toml``. The power-down current is
the larger of RANGE low and high. The wake times are the worse of -40 and
125 C and of both ranges.

===================================  ======  =======  ======  ===========
Figure                               tt      ss_cold  ff_hot  ff_wcs_cold
===================================  ======  =======  ======  ===========
Power-down current, RANGE low (nA)   0.112   0.040    22.4    0.159
Power-down current, RANGE high (nA)  0.255   0.144    29.2    0.260
Pin current in power-down (nA)       0.013   0.002    0.138   0.027
VOUT in power-down (uV)              0.011   0.007    3.9     0.059
Wake-up (us)                         13.4    16.6     10.9    11.9
Wake-up, PD on the ramp (us)         11.7    14.7     10.2    10.9
Supply current, DVDD absent (uA)     9.21    7.07     11.1    8.04
Loss of DVDD in power-down (us)      100     100      18.1    100
===================================  ======  =======  ======  ===========

A loss time of 100 us means that the output had not settled within the
bench's window, so the row dvdd_loss_settling stays in signoff/pending
(11.29). The supply current with DVDD absent equals the wide range's with
DVDD up, so neither shifter nor the detector conducts.

17.5 Falls of DVDD
------------------

``make dvdd-fall`` runs the bench dvdd with DVDD falling in 10 us, 100 us
and 1 ms while PD and RANGE are high, at tt (3.3 V, 27 C), at ss with wcs
passives (3.0 V, -40 C) and at ff with bcs passives (3.6 V, 125 C). The
following table gives the time from the end of the fall to within 1 C of
the wide range's output. A time of 0 means that the sensor had settled
before DVDD reached 0 V, and 100 us that it had not settled within the
bench's window.

=========  =========  =========  =========
Fall       tt         ss, -40 C  ff, 125 C
           (us)       (us)       (us)
=========  =========  =========  =========
10 us      100        100        16.5
100 us     100        100        1.67
1 ms       100        100        0
=========  =========  =========  =========

Only the leakage at 125 C sets the detector within the window. With the
edge mirror of 11.29's second attempt the same
record settled every run within 12.6 us after the fall, and it stopped
with a timestep too small in one to three of the nine runs before the
keeper became one device and the benches' supplies gained decoupling
(11.29, 11.30).
