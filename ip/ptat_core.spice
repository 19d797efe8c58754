* ============================================================================
* ptat_core.spice   resistorless three-current-mode PTAT core
* ============================================================================
* N1/N2 set VD3 = Vt ln 8 across the triode device N3. N3 and the N4 array
* share VTD, so the overdrive of VTD is a fixed multiple of VD3. M1 sits in
* its own isolated p-well with the body on its source and removes VT.
* Every finger lies inside the model's range (W 0.30 to 10 um, L 0.45 to
* 10 um); longer gates are stacks of equal segments with named inner nodes.

.subckt ptat_core g12 ref vtd vts sel_wide sel_high vdd vss

* ----------------------------------------------------------------------------
* Subthreshold pair, nine units in a 3x3 common centroid
* ----------------------------------------------------------------------------
XN1    g12    g12      vss    vss  sg13_hv_nmos  w=720u l=2u ng=72       $ centre unit, 1440 um2 for matching, IC below 0.01
XN2a   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 1 of 8
XN2b   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 2 of 8
XN2c   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 3 of 8
XN2d   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 4 of 8
XN2e   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 5 of 8
XN2f   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 6 of 8
XN2g   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 7 of 8
XN2h   n2d    g12      d3     vss  sg13_hv_nmos  w=720u l=2u ng=72       $ ring unit 8 of 8

* ----------------------------------------------------------------------------
* Cascode of N2
* ----------------------------------------------------------------------------
* N2's drain follows VTD less VGS of N5, so it sits near N1's drain in the
* wide range and up to 0.6 V above it in the high-gain range. The 2 um gates
* of N1/N2 keep the DIBL term of that difference small; the ratio budget
* shows it.
XN5    ref    vtd      n2d    vss  sg13_hv_nmos  w=4u l=4u               $ holds N2's drain off VTD

* ----------------------------------------------------------------------------
* Triode device N3, stack of 4
* ----------------------------------------------------------------------------
* N3 and N4 share the 0.5 um finger width, so their width errors cancel in a.
* a = 4.67 wide and 9.35 high gain. Their lengths set the core current near
* 1 uA wide at 27 C; shorter gates settle faster but bend the wide transfer.
XN3a   d3     vtd      n31    vss  sg13_hv_nmos  w=7.5u l=7.8u ng=15     $ segment, 15 fingers of 0.5 um, 234 um2 in all
XN3b   n31    vtd      n32    vss  sg13_hv_nmos  w=7.5u l=7.8u ng=15
XN3c   n32    vtd      n33    vss  sg13_hv_nmos  w=7.5u l=7.8u ng=15
XN3d   n33    vtd      vss    vss  sg13_hv_nmos  w=7.5u l=7.8u ng=15

* ----------------------------------------------------------------------------
* Level shift M1, body on source, unit array
* ----------------------------------------------------------------------------
* Three units in the wide range and eight in the high-gain range, so that
* M1's current density holds while the branch current rises. W/L sets the
* inversion level that centres the slope ratio, 81 um2 per wide set.
XM1a   vtd    vtd      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit, 1 um fingers
XM1b   vtd    vtd      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit
XM1c   vtd    vtd      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit
XM1d   vtd    g1h      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit, high gain only
XM1e   vtd    g1h      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit, high gain only
XM1f   vtd    g1h      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit, high gain only
XM1g   vtd    g1h      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit, high gain only
XM1h   vtd    g1h      vts    vts  sg13_hv_nmos  w=6u l=4.5u ng=6        $ unit, high gain only

* Gate switch of units d to h
XTN    g1h    sel_high vtd    vss  sg13_hv_nmos  w=0.5u l=0.5u           $ passes VTD in the high-gain range
XTP    g1h    sel_wide vtd    vdd  sg13_hv_pmos  w=1u l=0.5u             $ passes VTD near its top
XTD    g1h    sel_wide vts    vss  sg13_hv_nmos  w=0.5u l=0.5u           $ gate on source in the wide range

* ----------------------------------------------------------------------------
* Saturated array N4, six units, each a stack of 6
* ----------------------------------------------------------------------------
* Units a to c are always on. Units d to f are on in the wide range only,
* switched at the gate so that a disabled unit leaves VTD. G = 6/3.
XN4a1  vts    vtd      n4a1   vss  sg13_hv_nmos  w=0.5u l=9.72u          $ unit, 0.5 um x 58.3 um, 29 um2
XN4a2  n4a1   vtd      n4a2   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4a3  n4a2   vtd      n4a3   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4a4  n4a3   vtd      n4a4   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4a5  n4a4   vtd      n4a5   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4a6  n4a5   vtd      vss    vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4b1  vts    vtd      n4b1   vss  sg13_hv_nmos  w=0.5u l=9.72u          $ unit
XN4b2  n4b1   vtd      n4b2   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4b3  n4b2   vtd      n4b3   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4b4  n4b3   vtd      n4b4   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4b5  n4b4   vtd      n4b5   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4b6  n4b5   vtd      vss    vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4c1  vts    vtd      n4c1   vss  sg13_hv_nmos  w=0.5u l=9.72u          $ unit
XN4c2  n4c1   vtd      n4c2   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4c3  n4c2   vtd      n4c3   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4c4  n4c3   vtd      n4c4   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4c5  n4c4   vtd      n4c5   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4c6  n4c5   vtd      vss    vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4d1  vts    g4w      n4d1   vss  sg13_hv_nmos  w=0.5u l=9.72u          $ unit, wide only
XN4d2  n4d1   g4w      n4d2   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4d3  n4d2   g4w      n4d3   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4d4  n4d3   g4w      n4d4   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4d5  n4d4   g4w      n4d5   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4d6  n4d5   g4w      vss    vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4e1  vts    g4w      n4e1   vss  sg13_hv_nmos  w=0.5u l=9.72u          $ unit, wide only
XN4e2  n4e1   g4w      n4e2   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4e3  n4e2   g4w      n4e3   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4e4  n4e3   g4w      n4e4   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4e5  n4e4   g4w      n4e5   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4e6  n4e5   g4w      vss    vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4f1  vts    g4w      n4f1   vss  sg13_hv_nmos  w=0.5u l=9.72u          $ unit, wide only
XN4f2  n4f1   g4w      n4f2   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4f3  n4f2   g4w      n4f3   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4f4  n4f3   g4w      n4f4   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4f5  n4f4   g4w      n4f5   vss  sg13_hv_nmos  w=0.5u l=9.72u
XN4f6  n4f5   g4w      vss    vss  sg13_hv_nmos  w=0.5u l=9.72u

* Gate switch of units d to f
XSN    g4w    sel_wide vtd    vss  sg13_hv_nmos  w=0.5u l=0.5u           $ passes VTD in the wide range
XSP    g4w    sel_high vtd    vdd  sg13_hv_pmos  w=1u l=0.5u             $ passes VTD near its top
XSD    g4w    sel_high vss    vss  sg13_hv_nmos  w=0.5u l=0.5u           $ holds disabled gates at VSS

.ends ptat_core
