rise time case: output never rises
* ---------------------------------------------------------------
* meas_rise_time_fail_zero.sp  final value of zero
* ---------------------------------------------------------------
* expect: fail

Vwave wave 0 0
Rwave wave 0 1k

.control
tran 10n 10u
set rise_signal     = v(wave)
set rise_from       = 0.5u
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
