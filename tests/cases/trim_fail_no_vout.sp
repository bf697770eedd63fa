trim case: output node missing
* ---------------------------------------------------------------
* trim_fail_no_vout.sp  no vout node, trim must fail
* ---------------------------------------------------------------
* expect: fail

.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vdd=1.8
.param vin_dc={trimming > 0.5 ? 1.8 : vdd}

Vin  vin  0 dc {vin_dc} ac 1
Ereg vreg 0 vin 0 {0.01 * (cb_code + 1)}
Rreg vreg 0 1k

.include ../../bench/trim.inc

.end
