* stability   buffer loop gain in both ranges
* ============================================================================
* stability.sp   phase margin of the output follower
* ============================================================================
* A small AC current is injected into VTS, the follower's input. The
* follower's closed-loop response H = VOUT/VTS gives the loop gain
* A = H/(1 - H) with nothing cut open inside the IP.
.include ip/montane_therm.spice
.include benches/adc_load.spice

.param rsel = 0

* Supply through 1 ohm, RANGE through 1 kohm
VSUP   vsup  0     dc {vdd}
RSUP   vsup  VDD   1
VRNG   rng   0     dc {vdd*rsel}
RRNG   rng   RANGE 1k

XDUT   VDD 0 RANGE VOUT   montane_therm
XLOAD  VOUT VDD 0         adc_load

* Stand-in for M1's well junction to its VDD ring, which Magic does not
* extract, 0.20 to 0.25 pF on the drawn hole
CISO   XDUT.vts VDD   250f
IINJ   0 xdut.vts         dc 0 ac 1n

* The AC analysis needs an operating point at the corner's own temperature,
* where Newton can miss the running core. A DC sweep comes down from the
* hot end first, and its last point is given back as nodesets of the loop's
* nodes, so the operating point starts beside the running core.
.param ns_vtd  = 1.2
.param ns_vts  = 0.6
.param ns_g12  = 0.6
.param ns_ref  = 2.0
.param ns_d3   = 0.06
.param ns_n2d  = 0.6
.param ns_vbc  = 1.8
.param ns_bbuf = 0.8
.param ns_bsu  = 0.6
.param ns_kill = 0.0
.nodeset v(xdut.vtd)={ns_vtd} v(xdut.vts)={ns_vts} v(xdut.g12)={ns_g12} v(xdut.ref)={ns_ref}
+ v(xdut.xcore.d3)={ns_d3} v(xdut.xcore.n2d)={ns_n2d} v(xdut.xmir.vbc)={ns_vbc} v(xdut.bias_buf)={ns_bbuf}
+ v(xdut.bias_su)={ns_bsu} v(xdut.xsu.kill)={ns_kill}

.control
optran 1 0 0 100n 500u 0
let t_hot = $temp + 5*ceil((130 - $temp)/5)
set t_hot = "$&t_hot"

* Wide range
save v(VOUT) v(xdut.vtd) v(xdut.vts) v(xdut.g12) v(xdut.ref) v(xdut.xcore.d3) v(xdut.xcore.n2d) v(xdut.xmir.vbc) v(xdut.bias_buf) v(xdut.bias_su) v(xdut.xsu.kill)
dc temp $t_hot $temp -5
let last = length(v(VOUT)) - 1
let x = v(xdut.vtd)[last]
alterparam ns_vtd = $&x
let x = v(xdut.vts)[last]
alterparam ns_vts = $&x
let x = v(xdut.g12)[last]
alterparam ns_g12 = $&x
let x = v(xdut.ref)[last]
alterparam ns_ref = $&x
let x = v(xdut.xcore.d3)[last]
alterparam ns_d3 = $&x
let x = v(xdut.xcore.n2d)[last]
alterparam ns_n2d = $&x
let x = v(xdut.xmir.vbc)[last]
alterparam ns_vbc = $&x
let x = v(xdut.bias_buf)[last]
alterparam ns_bbuf = $&x
let x = v(xdut.bias_su)[last]
alterparam ns_bsu = $&x
let x = v(xdut.xsu.kill)[last]
alterparam ns_kill = $&x
reset
save v(VOUT) v(xdut.vts)
op
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids])
echo "core_wide_ua = $&core"
ac dec 40 10 100meg
let h = v(VOUT)/v(xdut.vts)
wrdata stability_wide.txt h

* High-gain range
alterparam rsel = 1
reset
save v(VOUT) v(xdut.vtd) v(xdut.vts) v(xdut.g12) v(xdut.ref) v(xdut.xcore.d3) v(xdut.xcore.n2d) v(xdut.xmir.vbc) v(xdut.bias_buf) v(xdut.bias_su) v(xdut.xsu.kill)
dc temp $t_hot $temp -5
let last = length(v(VOUT)) - 1
let x = v(xdut.vtd)[last]
alterparam ns_vtd = $&x
let x = v(xdut.vts)[last]
alterparam ns_vts = $&x
let x = v(xdut.g12)[last]
alterparam ns_g12 = $&x
let x = v(xdut.ref)[last]
alterparam ns_ref = $&x
let x = v(xdut.xcore.d3)[last]
alterparam ns_d3 = $&x
let x = v(xdut.xcore.n2d)[last]
alterparam ns_n2d = $&x
let x = v(xdut.xmir.vbc)[last]
alterparam ns_vbc = $&x
let x = v(xdut.bias_buf)[last]
alterparam ns_bbuf = $&x
let x = v(xdut.bias_su)[last]
alterparam ns_bsu = $&x
let x = v(xdut.xsu.kill)[last]
alterparam ns_kill = $&x
reset
save v(VOUT) v(xdut.vts)
op
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids])
echo "core_high_ua = $&core"
ac dec 40 10 100meg
let h = v(VOUT)/v(xdut.vts)
wrdata stability_high.txt h
.endc
.end
