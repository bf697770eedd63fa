rise time case: no overshoot
* ---------------------------------------------------------------
* meas_rise_time_monotonic.sp  ramp that never passes its final value
* ---------------------------------------------------------------
* expect: rise_final = 1.0 +- 1e-6
* expect: rise_t90_us = 3.6 +- 0.001
* expect: rise_overshoot_pct = 0 +- 1e-9

* 0 V at 2 us to 1 V at 6 us, crossing 0.9 V at 5.6 us
Vwave wave 0 pwl(0 0 2u 0 6u 1 10u 1)
Rwave wave 0 1k

.control
tran 10n 10u
set rise_signal     = v(wave)
set rise_from       = 2u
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
