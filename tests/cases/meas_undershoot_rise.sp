undershoot case: rise after the event
* ---------------------------------------------------------------
* meas_undershoot_rise.sp  no dip, the wave steps up
* ---------------------------------------------------------------
* expect: drop_mv = 0 +- 0.01

* A dip before the event must not count.
Vwave wave 0 pwl(0 1.2 2u 1.2 3u 0.9 3.5u 1.2 5u 1.2 6u 1.3 20u 1.3)
Rwave wave 0 1k

.control
tran 10n 20u
set drop_signal      = v(wave)
set drop_before_from = 4u
set drop_at          = 5u
set drop_to          = 20u
.endc

.include ../../bench/undershoot.inc

.control
let drop_mv = 1000 * drop
echo drop_level = $&drop_level
echo drop_mv = $&drop_mv
.endc

.end
