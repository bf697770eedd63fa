settle time case: missing node
* ---------------------------------------------------------------
* meas_settle_time_fail_no_node.sp  probe names a node that does not exist
* ---------------------------------------------------------------
* expect: fail

Vwave wave 0 pwl(0 0 1u 1)
Rwave wave 0 1k

.control
tran 10n 40u
set settle_signal     = v(nowave)
set settle_from       = 10u
set settle_final_from = 35u
set settle_to         = 40u
set settle_band       = 0.05
.endc

.include ../../bench/settle_time.inc

.control
let settle_us = 1e6 * settle_time
echo settle_final = $&settle_final
echo settle_us = $&settle_us
.endc

.end
