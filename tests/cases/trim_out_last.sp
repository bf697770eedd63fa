trim case: best output code last
* ---------------------------------------------------------------
* trim_out_last.sp  VOUT nearest target at output code 15
* ---------------------------------------------------------------
* expect: trim_vout_code14_v = 1.1995 +- 1e-6
* expect: trim_vout_code15_v = 1.2003 +- 1e-6
* expect: trim_cb_code = 5
* expect: trim_out_code = 15

.param vdd=1.8 mode=1 iload=1m

* |v(vout)/v(vin)| per C_B code
.param h0=0.6 h1=0.4 h2=0.3 h3=0.2 h4=0.1 h5=0.04 h6=0.08 h7=0.16

* VOUT per output code
.param v0=1.25 v1=1.13 v2=1.14 v3=1.15 v4=1.16 v5=1.17 v6=1.18 v7=1.185
.param v8=1.19 v9=1.191 v10=1.192 v11=1.193 v12=1.194 v13=1.195 v14=1.1995 v15=1.2003

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
