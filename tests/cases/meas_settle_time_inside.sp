settle time case: inside when the window opens
* ---------------------------------------------------------------
* meas_settle_time_inside.sp  excursion before the window only
* ---------------------------------------------------------------
* expect: settle_us = 0 +- 1e-9

Vwave wave 0 pwl(0 0 5u 1.5 6u 1.02 40u 1)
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
