gate_loop  gate-loop margin at C_F's plate and supply-gain peak
* ---------------------------------------------------------------
* gate_loop.sp  gate loop at C_F's plate, supply-gain peak
* ---------------------------------------------------------------

.include ../spice/ldo_core.spice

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

* The supply carries the AC stimulus while trimming and for the supply
* gain. The gate-loop runs switch it off and excite the break instead.
.param supply_ac=1 inj_v=0 inj_i=0

* ---------------------------------------------------------------
* Regulator with the gate loop open at C_F's plate
* ---------------------------------------------------------------
* The top level of ldo.spice with C_F's VOUT plate (VOUT_CF) on a port of
* its own. The regulation loop stays closed through the divider.
.subckt ldo_gate VIN VSS VOUT REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0
+                TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 VOUT_CF
xcore    VIN VSS VIN REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT_CF PG  ldo_core
xpass    VIN PG VOUT                                                    ldo_pass
xdiv     VIN VSS VOUT TAP TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0        ldo_divider
xwpg     PG   VSS cparasitic c=200f
xwvout   VOUT VSS cparasitic c=300f
xwtap    TAP  VSS cparasitic c=10f
.ends ldo_gate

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
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0 plate  ldo_gate

* Tian injection, driving side vout, loaded side C_F's plate
Vinj     vout plate       dc 0 ac {inj_v}
Iinj     0 plate          dc 0 ac {inj_i}

CL       vout 0           100p
Bload    vout 0           I={load_dc}*(1-exp(-max(v(vout),0)/0.05))

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(plate)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc
.include core_nodeset.inc

.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* Supply gain, loops closed
* ---------------------------------------------------------------
.control
save v(vout) v(vin) v(plate) i(vinj) v(xdut.xcore.rdy)
op
let gate_rdy = v(xdut.xcore.rdy)
echo "rdy_v = $&gate_rdy"

ac dec 50 10 100meg
let gate_supply_db = db(v(vout)/v(vin))
let gate_supply_freq = real(frequency)
let gate_points = length(gate_supply_db)
let gate_peak = gate_supply_db[0]
let gate_peak_freq = gate_supply_freq[0]
let gate_index = 1
while gate_index lt gate_points
  if gate_supply_db[gate_index] gt gate_peak
    let gate_peak = gate_supply_db[gate_index]
    let gate_peak_freq = gate_supply_freq[gate_index]
  end
  let gate_index = gate_index + 1
end
echo "psr_peak_db = $&gate_peak"
echo "psr_peak_hz = $&gate_peak_freq"
unlet gate_points gate_index

* ---------------------------------------------------------------
* Gate-loop return ratio, two injections
* ---------------------------------------------------------------
alterparam supply_ac=0
alterparam inj_v=1
alterparam inj_i=0
reset
ac dec 50 10 1g
let loop_tv = -v(vout)/v(plate)
set loop_plot = $curplot

alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 50 10 1g
let loop_tv = {$loop_plot}.loop_tv
let loop_i2 = i(vinj)

* The gate loop starts from zero gain at DC, because C_F blocks it.
set loop_band
.endc

.include loopgain.inc

.end
