* power_up_slow   supply ramp of 1m from 0 V in both ranges
* ============================================================================
* power_up_slow.sp   start-up after a 1m supply ramp
* ============================================================================
* The final value is the running-core output from an operating point at the
* full supply, so a core that never starts fails.
.include ip/montane_therm.spice
.include benches/adc_load.spice

.param rsel = 0

* Supply ramp through 1 ohm; RANGE follows the supply through 1 kohm
VSUP   vsup  0     dc {vdd} pwl(0 0 1m {vdd})
RSUP   vsup  VDD   1
VRNG   rng   0     dc {vdd*rsel} pwl(0 0 1m {vdd*rsel})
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
echo "t_ramp_end = 1e-3" > power_up.params
echo "t_stop = 1.06e-3" >> power_up.params

* Trim slopes and running values
save v(VOUT)
dc temp 100 0 -5
let s = (v(VOUT)[0] - v(VOUT)[20]) / 100
echo "slope_wide = $&s" >> power_up.params
save v(VOUT) @n.xdut.xmir.xpcg.nsg13_hv_pmos[ids]
dc temp $t_hot $temp -5
let last = length(v(VOUT)) - 1
let vop = v(VOUT)[last]
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids][last])
echo "v_wide_final = $&vop" >> power_up.params
echo "core_wide_ua = $&core" >> power_up.params
save v(VOUT) v(VDD)
tran 200n 1.06m uic
wrdata power_up_wide.txt v(VOUT) v(VDD)

alterparam rsel = 1
reset
save v(VOUT)
dc temp 60 10 -5
let s = (v(VOUT)[0] - v(VOUT)[10]) / 50
echo "slope_high = $&s" >> power_up.params
save v(VOUT) @n.xdut.xmir.xpcg.nsg13_hv_pmos[ids]
dc temp $t_hot $temp -5
let last = length(v(VOUT)) - 1
let vop = v(VOUT)[last]
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids][last])
echo "v_high_final = $&vop" >> power_up.params
echo "core_high_ua = $&core" >> power_up.params
save v(VOUT) v(VDD)
tran 200n 1.06m uic
wrdata power_up_high.txt v(VOUT) v(VDD)
.endc
.end
