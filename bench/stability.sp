stability  loop margin at TAP and load-step ringing
* ---------------------------------------------------------------
* stability.sp  return ratio at TAP and load-step ringing
* ---------------------------------------------------------------

.include ../spice/ldo_core.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=1m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
* These expressions have no spaces because the sign-off tool reads only
* the first word after an equals sign when it looks for row parameters.
.param vin_dc={trimming>0.5?1.8:vdd}
.param mode_bit={trimming>0.5?1:mode}
.param load_dc={trimming>0.5?trim_iload:iload}

* The supply carries the AC stimulus only while trimming. The loop runs
* switch it off and excite the break instead.
.param supply_ac=1 inj_v=0 inj_i=0

* ---------------------------------------------------------------
* Regulator with the loop open at TAP
* ---------------------------------------------------------------
* The top level of ldo.spice with the divider's tap (TAPD) and the core's
* tap pin (TAPL) on separate ports.
.subckt ldo_open VIN VSS VOUT REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0
+                TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 TAPD TAPL
xcore    VIN VSS VIN REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG   ldo_core
* zero-volt link so that the core's tap has a net name of its own
Vtapl    TAP      TAPL     0
xpass    VIN PG VOUT                                                  ldo_pass
xdiv     VIN VSS VOUT TAPD TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0     ldo_divider
xwpg     PG   VSS cparasitic c=200f
xwvout   VOUT VSS cparasitic c=300f
xwtap    TAPD VSS cparasitic c=10f
.ends ldo_open

* ---------------------------------------------------------------
* Supply
* ---------------------------------------------------------------
Vin      vin_src 0        dc {vin_dc} ac {supply_ac}
Rvin     vin_src vin      1

* ---------------------------------------------------------------
* Reference and control pins
* ---------------------------------------------------------------
Vref     ref_src 0        1.0
Rref     ref_src ref      10k

Ven      en_src 0         {vin_dc}
Ren      en_src en        1k
Vmode    mode_src 0       {mode_bit*vin_dc}
Rmode    mode_src mode    1k

Vpins    pin_supply 0     {vin_dc}
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator, break and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0 tap_drive tap_load  ldo_open

* Tian injection, driving side tap_drive, loaded side tap_load
* The series source has its positive terminal on the driving side, which
* is the sign that the return ratio formula of loopgain.inc expects.
Vinj     tap_drive tap_load  dc 0 ac {inj_v}
Iinj     0 tap_load          dc 0 ac {inj_i}

* 10 % load step at 2 us, 10 ns edge
Vload    ctl 0            pwl(0 {load_dc} 2u {load_dc} 2.01u {trimming > 0.5 ? trim_iload : 1.1*iload})
CL       vout 0           100p
Bload    vout 0           I=v(ctl)*(1-exp(-max(v(vout),0)/0.05))

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(tap_drive)={vout_guess/1.2} v(tap_load)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc
.include core_nodeset.inc

.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* Return ratio, two injections
* ---------------------------------------------------------------
.control
save v(tap_drive) v(tap_load) i(vinj) v(vout) v(xdut.xcore.rdy)

alterparam supply_ac=0
alterparam inj_v=1
alterparam inj_i=0
reset
ac dec 50 10 1g
let loop_tv = -v(tap_drive)/v(tap_load)
set loop_plot = $curplot

alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 50 10 1g
let loop_tv = {$loop_plot}.loop_tv
let loop_i2 = i(vinj)
.endc

.include loopgain.inc

* ---------------------------------------------------------------
* Load step
* ---------------------------------------------------------------
.control
alterparam inj_i=0
reset
save v(vout) v(xdut.xcore.rdy)
tran 5n 8u
let stability_rdy = v(xdut.xcore.rdy)[0]
echo "rdy_v = $&stability_rdy"
let ring_step = 2u
.endc

.include ringratio.inc

.end
