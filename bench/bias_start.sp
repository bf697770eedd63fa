bias_start  bias start-up during a supply ramp from 0 V
* ---------------------------------------------------------------
* bias_start.sp  bias start-up on a VIN ramp from 0 V
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=50u ramp=10u
* No trim is run here, so the mid codes stand in for the trimmed ones.
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}
.param load_dc={trimming > 0.5 ? trim_iload : iload}

* ---------------------------------------------------------------
* Supply, reference and control pins
* ---------------------------------------------------------------
* VIN ramps from 0 V, and every pin that is high follows it. The settling
* is counted from the end of a short ramp, and from VIN = 1.45 V on a slow
* one.
Vin      vin_src 0        dc {vin_dc} pwl(0 0 {ramp} {vin_dc})
Rvin     vin_src vin      1

Vref     ref_src 0        1.0
Rref     ref_src ref      10k

Ren      vin_src en       1k
Emode    mode_src 0       vin_src 0 {trimming > 0.5 ? 1 : mode}
Rmode    mode_src mode    1k

Epins    pin_supply 0     vin_src 0 1
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

CL       vout 0           100p
Bload    vout 0           I={load_dc}*(1-exp(-max(v(vout),0)/0.05))

.csparam bias_ramp={ramp}
.csparam bias_count_from={ramp>100u?ramp*min(1.45/vdd,1):ramp}

* ---------------------------------------------------------------
* Supply ramp
* ---------------------------------------------------------------
* The run starts with uic and no operating point, so every node and
* capacitor starts at 0 V. An operating point at t = 0 could instead
* land on the bias core's zero-current state or fail to converge, and
* would not show the start-up circuit at work.
.control
save v(vin) v(vout) v(xdut.xcore.nr) v(xdut.xcore.rdy)
let bias_stop  = bias_ramp + 30u
let bias_step  = bias_ramp/1000
let bias_final = bias_ramp + 26u
tran $&bias_step $&bias_stop uic

set settle_signal     = v(xdut.xcore.nr)
set settle_from       = $&bias_count_from
set settle_final_from = $&bias_final
set settle_to         = $&bias_stop
set settle_band       = 0.05
.endc

.include settle_time.inc

.control
let settle_us = 1e6 * settle_time
echo settle_us = $&settle_us
echo nr_final_v = $&settle_final

set rise_signal     = v(vout)
set rise_from       = 0
set rise_final_from = $&bias_final
set rise_to         = $&bias_stop
.endc

.include rise_time.inc

.control
echo vout_overshoot_pct = $&rise_overshoot
echo vout_final_v = $&rise_final
echo vout_peak_v = $&rise_peak
meas tran rdy_end_v find v(xdut.xcore.rdy) at=$&bias_stop
.endc

.end
