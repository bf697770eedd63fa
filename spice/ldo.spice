* ---------------------------------------------------------------
* ldo.spice  regulator top level, core with pass and divider
* ---------------------------------------------------------------

.include ldo_core.spice

.subckt ldo VIN VSS VOUT REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0
+           TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0

xcore    VIN VSS VIN REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG  ldo_core
xpass    VIN PG VOUT                                                 ldo_pass
xdiv     VIN VSS VOUT TAP TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0    ldo_divider

* estimated wire loads
* PG runs about 100 um to the pass array, VOUT about 150 um
xwpg     PG   VSS cparasitic c=200f
xwvout   VOUT VSS cparasitic c=300f
xwtap    TAP  VSS cparasitic c=10f

.ends ldo
