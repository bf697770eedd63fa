psr  supply rejection, trimmed C_B code
* ---------------------------------------------------------------
* psr.sp  supply rejection at 20 mA, full mode
* ---------------------------------------------------------------

.include ../spice/ldo_core.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=20m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
* These expressions have no spaces because the sign-off tool reads only
* the first word after an equals sign when it looks for row parameters.
.param vin_dc={trimming>0.5?1.8:vdd}
.param mode_bit={trimming>0.5?1:mode}
.param load_dc={trimming>0.5?trim_iload:iload}
.param quiet=0

* ---------------------------------------------------------------
* Regulator with its bank plates on their own pin
* ---------------------------------------------------------------
* The top level of ldo.spice with VIN_CB brought out. With quiet=1 the
* plates hang on a DC source at the supply level and see no ripple.
.subckt ldo_plates VIN VSS VOUT REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0
+                  TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 QUIET
xcore    VIN VSS VIN_CB REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG  ldo_core
xpass    VIN PG VOUT                                                    ldo_pass
xdiv     VIN VSS VOUT TAP TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0       ldo_divider
xwpg     PG   VSS cparasitic c=200f
xwvout   VOUT VSS cparasitic c=300f
xwtap    TAP  VSS cparasitic c=10f
Rtie     VIN   VIN_CB     {quiet > 0.5 ? 1g : 1m}
Rquiet   QUIET VIN_CB     {quiet > 0.5 ? 1m : 1g}
.ends ldo_plates

* ---------------------------------------------------------------
* Supply
* ---------------------------------------------------------------
Vin      vin_src 0        dc {vin_dc} ac 1
Rvin     vin_src vin      1
Vquiet   quiet_src 0      dc {vin_dc}

* ---------------------------------------------------------------
* Reference and control pins
* ---------------------------------------------------------------
Vref     ref_src 0        1.0
Rref     ref_src ref      10k

Ven      en_src 0         {vin_dc}
Ren      en_src en        1k
Vmode    mode_src 0       {mode_bit*vin_dc}
Rmode    mode_src mode    1k

Vpins    pin_supply 0     {vin_dc}
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0 quiet_src  ldo_plates

CL       vout 0           100p
Bload    vout 0           I={load_dc}*(1-exp(-max(v(vout),0)/0.05))

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
.include divider_nodeset.inc
.include core_nodeset.inc

.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* Rejection at the trimmed code
* ---------------------------------------------------------------
.control
save v(vout) v(vin) v(xdut.pg) v(xdut.xcore.a) v(xdut.xcore.rdy)
+    @n.xdut.xpass.xmp.nsg13_hv_pmos[vds] @n.xdut.xpass.xmp.nsg13_hv_pmos[vdss]
+    @n.xdut.xpass.xmp.nsg13_hv_pmos[gm] @n.xdut.xpass.xmp.nsg13_hv_pmos[gds]
+    @n.xdut.xpass.xmp.nsg13_hv_pmos[ids]

* pass device operating point
op
let psr_pass_vds = @n.xdut.xpass.xmp.nsg13_hv_pmos[vds]
let psr_pass_vdsat = @n.xdut.xpass.xmp.nsg13_hv_pmos[vdss]
let psr_pass_gm = @n.xdut.xpass.xmp.nsg13_hv_pmos[gm]
let psr_pass_gds = @n.xdut.xpass.xmp.nsg13_hv_pmos[gds]
let psr_pass_ids = @n.xdut.xpass.xmp.nsg13_hv_pmos[ids]
let psr_vout = v(vout)
let psr_rdy = v(xdut.xcore.rdy)
echo "vout_v = $&psr_vout"
echo "rdy_v = $&psr_rdy"
echo "pass_vds_v = $&psr_pass_vds"
echo "pass_vdsat_v = $&psr_pass_vdsat"
echo "pass_gm_s = $&psr_pass_gm"
echo "pass_gds_s = $&psr_pass_gds"
echo "pass_ids_a = $&psr_pass_ids"

* Three linear points put 100 kHz and 2.5 MHz at the ends. With two
* points ngspice returns only the first.
ac lin 3 100k 2.5meg
let psr_db = db(v(vout)/v(vin))
let psr_pg = mag(v(xdut.pg)/v(vin))
let psr_a = mag(v(xdut.xcore.a)/v(vin))
let psr_100k_db = psr_db[0]
let psr_2m5_db = psr_db[2]
let psr_pg_100k = psr_pg[0]
let psr_a_100k = psr_a[0]
echo "psr_100k_db = $&psr_100k_db"
echo "psr_2m5_db = $&psr_2m5_db"
echo "pg_over_vin_100k = $&psr_pg_100k"
echo "a_over_vin_100k = $&psr_a_100k"

ac lin 1 10 10
let psr_dc_db = db(v(vout)/v(vin))
echo "psr_dc_db = $&psr_dc_db"

* ---------------------------------------------------------------
* Every C_B code, then the plates held quiet
* ---------------------------------------------------------------
* The counter lives in the const plot so that destroy all keeps it.
setplot const
let psr_code = 0
while psr_code lt 8
  alterparam cb_code=$&psr_code
  reset
  destroy all
  ac lin 3 100k 2.5meg
  let psr_db = db(v(vout)/v(vin))
  let psr_code_100k = psr_db[0]
  let psr_code_2m5 = psr_db[2]
  set psr_index = "$&psr_code"
  echo psr_cb{$psr_index}_100k_db = $&psr_code_100k
  echo psr_cb{$psr_index}_2m5_db = $&psr_code_2m5
  let psr_code = psr_code + 1
end

alterparam cb_code=$&trim_cb_code
alterparam quiet=1
reset
destroy all
ac lin 3 100k 2.5meg
let psr_db = db(v(vout)/v(vin))
let psr_quiet_100k = psr_db[0]
let psr_quiet_2m5 = psr_db[2]
echo "psr_quiet_100k_db = $&psr_quiet_100k"
echo "psr_quiet_2m5_db = $&psr_quiet_2m5"
.endc

.end
