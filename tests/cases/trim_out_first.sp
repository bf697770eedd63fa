trim case: best output code first
* ---------------------------------------------------------------
* trim_out_first.sp  VOUT nearest target at output code 0
* ---------------------------------------------------------------
* Code 0 sits below the target and code 1 above it, and code 15 holds
* the lowest VOUT, so neither a signed error nor the lowest VOUT gives 0.
* expect: trim_vout_code0_v = 1.1996 +- 1e-6
* expect: trim_vout_code15_v = 1.15 +- 1e-6
* expect: trim_cb_code = 3
* expect: trim_out_code = 0

.param vdd=1.8 mode=1 iload=1m

* |v(vout)/v(vin)| per C_B code
.param h0=0.4 h1=0.2 h2=0.1 h3=0.03 h4=0.06 h5=0.12 h6=0.25 h7=0.5

* VOUT per output code
.param v0=1.1996 v1=1.2006 v2=1.21 v3=1.22 v4=1.23 v5=1.24 v6=1.25 v7=1.26
.param v8=1.27 v9=1.28 v10=1.29 v11=1.30 v12=1.31 v13=1.32 v14=1.33 v15=1.15

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
