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

.control
save v(VOUT) v(xdut.vts)
op
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids])
echo "core_wide_ua = $&core"
ac dec 40 10 100meg
let h = v(VOUT)/v(xdut.vts)
wrdata stability_wide.txt h

alterparam rsel = 1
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
