trim case: parameter is NaN at one C_B code
* ---------------------------------------------------------------
* trim_fail_nan.sp  NaN gain at C_B code 3
* ---------------------------------------------------------------
* The netlist no longer parses at code 3, and ngspice drops the deck.
* expect: fail

.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vdd=1.8
.param vin_dc={trimming > 0.5 ? 1.8 : vdd}

Vin  vin  0 dc {vin_dc} ac 1
Eout vout 0 vin 0 {cb_code == 3 ? sqrt(-1) : 0.01 * (cb_code + 1)}
Rout vout 0 1k

.include ../../bench/trim.inc

.end
