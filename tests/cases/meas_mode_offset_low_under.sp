mode offset case: VOUT lower in low power
* ---------------------------------------------------------------
* meas_mode_offset_low_under.sp  VOUT lower in low power
* ---------------------------------------------------------------
* expect: mode_offset_mv = -4.5 +- 0.001

.param mode=1 iload=50u
Vout vout 0 {1.2 + 0.0045*mode}
Rout vout 0 1k

* a plot of the deck's own is current when the measurement starts
.control
op
.endc

.include ../../bench/mode_offset.inc

.end
