* power_up_fast   supply ramp of 10 us from 0 V in both ranges
* ============================================================================
* power_up_fast.sp   start-up after a 10 us supply ramp
* ============================================================================
.param t_ramp = 10u
.param t_step = 20n
.include benches/power_up.spice
.end
