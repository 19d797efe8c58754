* stability   buffer loop gain in one range
* ============================================================================
* stability.sp   phase margin of the output follower
* ============================================================================
* montane.stability runs this deck once for each range. It checks the
* operating point against the last point of stability_sweep.sp.
.include benches/stability_top.spice

.control
save v(VOUT) v(xdut.vts) v(xdut.vtd) @n.xdut.xmir.xpcg.nsg13_hv_pmos[ids]
op
let core = 1e6*abs(@n.xdut.xmir.xpcg.nsg13_hv_pmos[ids])
echo "core_ua = $&core" > ac.params
echo "vout = $&v(VOUT)" >> ac.params
echo "xdut.vtd = $&v(xdut.vtd)" >> ac.params
ac dec 40 10 100meg
let h = v(VOUT)/v(xdut.vts)
wrdata stability.txt h
.endc
.end
