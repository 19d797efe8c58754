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
RANGE switches N4 units d to g and M1 units c to n at their gates.

The buffer's input is VTS, the source of M1, and not VTD itself. VTD still
carries the threshold of N4 and reaches 2.4 V in the high-gain range, outside
the 0.30 to 1.70 V output window.

The mirror ratios into the three core branches agree to 1e-4 over -40 to 125 C,
and VD3 follows Vt ln 8 within -0.4 % and +1.1 % over the same span (scratch
DC sweep of core, mirror and start-up at tt, first sizing of section 4).

2. Device fits
==============

``make gmid`` sweeps sg13_hv_nmos and sg13_hv_pmos and writes gm/ID tables and
fits under build/gmid. ID, gm and gds are the PSP device vectors. The slope
factor n is taken from the steepest d ln ID / dVGS. The specific current is the
current at which gm/ID falls to half its weak-inversion value, divided by 2. VT
is the tangent intercept of sqrt(ID). n_s comes from a W = 2 um, L = 20 um NMOS
with g_ds0 from a cubic fit of ID up to VDS = 50 mV, beta = d g_ds0 / dVGS and
n_s = g_ds0^2 / (2 beta I_sat). The chord form takes beta = g_ds0 / Vov.

The following table gives the weak-inversion fits at L = 20 um.

=======  ======  =======  ==============  ========  =======  ==============  ========
Corner   T (C)   NMOS n   NMOS Ispec/sq   NMOS VT   PMOS n   PMOS Ispec/sq   PMOS VT
                          (nA)            (V)                (nA)            (V)
=======  ======  =======  ==============  ========  =======  ==============  ========
tt       -40     1.344    137             0.742     1.499    76              0.723
tt       27      1.377    222             0.637     1.539    103             0.648
tt       125     1.448    345             0.500     1.622    144             0.516
ss       -40     1.353    131             0.779     1.514    74              0.773
ss       27      1.385    213             0.675     1.554    100             0.697
ss       125     1.456    330             0.538     1.636    140             0.563
ff       -40     1.335    143             0.704     1.485    78              0.673
ff       27      1.369    232             0.597     1.525    106             0.599
ff       125     1.441    362             0.461     1.607    148             0.469
=======  ======  =======  ==============  ========  =======  ==============  ========

The following table gives n_s and mu Cox of the NMOS at the wide-range
(Vov = 0.55 V) and high-gain (Vov = 1.3 V) operating points.

=======  ======  ======  ========  ========  ==========  ==========  =============  =============
Corner   T (C)   VT (V)  n_s 0.55  n_s 1.3   chord 0.55  chord 1.3   mu Cox 0.55    mu Cox 1.3
                                                                     (uA/V2)        (uA/V2)
=======  ======  ======  ========  ========  ==========  ==========  =============  =============
tt       -40     0.790   1.245     1.572     1.230       1.339       224.2          187.2
tt       27      0.675   1.254     1.517     1.249       1.321       150.7          128.0
tt       125     0.531   1.271     1.482     1.268       1.328       92.7           81.2
ss       -40     0.828   1.254     1.619     1.242       1.344       208.8          168.6
ss       27      0.715   1.264     1.553     1.260       1.329       141.4          117.2
ss       125     0.570   1.281     1.511     1.279       1.337       87.5           75.3
ff       -40     0.752   1.235     1.513     1.215       1.335       242.2          212.1
ff       27      0.635   1.243     1.471     1.235       1.316       161.6          142.2
ff       125     0.492   1.259     1.446     1.254       1.321       98.9           88.9
=======  ======  ======  ========  ========  ==========  ==========  =============  =============

n_s is 1.25 at the wide-range overdrive, as the architecture assumes, but it
rises with overdrive to 1.52 at the high-gain point instead of falling. The
rise comes from beta falling with mobility, which the chord form leaves out.
This is why the high-gain output sits above the plan (section 4).

3. Slope-ratio budget
=====================

``make ratio-budget`` runs the transfer deck at tt with one change each and
prints the terms below. Its run on this design gave a baseline of -2.68 %.

