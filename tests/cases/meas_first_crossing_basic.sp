first crossing case: straight ramp
* ---------------------------------------------------------------
* meas_first_crossing_basic.sp  ramp through 0.9 V
* ---------------------------------------------------------------
* expect: cross_found = 1
* expect: cross_time_us = 1.9 +- 0.001

* 0 V at 1 us to 1 V at 2 us, so 0.9 V is crossed at 1.9 us
Vwave wave 0 pwl(0 0 1u 0 2u 1 5u 1)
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
