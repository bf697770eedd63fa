trim case: best output code in the middle
* ---------------------------------------------------------------
* trim_out_mid.sp  VOUT nearest target at output code 9
* ---------------------------------------------------------------
* Code 8 is 1.5 mV low and code 9 is 1.3 mV high.
* expect: trim_vout_code8_v = 1.1985 +- 1e-6
* expect: trim_vout_code9_v = 1.2013 +- 1e-6
* expect: trim_cb_code = 1
* expect: trim_out_code = 9

.param vdd=1.8 mode=1 iload=1m

* |v(vout)/v(vin)| per C_B code
.param h0=0.05 h1=0.04 h2=0.06 h3=0.08 h4=0.1 h5=0.12 h6=0.14 h7=0.16

* VOUT per output code
.param v0=1.1585 v1=1.1635 v2=1.1685 v3=1.1735 v4=1.1785 v5=1.1835 v6=1.1885 v7=1.1935
.param v8=1.1985 v9=1.2013 v10=1.2063 v11=1.2113 v12=1.2163 v13=1.2213 v14=1.2263 v15=1.2313

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
