settle time case: large excursion second
* ---------------------------------------------------------------
* meas_settle_time_large_second.sp  1.08 V at 12 us, then 0.7 V at 20 us
* ---------------------------------------------------------------
* expect: settle_us = 10.833333 +- 0.001

* The excursion below the band ends at 20.833 us, where the rise from 0.7 V
* crosses 0.95 V.
Vwave wave 0 pwl(0 1 11.5u 1 12u 1.08 13u 1 19.5u 1 20u 0.7 21u 1 40u 1)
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
