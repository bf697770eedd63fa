trim case: ties go to the lower code
* ---------------------------------------------------------------
* trim_tie.sp  equal best values keep the lower code
* ---------------------------------------------------------------
* C_B codes 2 and 5 share the lowest rejection, and output codes 6 and 11
* share the VOUT nearest the target.
* expect: trim_psr_cb2_db = -26.0206 +- 0.001
* expect: trim_psr_cb5_db = -26.0206 +- 0.001
* expect: trim_cb_code = 2
* expect: trim_out_code = 6

.param vdd=1.8 mode=1 iload=20m

* |v(vout)/v(vin)| per C_B code
.param h0=0.3 h1=0.2 h2=0.05 h3=0.1 h4=0.2 h5=0.05 h6=0.3 h7=0.4

* VOUT per output code
.param v0=1.17 v1=1.175 v2=1.18 v3=1.185 v4=1.19 v5=1.195 v6=1.2012 v7=1.205
.param v8=1.21 v9=1.215 v10=1.22 v11=1.2012 v12=1.23 v13=1.235 v14=1.24 v15=1.245

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
