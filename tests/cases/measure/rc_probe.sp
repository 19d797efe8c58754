wrdata probe for the measure tests
* ============================================================================
* rc_probe.sp   real wrdata and echo output of a 1 us RC
* ============================================================================
V1  in  0    dc 0 ac 1
R1  in  out  1k
C1  out 0    1n

.control
ac dec 2 1k 1meg
wrdata rc_ac.txt v(out)
dc V1 0 1 0.5
wrdata rc_dc.txt v(out) i(V1)
let tau = 1e-6
echo "tau = $&tau" >> rc.params
echo "r = 1000" >> rc.params
.endc
.end
