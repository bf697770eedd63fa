trim case: bench conditions restored after trim
* ---------------------------------------------------------------
* trim_restore.sp  bench conditions and held codes after trim
* ---------------------------------------------------------------
* expect: trim_cb_code = 5
* expect: trim_out_code = 7
* expect: bench_temp = -20 +- 1e-9
* expect: bench_trimming = 0
* expect: bench_vin = 2 +- 1e-9
* expect: bench_mode = 0
* expect: bench_iload = 0.002 +- 1e-12
* expect: bench_cb_code = 5
* expect: bench_out_code = 7
* expect: bench_vout = 1.1532 +- 1e-6

.param vdd=2.0 mode=0 iload=2m
.temp -20

* |v(vout)/v(vin)| per C_B code
.param h0=0.3 h1=0.25 h2=0.2 h3=0.15 h4=0.1 h5=0.01 h6=0.2 h7=0.3

* VOUT per output code
.param v0=1.1662 v1=1.1712 v2=1.1762 v3=1.1812 v4=1.1862 v5=1.1912 v6=1.1962 v7=1.2012
.param v8=1.2062 v9=1.2112 v10=1.2162 v11=1.2212 v12=1.2262 v13=1.2312 v14=1.2362 v15=1.2412

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

* ---------------------------------------------------------------
* Bench
* ---------------------------------------------------------------
.control
op
let bench_temp     = v(p_temp)
let bench_trimming = v(p_trimming)
let bench_vin      = v(vin)
let bench_mode     = v(p_mode)
let bench_iload    = v(p_iload)
let bench_cb_code  = v(p_cb_code)
let bench_out_code = v(p_out_code)
let bench_vout     = v(vout)
echo bench_temp = $&bench_temp
echo bench_trimming = $&bench_trimming
echo bench_vin = $&bench_vin
echo bench_mode = $&bench_mode
echo bench_iload = $&bench_iload
echo bench_cb_code = $&bench_cb_code
echo bench_out_code = $&bench_out_code
echo bench_vout = $&bench_vout
.endc

.end
