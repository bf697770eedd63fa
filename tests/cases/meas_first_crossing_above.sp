first crossing case: above when the window opens
* ---------------------------------------------------------------
* meas_first_crossing_above.sp  wave already above the level
* ---------------------------------------------------------------
* expect: cross_found = 1
* expect: cross_time_us = 1.5 +- 0.001

Vwave wave 0 pwl(0 0 0.2u 1 5u 1)
Rwave wave 0 1k

.control
tran 10n 5u
set cross_signal = v(wave)
set cross_level  = 0.9
set cross_from   = 1.5u
set cross_to     = 5u
.endc

.include ../../bench/first_crossing.inc

.control
let cross_time_us = 1e6 * cross_time
echo cross_found = $&cross_found
echo cross_time_us = $&cross_time_us
.endc

.end
