rise time case: higher peak second
* ---------------------------------------------------------------
* meas_rise_time_peak_second.sp  peaks of 1.05 V then 1.1 V
* ---------------------------------------------------------------
* expect: rise_final = 1.0 +- 1e-6
* expect: rise_peak = 1.1 +- 1e-6
* expect: rise_overshoot_pct = 10 +- 0.001

Vwave wave 0 pwl(0 0 1u 0 2u 1.05 3u 1 4u 1.1 5u 1 10u 1)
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
