trim case: VOUT out of range at one output code
* ---------------------------------------------------------------
* trim_fail_range.sp  runaway VOUT at output code 12
* ---------------------------------------------------------------
* A failed operating point that the transient fallback declares converged
* can return values of this size.
* expect: fail

.param vdd=1.8 mode=1 iload=1m

* |v(vout)/v(vin)| per C_B code
.param h0=0.3 h1=0.25 h2=0.2 h3=0.15 h4=0.01 h5=0.1 h6=0.2 h7=0.3

* VOUT per output code
.param v0=1.1605 v1=1.1655 v2=1.1705 v3=1.1755 v4=1.1805 v5=1.1855 v6=1.1905 v7=1.1955
.param v8=1.2005 v9=1.2055 v10=1.2105 v11=1.2155 v12=-1e15 v13=1.2255 v14=1.2305 v15=1.2355

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
