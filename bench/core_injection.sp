core_injection  injector current into node a per volt of VIN
* ---------------------------------------------------------------
* core_injection.sp  cancellation current of the drawn core alone
* ---------------------------------------------------------------
* Two copies of ldo_core share one VIN that carries AC 1. Each holds its
* node a with a DC source at the level of node d, where a sits when the
* error amplifier is balanced, so that the OTA, stage2 and injector run at
* their normal bias; FB follows TAP, both at REF. Copy xon has
* its bank plates on VIN; copy xoff has them on a quiet DC source. The
* difference of the two AC currents into node a is the current that the
* injector adds through C_B, read at 100 kHz with C_B code 4.

.include ../spice/ldo_core.spice

.param cb_code=4 out_code=8 va_dc=1.0

Vin     vin 0        dc {vdd} ac 1
Vquiet  vquiet 0     dc {vdd}
Vref    ref 0        1.0
Vtap    tap 0        1.0
Vout    vout 0       1.2
Ven     en 0         {vdd}
Vmode   mode 0       {vdd}
Vpins   pin_supply 0 {vdd}
.include trim_pins.inc

xon   vin 0 vin    ref en mode tcb2 tcb1 tcb0 tap vout pg_on  ldo_core
xoff  vin 0 vquiet ref en mode tcb2 tcb1 tcb0 tap vout pg_off ldo_core

* the DC sources that hold node a of each copy
Vaon   xon.a  0 dc {va_dc}
Vaoff  xoff.a 0 dc {va_dc}

.control
* the level of node d moves little with node a: two passes settle it
op
alter vaon dc = v(xon.d)
alter vaoff dc = v(xon.d)
op
alter vaon dc = v(xon.d)
alter vaoff dc = v(xon.d)
op
print v(xon.a) v(xon.d) v(pg_on)
ac dec 10 1k 1meg
let iinj = mag(i(vaoff) - i(vaon)) * 1e9
meas ac iinj_na_per_v find iinj at=100k
.endc
.end
