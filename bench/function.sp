function  whole regulator in one transient
* ---------------------------------------------------------------
* function.sp  enable, load steps, mode change and ripple
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param iload=1m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}

* ---------------------------------------------------------------
* Supply with a 2.5 MHz 50 mVpp triangle
* ---------------------------------------------------------------
.include buck_ripple.inc

* ---------------------------------------------------------------
* Reference and control pins
* ---------------------------------------------------------------
Vref     ref_src 0        1.0
Rref     ref_src ref      10k

* EN at 1 us, low-power mode at 60 us
Ven      en_src 0         pwl(0 {trimming > 0.5 ? vin_dc : 0} 1u {trimming > 0.5 ? vin_dc : 0} 1.01u {vin_dc})
Ren      en_src en        1k
Vmode    mode_src 0       pwl(0 {vin_dc} 60u {vin_dc} 60.01u {trimming > 0.5 ? vin_dc : 0})
Rmode    mode_src mode    1k

Vpins    pin_supply 0     {vin_dc}
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

* 50 uA, 20 mA from 30 us, 1 mA from 45 us, 1 us edges
Vload    ctl 0            pwl(0 {trimming > 0.5 ? trim_iload : 50u} 30u {trimming > 0.5 ? trim_iload : 50u}
+                             31u {trimming > 0.5 ? trim_iload : 20m} 45u {trimming > 0.5 ? trim_iload : 20m}
+                             46u {trimming > 0.5 ? trim_iload : 1m})
CL       vout 0           100p
* The sink fades out near 0 V so that VOUT is not driven below ground while
* the regulator is off.
Bload    vout 0           I=v(ctl)*(1-exp(-max(v(vout),0)/0.05))

* The run starts with EN low, so the guesses are the disabled state
* except while the trim procedure runs.
.param vout_guess={trimming>0.5?1.2:0}
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc

* core guesses for the trim points only, where EN is high
.param mode_bit=1 load_dc={trim_iload}
.if (trimming > 0.5)
.include core_nodeset.inc
.endif

.include trim.inc

* ---------------------------------------------------------------
* Transient
* ---------------------------------------------------------------
.control
save v(vout) v(vin) v(xdut.pg) v(xdut.xcore.a)
* After the change to low power the bias currents settle through the mode
* filter (R3 in ldo_bias) over some 40 us at slow_cold, and the ripple
* grows with them, so the low-power window starts 55 us after the change.
tran 5n 120u

* settled windows: 50 uA, 20 mA, 1 mA, 1 mA low power
meas tran w50u_max  max v(vout) from=25u to=30u
meas tran w50u_min  min v(vout) from=25u to=30u
meas tran w20m_max  max v(vout) from=40u to=45u
meas tran w20m_min  min v(vout) from=40u to=45u
meas tran w1m_max   max v(vout) from=55u to=60u
meas tran w1m_min   min v(vout) from=55u to=60u
meas tran wlow_max  max v(vout) from=115u to=120u
meas tran wlow_min  min v(vout) from=115u to=120u
let window_max = vector(4)
let window_min = vector(4)
let window_max[0] = w50u_max
let window_max[1] = w20m_max
let window_max[2] = w1m_max
let window_max[3] = wlow_max
let window_min[0] = w50u_min
let window_min[1] = w20m_min
let window_min[2] = w1m_min
let window_min[3] = wlow_min
.endc

.include window_error.inc

.end
