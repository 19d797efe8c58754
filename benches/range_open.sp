* range_open   RANGE left open, then driven low, then held at VDD/2
* ============================================================================
* range_open.sp   open and mid-level RANGE against a driven RANGE
* ============================================================================
* The pad driver of the bench reaches RANGE through a transmission gate of
* HV devices, which is off while the pin is open, so only the IP's pull-down
* and 2 pF of pad capacitance hold the pin. The pin is open until 25 us,
* driven low until 50 us and held at VDD/2 until 80 us. The high-gain
* reference comes from an operating point with RANGE driven high.
.include ip/montane_therm.spice
.include benches/adc_load.spice

.param rsel = 0

* Supply through 1 ohm
VSUP   vsup  0     dc {vdd}
RSUP   vsup  VDD   1

* Pad driver through 1 kohm with 10 ns edges, and its transmission gate
VDRV   drv   0     dc {vdd*rsel} pwl(0 0 50u 0 50.01u {vdd/2})
RDRV   drv   pad   1k
VEN    ens   0     dc {vdd}      pwl(0 0 25u 0 25.01u {vdd})
VENB   enbs  0     dc 0          pwl(0 {vdd} 25u {vdd} 25.01u 0)
REN    ens   en    1k
RENB   enbs  enb   1k
XTGN   pad   en    RANGE 0       sg13_hv_nmos w=10u l=0.45u   $ driver gate
XTGP   pad   enb   RANGE VDD     sg13_hv_pmos w=10u l=0.45u   $ driver gate
CPAD   RANGE 0     2p

XDUT   VDD 0 RANGE VOUT   montane_therm
XLOAD  VOUT VDD 0         adc_load

* Stand-in for M1's well junction to its VDD ring, which extraction leaves out
CISO   XDUT.vts VDD   60f

.control
echo "open_from = 15e-6" > range_open.params
echo "open_to = 24.5e-6" >> range_open.params
echo "low_at = 50e-6" >> range_open.params
echo "mid_from = 70e-6" >> range_open.params
echo "mid_to = 80e-6" >> range_open.params

* ----------------------------------------------------------------------------
* Open, driven low, mid-level
* ----------------------------------------------------------------------------
save v(VOUT)
dc temp 0 100 100
let s = (v(VOUT)[1] - v(VOUT)[0]) / 100
echo "slope_wide = $&s" >> range_open.params
save v(VOUT) v(RANGE) i(VSUP) @n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
tran 50n 80u
let core = @n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
wrdata range_open.txt v(VOUT) v(RANGE) i(VSUP) core

* ----------------------------------------------------------------------------
* High-gain reference
* ----------------------------------------------------------------------------
alterparam rsel = 1
reset
save v(VOUT)
dc temp 10 60 50
let s = (v(VOUT)[1] - v(VOUT)[0]) / 50
echo "slope_high = $&s" >> range_open.params
save v(VOUT) @n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
op
let core = 1e6*@n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
echo "v_high_ref = $&v(VOUT)" >> range_open.params
echo "core_high_ua = $&core" >> range_open.params
.endc
.end
