trim case: best C_B code last
* ---------------------------------------------------------------
* trim_cb_last.sp  lowest rejection at C_B code 7
* ---------------------------------------------------------------
* expect: trim_psr_cb0_db = -0.91515 +- 0.001
* expect: trim_psr_cb6_db = -33.9794 +- 0.001
* expect: trim_psr_cb7_db = -46.0206 +- 0.001
* expect: trim_cb_code = 7
* expect: trim_out_code = 12

.param vdd=1.8 mode=1 iload=20m

* |v(vout)/v(vin)| per C_B code
.param h0=0.9 h1=0.5 h2=0.3 h3=0.2 h4=0.1 h5=0.05 h6=0.02 h7=0.005

* VOUT per output code
.param v0=1.1405 v1=1.1455 v2=1.1505 v3=1.1555 v4=1.1605 v5=1.1655 v6=1.1705 v7=1.1755
.param v8=1.1805 v9=1.1855 v10=1.1905 v11=1.1955 v12=1.2005 v13=1.2055 v14=1.2105 v15=1.2155

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
