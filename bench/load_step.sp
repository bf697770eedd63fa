load_step  undershoot for a 0.1 to 20 mA step
* ---------------------------------------------------------------
* load_step.sp  0.1 to 20 mA load step, full mode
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
.param mode_level={(trimming > 0.5 ? 1 : mode) * vin_dc}
.param cb2={floor(cb_code/4)} cb1={floor(cb_code/2)-2*floor(cb_code/4)} cb0={cb_code-2*floor(cb_code/2)}
.param o3={floor(out_code/8)} o2={floor(out_code/4)-2*floor(out_code/8)}
.param o1={floor(out_code/2)-2*floor(out_code/4)} o0={out_code-2*floor(out_code/2)}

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

Vcb2     cb2_src 0        {cb2*vin_dc}
Vcb1     cb1_src 0        {cb1*vin_dc}
Vcb0     cb0_src 0        {cb0*vin_dc}
Rcb2     cb2_src tcb2     1k
Rcb1     cb1_src tcb1     1k
Rcb0     cb0_src tcb0     1k
Vo3      o3_src 0         {o3*vin_dc}
Vo2      o2_src 0         {o2*vin_dc}
Vo1      o1_src 0         {o1*vin_dc}
Vo0      o0_src 0         {o0*vin_dc}
Ro3      o3_src to3       1k
Ro2      o2_src to2       1k
Ro1      o1_src to1       1k
Ro0      o0_src to0       1k

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

* step at 5 us with a 1 us edge
Vload    ctl 0            pwl(0 {load_low} 5u {load_low} 6u {load_high})
CL       vout 0           100p
Bload    vout 0           I=v(ctl)*(1-exp(-max(v(vout),0)/0.05))

.nodeset v(vout)=1.2 v(xdut.tap)=1.0 v(xdut.xcore.fb)=1.0
.include trim.inc

* ---------------------------------------------------------------
* Load step
* ---------------------------------------------------------------
.control
save v(vout) v(xdut.pg) v(xdut.xcore.rdy)
tran 5n 20u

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
.endc

.end
