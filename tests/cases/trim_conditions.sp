trim case: trim conditions differ from the bench
* ---------------------------------------------------------------
* trim_conditions.sp  trim at 27 C, 1.8 V, full mode
* ---------------------------------------------------------------
* The bench runs at 85 C, 1.45 V, low-power mode and 50 uA. At those
* conditions the model would give C_B code 5 and output code 0.
* expect: trim_psr_cb2_db = -33.9794 +- 0.001
* expect: trim_vout_code10_v = 1.201 +- 1e-6
* expect: trim_cb_code = 2
* expect: trim_out_code = 10

.param vdd=1.45 mode=0 iload=50u
.temp 85

* |v(vout)/v(vin)| per C_B code
.param h0=0.5 h1=0.3 h2=0.02 h3=0.1 h4=0.2 h5=0.15 h6=0.4 h7=0.6

* VOUT per output code
.param v0=1.151 v1=1.156 v2=1.161 v3=1.166 v4=1.171 v5=1.176 v6=1.181 v7=1.186
.param v8=1.191 v9=1.196 v10=1.201 v11=1.206 v12=1.211 v13=1.216 v14=1.221 v15=1.226

.include ../trim/ldo_model.inc
.include ../../bench/trim.inc

.end
