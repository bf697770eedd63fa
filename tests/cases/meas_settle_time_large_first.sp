settle time case: large excursion first
* ---------------------------------------------------------------
* meas_settle_time_large_first.sp  1.3 V at 12 us, then 1.08 V at 20 us
* ---------------------------------------------------------------
* expect: settle_us = 10.375 +- 0.001

* The last exit ends at 20.375 us, where the fall from 1.08 V crosses 1.05 V.
Vwave wave 0 pwl(0 1 11.5u 1 12u 1.3 13u 1 19.5u 1 20u 1.08 21u 1 40u 1)
Rwave wave 0 1k

.control
tran 10n 40u
set settle_signal     = v(wave)
set settle_from       = 10u
set settle_final_from = 35u
set settle_to         = 40u
set settle_band       = 0.05
.endc

.include ../../bench/settle_time.inc

.control
let settle_us = 1e6 * settle_time
echo settle_final = $&settle_final
echo settle_us = $&settle_us
.endc

.end
