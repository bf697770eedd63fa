ring ratio case: damped sine after a step
* ---------------------------------------------------------------
* meas_ring_decay.sp  1 MHz ring decaying at 0.5 per us
* ---------------------------------------------------------------
* VOUT = 1.2 + 0.1 exp(-(t - 1u)/2u) sin(2pi 1M (t - 1u)) from the step at
* 1 us. The late window starts three periods after the early one, so the
* ratio is exp(-1.5) = 0.22313 and the early swing is 0.15748 V.
* expect: ring_ratio = 0.22313 +- 0.002
* expect: ring_early_v = 0.15748 +- 0.0005

Vout     vout 0   sin(1.2 0.1 1meg 1u 5e5)

.control
tran 1n 8u
let ring_step = 1u
.endc

.include ../../bench/ringratio.inc

.end
