ripple_low  buck ripple in low-power mode, triangle inside the VIN range
* ---------------------------------------------------------------
* ripple_low.sp  VOUT window with a 2.5 MHz triangle on VIN,
*                low-power mode from enable on
* ---------------------------------------------------------------
* The function bench runs low power for its last window only, at 1 mA,
* with the triangle centred on the corner's supply. Here the regulator
* starts in low-power mode and carries iload throughout, and a row sets
* vdd to the triangle's centre, so that the triangle can lie inside the
* 1.45 to 2.0 V range at either end.

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param iload=2m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}
* These expressions have no spaces because the sign-off tool reads only
* the first word after an equals sign when it looks for row parameters.
.param load_now={trimming>0.5?trim_iload:iload}

* ---------------------------------------------------------------
* Supply with a 2.5 MHz 50 mVpp triangle
* ---------------------------------------------------------------
.include buck_ripple.inc

* ---------------------------------------------------------------
* Reference and control pins
* ---------------------------------------------------------------
Vref     ref_src 0        1.0
Rref     ref_src ref      10k

* EN at 1 us; MODE low except while the trim runs, which is in full mode
Ven      en_src 0         pwl(0 {trimming > 0.5 ? vin_dc : 0} 1u {trimming > 0.5 ? vin_dc : 0} 1.01u {vin_dc})
Ren      en_src en        1k
Vmode    mode_src 0       {trimming > 0.5 ? vin_dc : 0}
Rmode    mode_src mode    1k

Vpins    pin_supply 0     {vin_dc}
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

CL       vout 0           100p
* iload from the start; the sink fades out near 0 V so that VOUT is not
* driven below ground while the regulator is off.
Bload    vout 0           I={load_now}*(1-exp(-max(v(vout),0)/0.05))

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
* The soft-start ends near 20 us at slow_cold. The window starts 30 us
* later.
.control
save v(vout) v(vin)
tran 5n 55u
meas tran wlow_max max v(vout) from=50u to=55u
meas tran wlow_min min v(vout) from=50u to=55u
let window_max = vector(1)
let window_min = vector(1)
let window_max[0] = wlow_max
let window_min[0] = wlow_min
.endc

.include window_error.inc

.end
