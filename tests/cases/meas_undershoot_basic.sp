undershoot case: single dip
* ---------------------------------------------------------------
* meas_undershoot_basic.sp  1.2 V dipping to 1.05 V
* ---------------------------------------------------------------
* expect: drop_level = 1.2 +- 1e-6
* expect: drop_mv = 150 +- 0.01

Vwave wave 0 pwl(0 1.2 5u 1.2 6u 1.05 8u 1.19 20u 1.19)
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