==========================  ========  ==========================================
Term                        Share     Obtained from
==========================  ========  ==========================================
Triode square law           +3.98 %   closed form, a = 4.21 and 9.82
Moderate inversion N1/N2    +0.29 %   N1/N2 at a quarter of their IC
M1 range switching          +8.90 %   M1's high-gain-only units removed
Rest                        -15.84 %  n_s with overdrive, M1 at fixed width
==========================  ========  ==========================================

The rest is larger than the plan's -2 % for n_s, because n_s rises with
overdrive (section 2). The twelve high-gain-only units of M1 make up for it.
Bypassing M1 with a small resistor does not isolate M1's term, because the
output then carries the threshold drift of N4. That variant is printed and not
summed.

4. Linearity and output window
==============================

The two-point residual of the wide range and the high-gain output at 70 C were
the hardest rows. VT of N4 less VT of M1 has no curvature. The bow of the
residual and the positive 0 K intercept of the output both come from the
overdrive of N4, which is convex in temperature. A long N3 reduces both, so N3
takes most of the gate area on VTD, and narrow fingers on N3 and N4 keep that
area within the settling budget. Narrow fingers on M1 raise its threshold,
which lowers the high-gain output.

The following table lists the sizings tried. Tries 1 to 3 are scratch DC
sweeps of core, mirror and start-up at tt, and try 4 is the whole circuit
under ``signoff sim signoff/montane_therm.toml transfer --corner tt``.

=====  ============================================================  ========  ==========  ==========
Try    Change                                                        Slope     Residual    Output max
                                                                     (mV/K)    (C)         (V)
=====  ============================================================  ========  ==========  ==========
1      N4 units 0.3 um x 45 um, N3 3 um x 15 um in 10 fingers,       1.43      3.69        1.64
       M1 14.4 um x 3.6 um
2      N4 and N3 fingers 0.5 um, a = 4.29, M1 W/L = 1 at 10 um       1.35      2.19        1.48
3      a = 4.76, M1 as 4 units wide and 12 high gain                 1.69      2.70        1.86
4      fingers 0.2 um, N3 32.6 um long, a = 4.21, M1 as 2 and 14     1.73      1.41        1.66
       units of 0.15 um fingers, N1/N2 length 1 um
=====  ============================================================  ========  ==========  ==========

Try 4 is the design. It departs from three area lines of the architecture's
mismatch budget. N1/N2 units are 480 um2 instead of 700 um2, the N4 array
holds 42 um2 instead of 50 um2, and the two wide-range M1 units hold 11 um2.
The spread row is met with these sizes (README, section 2), with 0.7 C of
margin on 8 C.

5. Design failures
==================

5.1 Unequal finger widths of N3 and N4
    The first core had N4 units 0.3 um wide and N3 3 um wide in one finger.
    The narrow-width shift of VT and of its temperature coefficient entered
    through the triode device, and the slope was 0.89 mV/K with a residual of
    6.7 C. N3 and N4 now share their finger width.

5.2 Buffer pair with its well on the tail
    With the pair's well on the tail node the input devices left saturation at
    0.3 V input at ff, and the loop gain fell to 51 dB. The well is on VDD,
    where body effect lifts the pair's gate-source voltage and the gain stays
    above 108 dB (scratch runs of the buffer alone).

5.3 Device vectors in a DC sweep
    A device current such as @n.xdut.xcore.xn1.nsg13_hv_nmos[ids] is kept
    at the last sweep point only, unless it is saved before the sweep. The
    first transfer deck printed a constant core current. Every deck now saves
    the device vectors that it prints.

5.4 Single-point temperature sweep
    A DC temperature sweep of one point gives scalars, which cannot be indexed,
    and the spread deck failed in every sample. The deck uses an operating
    point at the corner's 27 C.

5.5 Trim residual and high-gain window
    Tries 1 to 3 of section 4 left the wide residual at 2.2 to 3.7 C or the
    high-gain output at 1.86 V. The overdrive of N4 bends with temperature and
    carries a positive intercept. N3 was lengthened on 0.2 um fingers and M1
    moved to narrow fingers, which met both rows at every corner.

5.6 Narrow M1 units and spread
    A first cut of try 4 used M1 units of 1.3 um2, and the untrimmed 3 sigma
    reached 8.3 C. The units were enlarged to 5.3 um2, which gave 7.0 C.
