* ============================================================================
* montane_therm.spice   temperature sensor top level
* ============================================================================

.subckt montane_therm VDD VSS RANGE VOUT

Xctl   RANGE sel_wide sel_high VDD VSS                              range_ctl
Xcore  g12 ref vtd vts sel_wide sel_high VDD VSS                    ptat_core
Xmir   ref g12 vtd bias_buf bias_su sel_wide sel_high VDD VSS       mirror_bank
Xsu    bias_su g12 vtd VDD VSS                                      startup

* Follower: inn is tied to the output.
Xbuf   vts VOUT VOUT bias_buf VDD VSS                               buffer

.ends montane_therm
