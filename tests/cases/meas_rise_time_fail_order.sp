rise time case: window out of order
* ---------------------------------------------------------------
* meas_rise_time_fail_order.sp  final window before the start
* ---------------------------------------------------------------
* expect: fail

Vwave wave 0 pwl(0 0 1u 1)
Rwave wave 0 1k

.control
tran 10n 10u
set rise_signal     = v(wave)
set rise_from       = 9u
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
