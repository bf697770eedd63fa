trim case: best C_B code first
* ---------------------------------------------------------------
* trim_cb_first.sp  lowest rejection at C_B code 0
* ---------------------------------------------------------------
* expect: trim_psr_cb0_db = -40 +- 0.001
* expect: trim_psr_cb1_db = -33.9794 +- 0.001
* expect: trim_psr_cb7_db = -0.91515 +- 0.001
* expect: trim_cb_code = 0
* expect: trim_out_code = 3

.param vdd=1.8 mode=1 iload=20m

* |v(vout)/v(vin)| per C_B code
.param h0=0.01 h1=0.02 h2=0.05 h3=0.1 h4=0.2 h5=0.3 h6=0.5 h7=0.9

* VOUT per output code
.param v0=1.1855 v1=1.1905 v2=1.1955 v3=1.2005 v4=1.2055 v5=1.2105 v6=1.2155 v7=1.2205
.param v8=1.2255 v9=1.2305 v10=1.2355 v11=1.2405 v12=1.2455 v13=1.2505 v14=1.2555 v15=1.2605

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
