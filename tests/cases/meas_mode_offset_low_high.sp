mode offset case: VOUT higher in low power
* ---------------------------------------------------------------
* meas_mode_offset_low_high.sp  VOUT higher in low power
* ---------------------------------------------------------------
* expect: mode_offset_mv = 3 +- 0.001

* The shift grows with the load, so the answer also shows that the
* points were taken at 1 mA and not at the deck's 50 uA.
.param mode=1 iload=50u
Vout vout 0 {1.2 - 2*iload + 3*iload*(1-mode)}
Rout vout 0 1k

* a plot of the deck's own is current when the measurement starts
.control
op
.endc

.include ../../bench/mode_offset.inc

.end
