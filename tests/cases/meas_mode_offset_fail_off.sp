mode offset case: the regulator is off in low power
* ---------------------------------------------------------------
* meas_mode_offset_fail_off.sp  the regulator is off in low power
* ---------------------------------------------------------------
* expect: fail

.param mode=1 iload=50u
Vout vout 0 {1.2*mode}
Rout vout 0 1k

* a plot of the deck's own is current when the measurement starts
.control
op
.endc

.include ../../bench/mode_offset.inc

.end
