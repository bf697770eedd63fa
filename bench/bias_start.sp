bias_start  bias start-up during a supply ramp from 0 V
* ---------------------------------------------------------------
* bias_start.sp  bias start-up on a VIN ramp from 0 V
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=50u
* No trim is run here, so the mid codes stand in for the trimmed ones.
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}
.param load_dc={trimming > 0.5 ? trim_iload : iload}
.param cb2={floor(cb_code/4)} cb1={floor(cb_code/2)-2*floor(cb_code/4)} cb0={cb_code-2*floor(cb_code/2)}
.param o3={floor(out_code/8)} o2={floor(out_code/4)-2*floor(out_code/8)}
.param o1={floor(out_code/2)-2*floor(out_code/4)} o0={out_code-2*floor(out_code/2)}

* ---------------------------------------------------------------
* Supply, reference and control pins
* ---------------------------------------------------------------
* VIN ramps from 0 V in 10 us, and every pin that is high follows it.
Vin      vin_src 0        dc {vin_dc} pwl(0 0 10u {vin_dc})
Rvin     vin_src vin      1

Vref     ref_src 0        1.0
Rref     ref_src ref      10k

Ren      vin_src en       1k
Vmode    mode_src 0       pwl(0 0 10u {(trimming > 0.5 ? 1 : mode) * vin_dc})
Rmode    mode_src mode    1k

Vcb2     cb2_src 0        pwl(0 0 10u {cb2*vin_dc})
Vcb1     cb1_src 0        pwl(0 0 10u {cb1*vin_dc})
Vcb0     cb0_src 0        pwl(0 0 10u {cb0*vin_dc})
Rcb2     cb2_src tcb2     1k
Rcb1     cb1_src tcb1     1k
Rcb0     cb0_src tcb0     1k
Vo3      o3_src 0         pwl(0 0 10u {o3*vin_dc})
Vo2      o2_src 0         pwl(0 0 10u {o2*vin_dc})
Vo1      o1_src 0         pwl(0 0 10u {o1*vin_dc})
Vo0      o0_src 0         pwl(0 0 10u {o0*vin_dc})
Ro3      o3_src to3       1k
Ro2      o2_src to2       1k
Ro1      o1_src to1       1k
Ro0      o0_src to0       1k

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

CL       vout 0           100p
Bload    vout 0           I={load_dc}*(1-exp(-max(v(vout),0)/0.05))

* ---------------------------------------------------------------
* Supply ramp
* ---------------------------------------------------------------
* The run starts with uic and no operating point, so every node and
* capacitor starts at 0 V. An operating point at t = 0 could instead
* land on the bias core's zero-current state or fail to converge, and
* would not show the start-up circuit at work.
.control
save v(vin) v(vout) v(xdut.xcore.xbias.nr) v(xdut.xcore.rdy)
tran 10n 40u uic

set settle_signal     = v(xdut.xcore.xbias.nr)
set settle_from       = 10u
set settle_final_from = 36u
set settle_to         = 40u
set settle_band       = 0.05
.endc

.include settle_time.inc

.control
let settle_us = 1e6 * settle_time
echo settle_us = $&settle_us
echo nr_final_v = $&settle_final

set rise_signal     = v(vout)
set rise_from       = 0
set rise_final_from = 36u
set rise_to         = 40u
.endc

.include rise_time.inc

.control
echo vout_overshoot_pct = $&rise_overshoot
echo vout_final_v = $&rise_final
echo vout_peak_v = $&rise_peak
meas tran rdy_end_v find v(xdut.xcore.rdy) at=40u
.endc

.end
