* ============================================================================
* ptat_core.spice   resistorless three-current-mode PTAT core
* ============================================================================
* N1/N2 set VD3 = Vt ln 8 across the triode device N3. N3 and the N4 array
* share VTD, so the overdrive of VTD is a fixed multiple of VD3. M1 sits in
* its own isolated p-well with the body on its source and removes VT.

.subckt ptat_core g12 ref vtd vts sel_wide sel_high vdd vss

* ----------------------------------------------------------------------------
* Subthreshold pair, nine units in a 3x3 common centroid
* ----------------------------------------------------------------------------
* Each unit is 480 um2 for a threshold sigma of 0.32 mV, and W/L = 480 holds
* N1 at an inversion coefficient of 0.008 at 0.8 uA.
XN1   g12 g12 vss vss   sg13_hv_nmos w=480u l=1u ng=24     $ centre unit
XN2a  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 1 of 8
XN2b  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 2 of 8
XN2c  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 3 of 8
XN2d  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 4 of 8
XN2e  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 5 of 8
XN2f  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 6 of 8
XN2g  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 7 of 8
XN2h  n2d g12 d3  vss   sg13_hv_nmos w=480u l=1u ng=24     $ ring unit 8 of 8

* ----------------------------------------------------------------------------
* Cascode of N2
* ----------------------------------------------------------------------------
XN5   ref vtd n2d vss   sg13_hv_nmos w=4u l=4u             $ holds N2 drain near N1's VDS

* ----------------------------------------------------------------------------
* Triode device N3
* ----------------------------------------------------------------------------
* N3 and N4 share a finger width of 0.2 um. A different width shifts VT and
* its temperature coefficient, which the triode device turns into slope error.
* The trim residual falls with the length of N3, so N3 takes most of the gate
* area on VTD.
XN3   d3 vtd vss vss    sg13_hv_nmos w=6.4u l=32.6u ng=32  $ 0.2 um fingers as N4, a = 4.21 wide, 9.8 high

* ----------------------------------------------------------------------------
* Level shift M1, body on source, unit array
* ----------------------------------------------------------------------------
* Two units in the wide range and fourteen in the high-gain range. The
* high-gain units lower M1's current density against the 2.5 times higher
* branch current and so centre the slope ratio. Narrow fingers raise M1's
* threshold, which lowers the high-gain output at 70 C.
* Disabled units have gate on source.
XM1a  vtd vtd vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, 0.15 um fingers, 5.3 um2 for matching
XM1b  vtd vtd vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit
XM1c  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1d  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1e  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1f  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1g  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1h  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1i  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1j  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1k  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1l  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1m  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only
XM1n  vtd g1h vts vts   sg13_hv_nmos w=2.4u l=2.2u ng=16    $ unit, high gain only

* Gate switch of units c to n
XTN   g1h sel_high vtd vss      sg13_hv_nmos w=0.5u l=0.5u  $ passes VTD in the high-gain range
XTP   g1h sel_wide vtd vdd      sg13_hv_pmos w=1u   l=0.5u  $ passes VTD near its top
XTD   g1h sel_wide vts vss      sg13_hv_nmos w=0.5u l=0.5u  $ gate on source in the wide range

* ----------------------------------------------------------------------------
* Saturated array N4, seven units
* ----------------------------------------------------------------------------
* Units 1 to 3 are always on. Units 4 to 7 are on in the wide range only,
* switched at the gate so that a disabled unit leaves VTD.
XN4a  vts vtd vss vss   sg13_hv_nmos w=0.2u l=30u          $ unit, W/L = 1/150 for 0.8 uA wide
XN4b  vts vtd vss vss   sg13_hv_nmos w=0.2u l=30u          $ unit
XN4c  vts vtd vss vss   sg13_hv_nmos w=0.2u l=30u          $ unit
XN4d  vts g4w vss vss   sg13_hv_nmos w=0.2u l=30u          $ unit, wide only
XN4e  vts g4w vss vss   sg13_hv_nmos w=0.2u l=30u          $ unit, wide only
XN4f  vts g4w vss vss   sg13_hv_nmos w=0.2u l=30u          $ unit, wide only
XN4g  vts g4w vss vss   sg13_hv_nmos w=0.2u l=30u          $ unit, wide only

* Gate switch of units 4 to 7
XSN   g4w sel_wide vtd vss      sg13_hv_nmos w=0.5u l=0.5u  $ passes VTD in the wide range
XSP   g4w sel_high vtd vdd      sg13_hv_pmos w=1u   l=0.5u  $ passes VTD near its top
XSD   g4w sel_high vss vss      sg13_hv_nmos w=0.5u l=0.5u  $ holds disabled gates at VSS

* ----------------------------------------------------------------------------
* Estimated wire loads and isolation well
* ----------------------------------------------------------------------------
Cw_g12  g12 vss 20f   $ estimated wire load, 3x3 array
Cw_d3   d3  vss 15f   $ estimated wire load
Cw_vtd  vtd vss 25f   $ estimated wire load, N4 array
Cw_vts  vts vss 15f   $ estimated wire load
Ciso    vts vdd 60f   $ estimated M1 p-well to isolation junction

.ends ptat_core
