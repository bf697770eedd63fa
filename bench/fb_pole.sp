fb_pole  FB pole and loop margin with the tap tree bypassed
* ---------------------------------------------------------------
* fb_pole.sp  FB pole and margin, tap tree in place or shorted
* ---------------------------------------------------------------

.include ../spice/ldo_core.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=1m bypass=0
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
* These expressions have no spaces because the sign-off tool reads only
* the first word after an equals sign when it looks for row parameters.
.param vin_dc={trimming>0.5?1.8:vdd}
.param mode_bit={trimming>0.5?1:mode}
.param load_dc={trimming>0.5?trim_iload:iload}
.param supply_ac=1 inj_v=0 inj_i=0 load_ac=0 tap_ac=0

* selected tap that the bypass shorts, -1 for none
* The trim runs with the tree in place, so both runs get the same codes.
.param bypass_code={(bypass>0.5)*(trimming<0.5)>0.5?out_code:-1}

* ---------------------------------------------------------------
* Regulator with the loop open at TAP
* ---------------------------------------------------------------
* The same top level as the stability bench, with the divider's tap
* (TAPD) and the core's tap pin (TAPL) on separate ports.
.subckt ldo_open VIN VSS VOUT REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0
+                TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 TAPD TAPL
xcore    VIN VSS VIN REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG   ldo_core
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

Vinj     tap_drive tap_load  dc 0 ac {inj_v}
Iinj     0 tap_load          dc 0 ac {inj_i}

CL       vout 0           100p
Bload    vout 0           I={load_dc}*(1-exp(-max(v(vout),0)/0.05))
Iprobe   vout 0           dc 0 ac {load_ac}
Itap     0 tap_drive      dc 0 ac {tap_ac}

* ---------------------------------------------------------------
* Tap tree bypass
* ---------------------------------------------------------------
* Diagnostic only, never part of the regulator. An ideal short (1 mOhm)
* from the selected string tap to the divider's TAP output removes the
* four switches of the tree. The nodes are named by their flattened
* hierarchical names, which ngspice joins to the divider's own nets.
* The unselected links are left at 1e18 Ohm, far above rshunt.
Rbypass0   xdut.xdiv.tap0   tap_drive  {abs(bypass_code-0)<0.5?1m:1e18}
Rbypass1   xdut.xdiv.tap1   tap_drive  {abs(bypass_code-1)<0.5?1m:1e18}
Rbypass2   xdut.xdiv.tap2   tap_drive  {abs(bypass_code-2)<0.5?1m:1e18}
Rbypass3   xdut.xdiv.tap3   tap_drive  {abs(bypass_code-3)<0.5?1m:1e18}
Rbypass4   xdut.xdiv.tap4   tap_drive  {abs(bypass_code-4)<0.5?1m:1e18}
Rbypass5   xdut.xdiv.tap5   tap_drive  {abs(bypass_code-5)<0.5?1m:1e18}
Rbypass6   xdut.xdiv.tap6   tap_drive  {abs(bypass_code-6)<0.5?1m:1e18}
Rbypass7   xdut.xdiv.tap7   tap_drive  {abs(bypass_code-7)<0.5?1m:1e18}
Rbypass8   xdut.xdiv.tap8   tap_drive  {abs(bypass_code-8)<0.5?1m:1e18}
Rbypass9   xdut.xdiv.tap9   tap_drive  {abs(bypass_code-9)<0.5?1m:1e18}
Rbypass10  xdut.xdiv.tap10  tap_drive  {abs(bypass_code-10)<0.5?1m:1e18}
Rbypass11  xdut.xdiv.tap11  tap_drive  {abs(bypass_code-11)<0.5?1m:1e18}
Rbypass12  xdut.xdiv.tap12  tap_drive  {abs(bypass_code-12)<0.5?1m:1e18}
Rbypass13  xdut.xdiv.tap13  tap_drive  {abs(bypass_code-13)<0.5?1m:1e18}
Rbypass14  xdut.xdiv.tap14  tap_drive  {abs(bypass_code-14)<0.5?1m:1e18}
Rbypass15  xdut.xdiv.tap15  tap_drive  {abs(bypass_code-15)<0.5?1m:1e18}

.nodeset v(vout)=1.2 v(tap_drive)=1.0 v(tap_load)=1.0 v(xdut.xcore.fb)=1.0

.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* Return ratio, two injections
* ---------------------------------------------------------------
.control
save v(vout) v(xdut.xcore.fb) v(tap_drive) v(tap_load) i(vinj)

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
* Feedback transfer and TAP node pole
* ---------------------------------------------------------------
.control
set fb_crossover = "$&loop_crossover"

* transfer from VOUT to FB, load current excited
alterparam inj_i=0
alterparam load_ac=1
reset
ac dec 50 10 1g
let fb_beta = v(xdut.xcore.fb)/v(vout)
let fb_tap_ratio = v(tap_drive)/v(vout)
let fb_gain = mag(fb_beta/fb_beta[0])
let fb_gain_min = vecmin(fb_gain)
let fb_gain_max = vecmax(fb_gain)
echo "fb_gain_min = $&fb_gain_min"
echo "fb_gain_max = $&fb_gain_max"
set fb_plot = $curplot

* TAP impedance with VOUT held
* A current is injected at TAP, and the part of the TAP voltage that
* follows VOUT is taken off with the ratio of the run above. What is left
* is the impedance of TAP to ground with VOUT held, C_FF included, whose
* pole C_FF's zero cancels in the transfer.
alterparam load_ac=0
alterparam tap_ac=1
reset
ac dec 50 10 1g
let fb_z = mag(v(tap_drive) - {$fb_plot}.fb_tap_ratio*v(vout))
let fb_z_norm = fb_z/fb_z[0]
let fb_freq = real(frequency)
let fb_points = length(fb_freq)
let fb_pole = 0
let fb_index = 1
while fb_index lt fb_points
  if (fb_pole eq 0) & (fb_z_norm[fb_index] lt 1/sqrt(2))
    let fb_share = (fb_z_norm[fb_index - 1] - 1/sqrt(2))/(fb_z_norm[fb_index - 1] - fb_z_norm[fb_index])
    let fb_pole = fb_freq[fb_index - 1]*(fb_freq[fb_index]/fb_freq[fb_index - 1])^fb_share
  end
  let fb_index = fb_index + 1
end
if fb_pole eq 0
  echo Error: the TAP impedance has no -3 dB point below 1 GHz
  quit 1
end
let fb_r_dc = fb_z[0]
echo "fb_pole_hz = $&fb_pole"
echo "tap_resistance_ohm = $&fb_r_dc"

* transfer phase at the loop crossover
alterparam tap_ac=0
alterparam load_ac=1
reset
ac lin 1 $fb_crossover $fb_crossover
let fb_phase = 180/pi*ph(v(xdut.xcore.fb)/v(vout))

echo "fb_phase_deg = $&fb_phase"
.endc

.end
