* spread   untrimmed reading at the corner's 27 C, wide range, one mismatch sample
* ============================================================================
* spread.sp   untrimmed error through the nominal line
* ============================================================================
* The nominal line is the wide-range trim line of the typical corner without
* mismatch (transfer bench at tt). Regenerate both values when the core
* changes.
.include ip/montane_therm.spice
.include benches/adc_load.spice

* Supply through 1 ohm, RANGE through 1 kohm
VSUP   vsup  0     dc {vdd}
RSUP   vsup  VDD   1
VRNG   rng   0     dc 0
RRNG   rng   RANGE 1k

XDUT   VDD 0 RANGE VOUT   montane_therm
XLOAD  VOUT VDD 0         adc_load

* Stand-in for M1's well junction to its VDD ring, which extraction leaves out
CISO   XDUT.vts VDD   60f

.control
* Nominal line, from signoff sim transfer --corner tt
let vnom27    = 0.562206
let slope_nom = 1.734189e-3

save v(VOUT) @n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
op
let err = (v(VOUT) - vnom27) / slope_nom
let core = 1e6*@n.xdut.xcore.xn1.nsg13_hv_nmos[ids]
echo "error_c = $&err"
echo "core_ua = $&core"
.endc
.end
