settle time case: rising into the band
* ---------------------------------------------------------------
* meas_settle_time_basic.sp  0.8 V to 1 V over 4 us
* ---------------------------------------------------------------
* expect: settle_final = 1.0 +- 1e-6
* expect: settle_us = 3.0 +- 0.001

* 0.95 V is reached at 13 us, 3 us after the window opens
Vwave wave 0 pwl(0 0 10u 0.8 14u 1 40u 1)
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
