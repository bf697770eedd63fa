ring ratio case: transient ends too early
* ---------------------------------------------------------------
* meas_ring_fail_short.sp  run stops 4 us after the step
* ---------------------------------------------------------------
* expect: fail

Vout     vout 0   sin(1.2 0.1 1meg 1u 5e5)

.control
tran 1n 5u
let ring_step = 1u
.endc

.include ../../bench/ringratio.inc

.end
