* ============================================================================
* buffer.spice   two-stage Miller output buffer
* ============================================================================
* Connected as a unity-gain follower from VTS to VOUT. All currents are set
* by ratio from the current into bias, which returns to vss.

.subckt buffer inp inn out bias vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Long NMOS diode keeps V(bias) between 0.6 and 1.0 V over corners.
XMB1  bias  bias  vss   vss   sg13_hv_nmos  w=1u   l=10u   ng=1   $ 1:1 with MB2, strong inversion
XMB2  pb    bias  vss   vss   sg13_hv_nmos  w=1u   l=10u   ng=1   $ copies bias into the PMOS leg
XMB3  pb    pb    vdd   vdd   sg13_hv_pmos  w=4u   l=2u    ng=1   $ PMOS unit, vdsat about 0.12 V

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The pair's well is on vdd, not on tail. Body effect lifts |VGS| by 0.65 to
* 0.8 V at the 0.3 V input end and keeps the pair saturated above the NMOS
* mirror. With the well on tail the loop gain fell to 51 dB at fast and hot.
XM5   tail  pb    vdd   vdd   sg13_hv_pmos  w=24u  l=2u    ng=6   $ 6 units, 1.2 uA tail
XM1   n1    inp   tail  vdd   sg13_hv_pmos  w=60u  l=2.5u  ng=1   $ 150 um2 for offset, weak inversion
XM2   n2    inn   tail  vdd   sg13_hv_pmos  w=60u  l=2.5u  ng=1   $ 150 um2 for offset, weak inversion
XM3   n2    n2    vss   vss   sg13_hv_nmos  w=12u  l=12u   ng=1   $ 144 um2 for offset, pole above 1.1 MHz
XM4   n1    n2    vss   vss   sg13_hv_nmos  w=12u  l=12u   ng=1   $ 144 um2 for offset, pole above 1.1 MHz

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
XM6   out   n1    vss   vss   sg13_hv_nmos  w=24u  l=3u    ng=1   $ wide for gm and low vdsat at 0.3 V out
XM7   out   pb    vdd   vdd   sg13_hv_pmos  w=60u  l=2u    ng=15  $ 15 units, 3.0 uA for slew into 2 pF

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* MZ is a triode nulling resistor of 55 to 105 kohm. It stays above 1/gm(M6),
* at most 34 kohm, at every corner and bias, so the Miller zero lies in the
* left half plane and adds phase near unity gain.
XMZ   n1    vdd   nz    vss   sg13_hv_nmos  w=1u   l=16u   ng=1   $ long triode device, 75 kohm typical
XCC   nz    out   cap_cmim  w=36u  l=36u                         $ 1.95 pF, slew 0.6 V/us from 1.2 uA

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Plain capacitors, estimated wire loads on high-impedance nodes.
CW1   n1    vss   5f
CW2   n2    vss   5f
CW3   tail  vss   5f
CW4   nz    vss   5f

.ends buffer
