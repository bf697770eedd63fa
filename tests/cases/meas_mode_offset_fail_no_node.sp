mode offset case: the deck has no VOUT
* ---------------------------------------------------------------
* meas_mode_offset_fail_no_node.sp  the deck has no VOUT
* ---------------------------------------------------------------
* expect: fail

.param mode=1 iload=50u
Vout out 0 {1.2 + 0.003*(1-mode)}
Rout out 0 1k

* a plot of the deck's own is current when the measurement starts
.control
op
.endc

.include ../../bench/mode_offset.inc

.end
