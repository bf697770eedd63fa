first crossing case: window and first of two
* ---------------------------------------------------------------
* meas_first_crossing_window.sp  crossings before and inside the window
* ---------------------------------------------------------------
* expect: cross_found = 1
* expect: cross_time_us = 2.9 +- 0.001

* A pulse crosses before the window opens at 1 us. Inside it the ramp
* crosses at 2.9 us, dips at 3.5 us and crosses again near 3.9 us.
Vwave wave 0 pwl(0 0 0.2u 0 0.3u 1 0.4u 1 0.5u 0 2u 0 3u 1 3.4u 1 3.5u 0.5 4u 1 5u 1)
Rwave wave 0 1k

.control
tran 10n 5u
set cross_signal = v(wave)
set cross_level  = 0.9
set cross_from   = 1u
set cross_to     = 5u
.endc

.include ../../bench/first_crossing.inc

.control
let cross_time_us = 1e6 * cross_time
echo cross_found = $&cross_found
echo cross_time_us = $&cross_time_us
.endc

.end
