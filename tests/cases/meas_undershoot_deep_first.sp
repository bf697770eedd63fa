undershoot case: deeper dip first
* ---------------------------------------------------------------
* meas_undershoot_deep_first.sp  dips of 150 mV then 100 mV
* ---------------------------------------------------------------
* expect: drop_mv = 150 +- 0.01

Vwave wave 0 pwl(0 1.2 5u 1.2 6u 1.05 7u 1.2 10u 1.2 11u 1.1 12u 1.2 20u 1.2)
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
