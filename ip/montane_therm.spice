* ============================================================================
* montane_therm.spice   temperature sensor top level
* ============================================================================
* RANGE and PD are DVDD-level inputs, to be driven. While DVDD is absent
* from power-up, both shifters stay cleared and the sensor runs in the wide
* range, provided RANGE and PD are low. A pin held high while DVDD is absent
* is not supported. RANGE high then raises the supply current, and PD high
* leaves the sensor off. VDD and DVDD may come up in either order while both
* pins are driven, since with DVDD up before VDD an open PD reads high.

.subckt montane_therm VDD VSS DVDD RANGE PD VOUT

Xdet   DVDD lost_h VDD VSS                                          dvdd_detect
Xlsr   RANGE range_h range_b lost_h DVDD VDD VSS                    level_shift
Xlsp   PD pd_h pd_b lost_h DVDD VDD VSS                             level_shift
Xctl   range_h pd_h sel_wide sel_high VDD VSS                       range_ctl
Xcore  g12 ref vtd vts sel_wide sel_high VDD VSS                    ptat_core
Xmir   ref g12 vtd bias_buf bias_su sel_wide sel_high pd_b VDD VSS  mirror_bank
Xsu    bias_su g12 vtd pd_h pd_b VDD VSS                            startup

* Follower: inn is tied to the output.
Xbuf   vts VOUT VOUT bias_buf pd_h pd_b VDD VSS                     buffer

.ends montane_therm
