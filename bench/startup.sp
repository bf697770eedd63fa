startup  enable response in each mode
* ---------------------------------------------------------------
* startup.sp  enable, re-enable and REF step
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=50u
.param curves=0
.csparam startup_curves={curves}
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}
.param load_dc={trimming > 0.5 ? trim_iload : iload}
.param mode_level={(trimming > 0.5 ? 1 : mode) * vin_dc}
.param en_idle={trimming > 0.5 ? vin_dc : 0}
.param ref_step_at=1

* ---------------------------------------------------------------
* Supply, reference and control pins
* ---------------------------------------------------------------
Vin      vin_src 0        dc {vin_dc} ac 1
Rvin     vin_src vin      1

* enable at 1 us, disable at 41 us, enable again at 46 us
* REF steps to 1.02 V at ref_step_at, beyond the run unless a run moves it.
Vref     ref_src 0        pwl(0 1.0 {ref_step_at} 1.0 {ref_step_at + 10n} 1.02)
Rref     ref_src ref      10k

Ven      en_src 0         pwl(0 {en_idle} 1u {en_idle} 1.01u {vin_dc} 41u {vin_dc}
+                             41.01u {en_idle} 46u {en_idle} 46.01u {vin_dc})
Ren      en_src en        1k
Vmode    mode_src 0       {mode_level}
Rmode    mode_src mode    1k

Vpins    pin_supply 0     {vin_dc}
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
* The zero-volt source in VSS reads the ground current.
xdut     vin vss vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo
Vss      vss 0            0

CL       vout 0           100p
Bload    vout 0           I={load_dc}*(1-exp(-max(v(vout),0)/0.05))

* The run starts with EN low, so the guesses are the disabled state
* except while the trim procedure runs.
.param vout_guess={trimming>0.5?1.2:0}
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc

* core guesses for the trim points only, where EN is high
.param mode_bit={trimming>0.5?1:mode}
.if (trimming > 0.5)
.include core_nodeset.inc
.endif
.include trim.inc

* ---------------------------------------------------------------
* Full mode, enable and re-enable
* ---------------------------------------------------------------
* Pass current is taken as the VIN pin current less the ground current
* at the VSS pin. By KCL this is the current out of the VOUT pin, which
* differs from the pass device's own current by the divider current of a
* few uA. The VIN current alone would count the core's inrush at enable
* (1.7 mA peak at tt) as pass current.
.control
save v(vout) v(ref) v(vin) v(xdut.pg) v(xdut.xcore.rdy) v(xdut.xcore.fb) v(xdut.xcore.tail) i(vin) i(vss)

alterparam mode=1
alterparam ref_step_at=1
reset
tran 10n 86u
let pass_current = -i(vin) - i(vss)
* curves for the datasheet, only when asked for
if startup_curves gt 0.5
  wrdata startup.txt v(vout) v(xdut.xcore.rdy)
end

set rise_signal     = v(vout)
set rise_from       = 1u
set rise_final_from = 37u
set rise_to         = 41u
.endc

.include rise_time.inc

.control
let t90_full_us        = 1e6 * rise_t90
let overshoot_full_pct = rise_overshoot
echo t90_full_us = $&t90_full_us
echo overshoot_full_pct = $&overshoot_full_pct
echo final_full_v = $&rise_final
echo peak_full_v = $&rise_peak
meas tran tail_min_full_v min v(xdut.xcore.tail) from=1u to=41u
meas tran ipass_max_full_a max pass_current from=1u to=41u

* gate hold, the lowest PG below VIN from EN until RDY
meas tran rdy_rise_full when v(xdut.xcore.rdy)=0.7 rise=1
let pg_drop = v(vin) - v(xdut.pg)
meas tran pg_drop_full_v max pg_drop from=1u to=$&rdy_rise_full
let pg_drop_before_rdy_mv = 1000 * pg_drop_full_v
echo pg_drop_before_rdy_mv = $&pg_drop_before_rdy_mv

set cross_signal = pass_current
set cross_level  = 1m
set cross_from   = 1u
set cross_to     = 41u
.endc

.include first_crossing.inc

.control
if cross_found gt 0.5
  let ipass_1ma_full_us = 1e6 * cross_time
  echo ipass_1ma_full_us = $&ipass_1ma_full_us
  meas tran fb_1ma_full_v  find v(xdut.xcore.fb) at=$&cross_time
  meas tran ref_1ma_full_v find v(ref)           at=$&cross_time
else
  echo pass current stays below 1 mA after the full-mode enable
end

* re-enable after 5 us off
set rise_signal     = v(vout)
set rise_from       = 46u
set rise_final_from = 82u
set rise_to         = 86u
.endc

.include rise_time.inc

.control
let t90_restart_us        = 1e6 * rise_t90
let overshoot_restart_pct = rise_overshoot
echo t90_restart_us = $&t90_restart_us
echo overshoot_restart_pct = $&overshoot_restart_pct
echo final_restart_v = $&rise_final
echo peak_restart_v = $&rise_peak
meas tran tail_min_restart_v min v(xdut.xcore.tail) from=46u to=86u
meas tran ipass_max_restart_a max pass_current from=46u to=86u

set cross_signal = pass_current
set cross_level  = 1m
set cross_from   = 46u
set cross_to     = 86u
.endc

.include first_crossing.inc

.control
if cross_found gt 0.5
  let ipass_1ma_restart_us = 1e6 * cross_time
  echo ipass_1ma_restart_us = $&ipass_1ma_restart_us
  meas tran fb_1ma_restart_v  find v(xdut.xcore.fb) at=$&cross_time
  meas tran ref_1ma_restart_v find v(ref)           at=$&cross_time
else
  echo pass current stays below 1 mA after the full-mode re-enable
end

* ---------------------------------------------------------------
* Full mode, REF step
* ---------------------------------------------------------------
* The step comes 20 us after EN, while VOUT is still about 1 % short of
* its final value, so only the peak is reported.
alterparam ref_step_at=21u
reset
tran 10n 41u
meas tran ref_step_peak_v  max v(vout) from=21u to=41u
meas tran ref_step_final_v avg v(vout) from=37u to=41u

* ---------------------------------------------------------------
* Low-power mode, enable
* ---------------------------------------------------------------
alterparam mode=0
alterparam ref_step_at=1
reset
tran 10n 41u
let pass_current = -i(vin) - i(vss)

set rise_signal     = v(vout)
set rise_from       = 1u
set rise_final_from = 37u
set rise_to         = 41u
.endc

.include rise_time.inc

.control
let t90_low_us        = 1e6 * rise_t90
let overshoot_low_pct = rise_overshoot
echo t90_low_us = $&t90_low_us
echo overshoot_low_pct = $&overshoot_low_pct
echo final_low_v = $&rise_final
echo peak_low_v = $&rise_peak
meas tran tail_min_low_v min v(xdut.xcore.tail) from=1u to=41u
meas tran ipass_max_low_a max pass_current from=1u to=41u

set cross_signal = pass_current
set cross_level  = 1m
set cross_from   = 1u
set cross_to     = 41u
.endc

.include first_crossing.inc

.control
if cross_found gt 0.5
  let ipass_1ma_low_us = 1e6 * cross_time
  echo ipass_1ma_low_us = $&ipass_1ma_low_us
  meas tran fb_1ma_low_v  find v(xdut.xcore.fb) at=$&cross_time
  meas tran ref_1ma_low_v find v(ref)           at=$&cross_time
else
  echo pass current stays below 1 mA after the low-power enable
end
.endc

.end
