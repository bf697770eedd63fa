iq  ground current at 50 uA and VOUT shift at 1 mA in each mode
* ---------------------------------------------------------------
* iq.sp  ground current from a settled transient
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=50u
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={trimming>0.5?1.8:vdd}
.param load_dc={trimming > 0.5 ? trim_iload : iload}
.param mode_bit={trimming>0.5?1:mode}
.param mode_level={mode_bit*vin_dc}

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

CL       vout 0           100p
* The zero-volt source reads the load current.
Vsense   vout vload       0
Bload    vload 0          I={load_dc}*(1-exp(-max(v(vout),0)/0.05))

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc
.include core_nodeset.inc
.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* Settled transients, full then low power
* ---------------------------------------------------------------
* EN is high from the operating point on, and the last 5 us of each run
* are averaged. Each figure is printed before the next run, because the
* next run makes a new current plot.
.control
save v(vout) v(xdut.xcore.rdy) i(vin) i(vsense)

alterparam mode=1
reset
tran 10n 20u
meas tran vin_full   avg i(vin)             from=15u to=20u
meas tran load_full  avg i(vsense)          from=15u to=20u
meas tran rdy_full   min v(xdut.xcore.rdy)  from=15u to=20u
meas tran vout_full  avg v(vout)            from=15u to=20u

* A disabled regulator draws almost nothing and would pass the row.
if rdy_full lt 1.0
  echo Error: RDY is low in the settled window, full mode
  quit 1
end
let iq_full_ua = 1e6 * (-vin_full - load_full)
echo iq_full_ua = $&iq_full_ua

alterparam mode=0
reset
tran 10n 20u
meas tran vin_low    avg i(vin)             from=15u to=20u
meas tran load_low   avg i(vsense)          from=15u to=20u
meas tran rdy_low    min v(xdut.xcore.rdy)  from=15u to=20u
meas tran vout_low   avg v(vout)            from=15u to=20u

if rdy_low lt 1.0
  echo Error: RDY is low in the settled window, low-power mode
  quit 1
end
let iq_low_ua = 1e6 * (-vin_low - load_low)
echo iq_low_ua = $&iq_low_ua
.endc

* ---------------------------------------------------------------
* VOUT shift between the modes, 1 mA, same codes
* ---------------------------------------------------------------
.include mode_offset.inc

.end
