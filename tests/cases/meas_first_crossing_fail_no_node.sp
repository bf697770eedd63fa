first crossing case: missing node
* ---------------------------------------------------------------
* meas_first_crossing_fail_no_node.sp  probe names a node that does not exist
* ---------------------------------------------------------------
* expect: fail

Vwave wave 0 pwl(0 0 1u 1)
Rwave wave 0 1k

.control
tran 10n 5u
set cross_signal = v(nowave)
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
