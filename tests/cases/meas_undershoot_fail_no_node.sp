undershoot case: missing node
* ---------------------------------------------------------------
* meas_undershoot_fail_no_node.sp  probe names a node that does not exist
* ---------------------------------------------------------------
* expect: fail

Vwave wave 0 pwl(0 1.2 5u 1.2 6u 1.05)
Rwave wave 0 1k

.control
tran 10n 20u
set drop_signal      = v(nowave)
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
