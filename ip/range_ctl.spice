* ============================================================================
* range_ctl.spice   range select drive for the N4 and buffer switches
* ============================================================================
* RANGE low selects the wide range (sel_wide high), RANGE high the
* high-gain range (sel_high high).

.subckt range_ctl range sel_wide sel_high vdd vss

XP1  sel_wide range    vdd vdd  sg13_hv_pmos w=1u   l=0.5u  $ first inverter
XN1  sel_wide range    vss vss  sg13_hv_nmos w=0.5u l=0.5u  $ first inverter
XP2  sel_high sel_wide vdd vdd  sg13_hv_pmos w=1u   l=0.5u  $ second inverter
XN2  sel_high sel_wide vss vss  sg13_hv_nmos w=0.5u l=0.5u  $ second inverter

Cw_wide  sel_wide vss 10f   $ estimated wire load
Cw_high  sel_high vss 10f   $ estimated wire load

.ends range_ctl
