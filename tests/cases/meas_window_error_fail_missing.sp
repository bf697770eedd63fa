window error case: the minima were never measured
* ---------------------------------------------------------------
* meas_window_error_fail_missing.sp  the minima were never measured
* ---------------------------------------------------------------
* expect: fail

Vdummy dummy 0 1
Rdummy dummy 0 1k

.control
op
let window_max = vector(2)
let window_max[0] = 1.203
let window_max[1] = 1.212
.endc

.include ../../bench/window_error.inc

.end
