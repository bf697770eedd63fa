first crossing case: level never reached
* ---------------------------------------------------------------
* meas_first_crossing_never.sp  wave stays below the level
* ---------------------------------------------------------------
* expect: cross_found = 0

Vwave wave 0 pwl(0 0 1u 0.8 5u 0.85)
Rwave wave 0 1k

.control
tran 10n 5u
set cross_signal = v(wave)
set cross_level  = 0.9
set cross_from   = 0.5u
set cross_to     = 5u
.endc

.include ../../bench/first_crossing.inc

.control
let cross_time_us = 1e6 * cross_time
echo cross_found = $&cross_found
echo cross_time_us = $&cross_time_us
.endc

.end
