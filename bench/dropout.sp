dropout  VOUT error at the lowest supply
* ---------------------------------------------------------------
* dropout.sp  trimmed VOUT error at low supply, 20 mA
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=20m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
* These expressions have no spaces because the sign-off tool reads only
* the first word after an equals sign when it looks for row parameters.
.param vin_dc={trimming>0.5?1.8:vdd}
.param mode_bit={trimming>0.5?1:mode}
.param load_dc={trimming>0.5?trim_iload:iload}

* ---------------------------------------------------------------
* Supply
* ---------------------------------------------------------------
Vin      vin_src 0        dc {vin_dc} ac 1
Rvin     vin_src vin      1

* ---------------------------------------------------------------
* Reference and control pins
* ---------------------------------------------------------------
Vref     ref_src 0        1.0
Rref     ref_src ref      10k

* The pin levels follow the supply, which is swept to reach the low-supply
* operating point.
Een      en_src 0         vin_src 0 1
Ren      en_src en        1k
Emode    mode_src 0       vin_src 0 {mode_bit}
Rmode    mode_src mode    1k

Epins    pin_supply 0     vin_src 0 1
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

Vload    ctl 0            dc {load_dc}
CL       vout 0           100p
Bload    vout 0           I=v(ctl)*(1-exp(-max(v(vout),0)/0.05))

* bench supply, read back by the control block
Vp_vdd   p_vdd 0          {vdd}
Rp_vdd   p_vdd 0          1meg

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc
.include core_nodeset.inc

.include trim.inc

* ---------------------------------------------------------------
* Trimmed value and error
* ---------------------------------------------------------------
.control
save v(vout) v(vin) v(vin_src) v(xdut.pg) v(xdut.xcore.rdy) v(p_vdd)

* trimmed value, 27 C, 1.8 V, 1 mA
alterparam trimming=1
alterparam trim_iload=1m
reset
option temp=27
op
let dropout_trimmed = v(vout)
set dropout_trimmed_text = "$&dropout_trimmed"

let dropout_probe = v(p_vdd)
set dropout_vdd = "$&dropout_probe"

* bench supply, corner temperature, 20 mA
* A direct operating point at the low supply can fall back to a transient
* one that leaves the soft-start capacitor off its equilibrium. The point
* is reached instead by a supply sweep from 1.8 V, which starts where the
* trim converged.
alterparam trimming=0
alterparam trim_iload=20m
reset
let dropout_step = (dropout_probe - 1.8)/7
set dropout_step_text = "$&dropout_step"
if abs(dropout_step) lt 1u
  op
else
  dc vin 1.8 $dropout_vdd $dropout_step_text
end
let dropout_last = length(v(vout)) - 1
let dropout_trimmed = $dropout_trimmed_text
let dropout_vout = v(vout)[dropout_last]
let dropout_vsd = v(vin)[dropout_last] - dropout_vout
let dropout_pg = v(xdut.pg)[dropout_last]
let dropout_rdy = v(xdut.xcore.rdy)[dropout_last]
let dropout_vin = v(vin_src)[dropout_last]
let vout_error_pct = 100*abs(dropout_vout - dropout_trimmed)/dropout_trimmed
echo "vout_trimmed_v = $&dropout_trimmed"
echo "vin_source_v = $&dropout_vin"
echo "vout_v = $&dropout_vout"
echo "pass_vsd_v = $&dropout_vsd"
echo "pg_v = $&dropout_pg"
echo "rdy_v = $&dropout_rdy"
echo "vout_error_pct = $&vout_error_pct"
.endc

.end
