window error case: fewer minima than maxima
* ---------------------------------------------------------------
* meas_window_error_fail_short.sp  fewer minima than maxima
* ---------------------------------------------------------------
* expect: fail

Vdummy dummy 0 1
Rdummy dummy 0 1k

.control
op
let window_max = vector(3)
let window_min = vector(2)
let window_max[0] = 1.203
let window_max[1] = 1.212
let window_max[2] = 1.212
let window_min[0] = 1.19
let window_min[1] = 1.19
.endc

.include ../../bench/window_error.inc

.end
