* ---------------------------------------------------------------
* trim_pins.inc  trim pins driven from the code parameters
* ---------------------------------------------------------------
* Each pin is a level of 0 or pin_supply through 1 kOhm. The deck sets
* cb_code and out_code and drives the node pin_supply.

.param cb2={floor(cb_code/4)} cb1={floor(cb_code/2)-2*floor(cb_code/4)} cb0={cb_code-2*floor(cb_code/2)}
.param o3={floor(out_code/8)} o2={floor(out_code/4)-2*floor(out_code/8)}
.param o1={floor(out_code/2)-2*floor(out_code/4)} o0={out_code-2*floor(out_code/2)}

Ecb2     cb2_src 0        pin_supply 0 {cb2}
Ecb1     cb1_src 0        pin_supply 0 {cb1}
Ecb0     cb0_src 0        pin_supply 0 {cb0}
Rcb2     cb2_src tcb2     1k
Rcb1     cb1_src tcb1     1k
Rcb0     cb0_src tcb0     1k
Eo3      o3_src 0         pin_supply 0 {o3}
Eo2      o2_src 0         pin_supply 0 {o2}
Eo1      o1_src 0         pin_supply 0 {o1}
Eo0      o0_src 0         pin_supply 0 {o0}
Ro3      o3_src to3       1k
Ro2      o2_src to2       1k
Ro1      o1_src to1       1k
Ro0      o0_src to0       1k
