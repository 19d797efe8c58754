* stability_sweep   loop nodes at the corner's temperature, from the hot end
* ============================================================================
* stability_sweep.sp   DC sweep down to the corner, last point kept
* ============================================================================
* Newton finds the running core at the hot end and follows it down. Every
* node voltage at the corner's temperature goes to sweep_nodes.ic, from
* which montane.stability writes the AC deck's nodesets, and VOUT and VTD
* go to sweep.params, against which it checks the AC operating point.
.include benches/stability_top.spice

.control
let t_hot = $temp + 5*ceil((130 - $temp)/5)
set t_hot = "$&t_hot"
save v(VOUT) v(xdut.vtd)
dc temp $t_hot $temp -5
wrnodev sweep_nodes.ic
let last = length(v(VOUT)) - 1
echo "" > sweep.params
foreach node vout xdut.vtd
  let x = v({$node})[last]
  echo "{$node} = $&x" >> sweep.params
end
.endc
.end
