* ---------------------------------------------------------------
* ldo_model.inc  regulator stand-in with known trim answers
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Bench parameters
* ---------------------------------------------------------------
.param trimming   = 0
.param cb_code    = 4
.param out_code   = 8
.param trim_iload = 20m

.param vin_dc     = {trimming > 0.5 ? 1.8 : vdd}
.param mode_dc    = {trimming > 0.5 ? 1 : mode}
.param iload_dc   = {trimming > 0.5 ? trim_iload : iload}

* ---------------------------------------------------------------
* Code tables
* ---------------------------------------------------------------
* The including case gives vdd, mode and iload, the C_B table h0..h7
* (|v(vout)/v(vin)| at 100 kHz) and the output table v0..v15 (VOUT at
* 27 C, 1.8 V and 1 mA).
.param h_code   = {cb_code < 0.5 ? h0 : cb_code < 1.5 ? h1 : cb_code < 2.5 ? h2 : cb_code < 3.5 ? h3
+                : cb_code < 4.5 ? h4 : cb_code < 5.5 ? h5 : cb_code < 6.5 ? h6 : h7}
.param h_mirror = {cb_code < 0.5 ? h7 : cb_code < 1.5 ? h6 : cb_code < 2.5 ? h5 : cb_code < 3.5 ? h4
+                : cb_code < 4.5 ? h3 : cb_code < 5.5 ? h2 : cb_code < 6.5 ? h1 : h0}
.param v_code   = {out_code < 0.5 ? v0 : out_code < 1.5 ? v1 : out_code < 2.5 ? v2 : out_code < 3.5 ? v3
+                : out_code < 4.5 ? v4 : out_code < 5.5 ? v5 : out_code < 6.5 ? v6 : out_code < 7.5 ? v7
+                : out_code < 8.5 ? v8 : out_code < 9.5 ? v9 : out_code < 10.5 ? v10 : out_code < 11.5 ? v11
+                : out_code < 12.5 ? v12 : out_code < 13.5 ? v13 : out_code < 14.5 ? v14 : v15}

* The C_B table is read backwards away from 1.8 V, full mode and 20 mA,
* so a sweep at the wrong conditions picks another code.
.param cb_ready = {abs(vin_dc - 1.8) < 1u && mode_dc > 0.5 && abs(iload_dc - 20m) < 1u ? 1 : 0}
.param h_sel    = {cb_ready > 0.5 ? h_code : h_mirror}

* ---------------------------------------------------------------
* Regulator
* ---------------------------------------------------------------
* VOUT moves 1 mV/K and -1 mV/mA away from 27 C and 1 mA, and the C_B
* table is read backwards away from 27 C.
Vin  vin  0  dc {vin_dc} ac 1
Bout vout 0  V = {v_code} + 1m*(temper - 27) - ({iload_dc} - 1m)
+              + (abs(temper - 27) < 0.5 ? {h_sel} : {h_mirror}) * (V(vin) - {vin_dc})

* ---------------------------------------------------------------
* Parameter probes
* ---------------------------------------------------------------
Vp_trimming p_trimming 0 {trimming}
Vp_cb_code  p_cb_code  0 {cb_code}
Vp_out_code p_out_code 0 {out_code}
Vp_mode     p_mode     0 {mode_dc}
Vp_iload    p_iload    0 {iload_dc}
Bp_temp     p_temp     0 V = temper
