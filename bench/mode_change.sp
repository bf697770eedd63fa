mode_change  VOUT and RDY through MODE changes under load
* ---------------------------------------------------------------
* mode_change.sp  full to low power and back under load
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param iload=2m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}
.param load_dc={trimming>0.5?trim_iload:iload}
.param mode_full={vin_dc}
.param mode_low={trimming>0.5?vin_dc:0}
.param mode_bit=1

* ---------------------------------------------------------------
* Supply, reference and control pins
* ---------------------------------------------------------------
Vin      vin_src 0        dc {vin_dc} ac 1
Rvin     vin_src vin      1

Vref     ref_src 0        1.0
Rref     ref_src ref      10k

Ven      en_src 0         {vin_dc}
Ren      en_src en        1k

* low power at 10 us, full again at 50 us, 10 ns edges
Vmode    mode_src 0       pwl(0 {mode_full} 10u {mode_full} 10.01u {mode_low}
+                             50u {mode_low} 50.01u {mode_full})
Rmode    mode_src mode    1k

Vpins    pin_supply 0     {vin_dc}
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

CL       vout 0           100p
Bload    vout 0           I={load_dc}*(1-exp(-max(v(vout),0)/0.05))

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc
.include core_nodeset.inc
.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* MODE changes
* ---------------------------------------------------------------
* Each excursion is the largest |VOUT - level| after the edge, where the
* level is the mean of VOUT over the 5 us before the edge, so a settled
* offset between the modes counts as well.
.control
save v(vout) v(vin) v(xdut.xcore.rdy)
tran 5n 90u

meas tran level_full avg v(vout) from=5u  to=10u
meas tran level_low  avg v(vout) from=45u to=50u
meas tran high_low   max v(vout) from=10u to=50u
meas tran low_low    min v(vout) from=10u to=50u
meas tran high_full  max v(vout) from=50u to=90u
meas tran low_full   min v(vout) from=50u to=90u

let to_low_mv  = 1000 * max(high_low - level_full, level_full - low_low)
let to_full_mv = 1000 * max(high_full - level_low, level_low - low_full)
let mode_excursion_mv = max(to_low_mv, to_full_mv)
echo to_low_mv = $&to_low_mv
echo to_full_mv = $&to_full_mv
echo mode_excursion_mv = $&mode_excursion_mv

let rdy_ratio = v(xdut.xcore.rdy) / v(vin)
meas tran rdy_min_ratio min rdy_ratio from=5u to=90u
.endc

.end
