window error case: worst error is a high VOUT in the first window
* ---------------------------------------------------------------
* meas_window_error_high_first.sp  worst error is a high VOUT in the first window
* ---------------------------------------------------------------
* expect: vout_error_mv = 21 +- 0.001

Vdummy dummy 0 1
Rdummy dummy 0 1k

.control
op
let window_max = vector(3)
let window_min = vector(3)
let window_max[0] = 1.221
let window_max[1] = 1.205
let window_max[2] = 1.201
let window_min[0] = 1.195
let window_min[1] = 1.19
let window_min[2] = 1.186
.endc

.include ../../bench/window_error.inc

.end
