rise time case: ramp with overshoot
* ---------------------------------------------------------------
* meas_rise_time_overshoot.sp  ramp to 1.26 V settling at 1.2 V
* ---------------------------------------------------------------
* expect: rise_final = 1.2 +- 1e-6
* expect: rise_peak = 1.26 +- 1e-6
* expect: rise_t90_us = 1.714286 +- 0.001
* expect: rise_overshoot_pct = 5 +- 0.001

* 0 V at 1 us to 1.26 V at 3 us, so 1.08 V is crossed 1.714 us after the
* start. The final window ignores the peak.
Vwave wave 0 pwl(0 0 1u 0 3u 1.26 4u 1.2 10u 1.2)
Rwave wave 0 1k

.control
tran 10n 10u
set rise_signal     = v(wave)
set rise_from       = 1u
set rise_final_from = 8u
set rise_to         = 10u
.endc

.include ../../bench/rise_time.inc

.control
let rise_t90_us = 1e6 * rise_t90
echo rise_final = $&rise_final
echo rise_peak = $&rise_peak
echo rise_t90_us = $&rise_t90_us
echo rise_overshoot_pct = $&rise_overshoot
.endc

.end
