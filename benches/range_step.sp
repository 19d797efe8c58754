* range_step   RANGE toggled both ways into the sampling load
* ============================================================================
* range_step.sp   settling after a range change
* ============================================================================
.include ip/montane_therm.spice
.include benches/adc_load.spice

.param rsel = 0

* Supply through 1 ohm
VSUP   vsup  0     dc {vdd} pwl(0 0 10u {vdd})
RSUP   vsup  VDD   1

* Power-up preamble. The transient starts from 0 V with uic, the supply
* ramps in 10 us, and every event comes 100 us later, so no transient
* depends on an operating point found at the cold end.

* RANGE through 1 kohm with 10 ns edges, high gain at 105 us, wide at 135 us
VRDC   rdc   0     dc {vdd*rsel}
VRTR   rng   rdc   dc 0 pwl(0 0 5u 0 5.01u {vdd} 35u {vdd} 35.01u 0) td=100u
RRNG   rng   RANGE 1k

XDUT   VDD 0 RANGE VOUT   montane_therm
XLOAD  VOUT VDD 0         adc_load

* Stand-in for M1's well junction to its VDD ring, which Magic does not
* extract, 0.32 to 0.40 pF on the drawn hole
CISO   XDUT.vts VDD   400f

.control
* Operating points come from a sweep down from the hot end, where Newton
* finds the running core; a plain op at the cold end can fail to converge.
let t_hot = $temp + 5*ceil((130 - $temp)/5)
set t_hot = "$&t_hot"
* Trim slopes of both ranges
save v(VOUT)
dc temp 100 0 -5
let slope_wide = (v(VOUT)[0] - v(VOUT)[20]) / 100
echo "slope_wide = $&slope_wide" > range_step.params
save v(VOUT) @n.xdut.xmir.xpcg.nsg13_hv_pmos[ids]
dc temp $t_hot $temp -5
let last = length(v(VOUT)) - 1
let vop = v(VOUT)[last]
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids][last])
echo "v_wide_final = $&vop" >> range_step.params
echo "core_wide_ua = $&core"

alterparam rsel = 1
reset
save v(VOUT)
dc temp 60 10 -5
let slope_high = (v(VOUT)[0] - v(VOUT)[10]) / 50
echo "slope_high = $&slope_high" >> range_step.params
save v(VOUT) @n.xdut.xmir.xpcg.nsg13_hv_pmos[ids]
dc temp $t_hot $temp -5
let last = length(v(VOUT)) - 1
let vop = v(VOUT)[last]
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids][last])
echo "v_high_final = $&vop" >> range_step.params
echo "core_high_ua = $&core"

* Transient from the wide range
alterparam rsel = 0
reset
save v(VOUT)
tran 20n 165u 0 20n uic
wrdata range_step.txt v(VOUT)
echo "t_to_high = 105.005e-6" >> range_step.params
echo "t_to_wide = 135.005e-6" >> range_step.params
echo "t_stop = 165e-6" >> range_step.params
.endc
.end
