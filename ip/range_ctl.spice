* ============================================================================
* range_ctl.spice   range select drive for the N4 and buffer switches
* ============================================================================
* RANGE low or open selects the wide range (sel_wide high), RANGE high the
* high-gain range (sel_high high). A Schmitt trigger of long devices takes
* the pin, so a slow or mid-level RANGE draws little current and never
* leaves the switches half on.

.subckt range_ctl range sel_wide sel_high vdd vss

* ----------------------------------------------------------------------------
* Pull-down
* ----------------------------------------------------------------------------
* Sixteen 10 um segments hold an open pin low and draw below 1.4 uA from
* a driven one at 3.6 V.
XPD01  range vdd   pd1   vss  sg13_hv_nmos w=0.35u l=10u   $ segment, 0.35 um x 10 um
XPD02  pd1   vdd   pd2   vss  sg13_hv_nmos w=0.35u l=10u
XPD03  pd2   vdd   pd3   vss  sg13_hv_nmos w=0.35u l=10u
XPD04  pd3   vdd   pd4   vss  sg13_hv_nmos w=0.35u l=10u
XPD05  pd4   vdd   pd5   vss  sg13_hv_nmos w=0.35u l=10u
XPD06  pd5   vdd   pd6   vss  sg13_hv_nmos w=0.35u l=10u
XPD07  pd6   vdd   pd7   vss  sg13_hv_nmos w=0.35u l=10u
XPD08  pd7   vdd   pd8   vss  sg13_hv_nmos w=0.35u l=10u
XPD09  pd8   vdd   pd9   vss  sg13_hv_nmos w=0.35u l=10u
XPD10  pd9   vdd   pd10  vss  sg13_hv_nmos w=0.35u l=10u
XPD11  pd10  vdd   pd11  vss  sg13_hv_nmos w=0.35u l=10u
XPD12  pd11  vdd   pd12  vss  sg13_hv_nmos w=0.35u l=10u
XPD13  pd12  vdd   pd13  vss  sg13_hv_nmos w=0.35u l=10u
XPD14  pd13  vdd   pd14  vss  sg13_hv_nmos w=0.35u l=10u
XPD15  pd14  vdd   pd15  vss  sg13_hv_nmos w=0.35u l=10u
XPD16  pd15  vdd   vss   vss  sg13_hv_nmos w=0.35u l=10u

* ----------------------------------------------------------------------------
* Schmitt trigger
* ----------------------------------------------------------------------------
XP1   px    range vdd   vdd  sg13_hv_pmos w=1u   l=10u   $ long, limits mid-level current
XP2   trig  range px    vdd  sg13_hv_pmos w=1u   l=10u   $ long, limits mid-level current
XP3   px    trig  vss   vdd  sg13_hv_pmos w=0.5u l=10u   $ feedback, sets the falling threshold
XN1   nx    range vss   vss  sg13_hv_nmos w=0.5u l=10u   $ long, limits mid-level current
XN2   trig  range nx    vss  sg13_hv_nmos w=0.5u l=10u   $ long, limits mid-level current
XN3   nx    trig  vdd   vss  sg13_hv_nmos w=0.35u l=10u   $ feedback, sets the rising threshold

* ----------------------------------------------------------------------------
* Complementary drive
* ----------------------------------------------------------------------------
XPH   sel_high trig     vdd vdd  sg13_hv_pmos w=1u   l=0.5u  $ inverter
XNH   sel_high trig     vss vss  sg13_hv_nmos w=0.5u l=0.5u  $ inverter
XPW   sel_wide sel_high vdd vdd  sg13_hv_pmos w=1u   l=0.5u  $ inverter
XNW   sel_wide sel_high vss vss  sg13_hv_nmos w=0.5u l=0.5u  $ inverter

Cw_trig  trig     vss 5f    $ estimated wire load
Cw_wide  sel_wide vss 10f   $ estimated wire load
Cw_high  sel_high vss 10f   $ estimated wire load

.ends range_ctl
