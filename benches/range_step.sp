* range_step   RANGE toggled both ways into the sampling load
* ============================================================================
* range_step.sp   settling after a range change
* ============================================================================
.include ip/montane_therm.spice
.include benches/adc_load.spice

.param rsel = 0

* Supply through 1 ohm
VSUP   vsup  0     dc {vdd}
RSUP   vsup  VDD   1

* RANGE through 1 kohm with 10 ns edges, high gain at 5 us, wide at 35 us
VRDC   rdc   0     dc {vdd*rsel}
VRTR   rng   rdc   dc 0 pwl(0 0 5u 0 5.01u {vdd} 35u {vdd} 35.01u 0)
RRNG   rng   RANGE 1k

XDUT   VDD 0 RANGE VOUT   montane_therm
XLOAD  VOUT VDD 0         adc_load

* Stand-in for M1's well junction to its VDD ring, which extraction leaves out
CISO   XDUT.vts VDD   60f

.control
* Trim slopes of both ranges
save v(VOUT)
dc temp 0 100 100
let slope_wide = (v(VOUT)[1] - v(VOUT)[0]) / 100
echo "slope_wide = $&slope_wide" > range_step.params
op
let core = 1e6*@n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
echo "v_wide_final = $&v(VOUT)" >> range_step.params
echo "core_wide_ua = $&core"

alterparam rsel = 1
reset
save v(VOUT)
dc temp 10 60 50
let slope_high = (v(VOUT)[1] - v(VOUT)[0]) / 50
echo "slope_high = $&slope_high" >> range_step.params
op
let core = 1e6*@n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
echo "v_high_final = $&v(VOUT)" >> range_step.params
echo "core_high_ua = $&core"

* Transient from the wide range
alterparam rsel = 0
reset
save v(VOUT)
tran 20n 65u 0 20n
wrdata range_step.txt v(VOUT)
echo "t_to_high = 5.005e-6" >> range_step.params
echo "t_to_wide = 35.005e-6" >> range_step.params
echo "t_stop = 65e-6" >> range_step.params
.endc
.end
