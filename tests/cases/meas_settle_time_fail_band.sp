settle time case: band out of range
* ---------------------------------------------------------------
* meas_settle_time_fail_band.sp  band given in percent instead of a fraction
* ---------------------------------------------------------------
* expect: fail

Vwave wave 0 pwl(0 0 1u 1)
Rwave wave 0 1k

.control
tran 10n 40u
set settle_signal     = v(wave)
set settle_from       = 10u
set settle_final_from = 35u
set settle_to         = 40u
set settle_band       = 5
.endc

.include ../../bench/settle_time.inc

.control
let settle_us = 1e6 * settle_time
echo settle_final = $&settle_final
echo settle_us = $&settle_us
.endc

.end
