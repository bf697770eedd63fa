load_step  undershoot for a 0.1 to 20 mA step
* ---------------------------------------------------------------
* load_step.sp  0.1 to 20 mA load step and release
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload_low=0.1m iload_high=20m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}
.param load_low={trimming > 0.5 ? trim_iload : iload_low}
.param load_high={trimming > 0.5 ? trim_iload : iload_high}
.param mode_bit={trimming>0.5?1:mode}
.param mode_level={mode_bit*vin_dc}
.param load_dc={load_low}

* ---------------------------------------------------------------
* Supply, reference and control pins
* ---------------------------------------------------------------
Vin      vin_src 0        dc {vin_dc} ac 1
Rvin     vin_src vin      1

Vref     ref_src 0        1.0
Rref     ref_src ref      10k

Ven      en_src 0         {vin_dc}
Ren      en_src en        1k
Vmode    mode_src 0       {mode_level}
Rmode    mode_src mode    1k

Vpins    pin_supply 0     {vin_dc}
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

* step at 5 us and release at 20 us, 1 us edges
Vload    ctl 0            pwl(0 {load_low} 5u {load_low} 6u {load_high} 20u {load_high} 21u {load_low})
CL       vout 0           100p
Bload    vout 0           I=v(ctl)*(1-exp(-max(v(vout),0)/0.05))

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc
.include core_nodeset.inc
.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* Load step
* ---------------------------------------------------------------
.control
save v(vout) v(xdut.pg) v(xdut.xcore.rdy)
tran 5n 35u

meas tran rdy_before min v(xdut.xcore.rdy) from=4u to=5u
if rdy_before lt 1.0
  echo Error: RDY is low before the load step
  quit 1
end

set drop_signal      = v(vout)
set drop_before_from = 4u
set drop_at          = 5u
set drop_to          = 20u
.endc

.include undershoot.inc

.control
let undershoot_mv = 1000 * drop
echo undershoot_mv = $&undershoot_mv

set drop_signal      = v(xdut.pg)
.endc

.include undershoot.inc

.control
let pg_swing_mv = 1000 * drop
echo pg_swing_mv = $&pg_swing_mv

* release overshoot, the rise above the level before the release
set drop_signal      = -v(vout)
set drop_before_from = 19u
set drop_at          = 20u
set drop_to          = 35u
.endc

.include undershoot.inc

.control
let release_overshoot_mv = 1000 * drop
echo release_overshoot_mv = $&release_overshoot_mv
.endc

.end
