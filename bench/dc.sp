dc  trimmed VOUT over line and load
* ---------------------------------------------------------------
* dc.sp  output accuracy over line and load
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=1m
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
* These expressions have no spaces because the sign-off tool reads only
* the first word after an equals sign when it looks for row parameters.
.param vin_dc={trimming>0.5?1.8:vdd}
.param mode_bit={trimming>0.5?1:mode}
.param load_dc={trimming>0.5?trim_iload:iload}
.param load_max={mode > 0.5 ? 20m : 2m}

* ---------------------------------------------------------------
* Supply
* ---------------------------------------------------------------
Vin      vin_src 0        dc {vin_dc} ac 1
Rvin     vin_src vin      1

* ---------------------------------------------------------------
* Reference and control pins
* ---------------------------------------------------------------
Vref     ref_src 0        1.0
Rref     ref_src ref      10k

* The pin levels follow the swept supply, so that no control pin sits above
* VIN during the line sweep.
Een      en_src 0         vin_src 0 1
Ren      en_src en        1k
Emode    mode_src 0       vin_src 0 {mode_bit}
Rmode    mode_src mode    1k

Epins    pin_supply 0     vin_src 0 1
.include trim_pins.inc

* ---------------------------------------------------------------
* Regulator and load
* ---------------------------------------------------------------
xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  ldo

Vload    ctl 0            dc {load_dc}
CL       vout 0           100p
Bload    vout 0           I=v(ctl)*(1-exp(-max(v(vout),0)/0.05))

* largest load of the bench mode, read back by the control block
Vp_max   p_max 0          {load_max}
Rp_max   p_max 0          1meg

.nodeset v(vout)=1.2 v(xdut.tap)=1.0 v(xdut.xcore.fb)=1.0
.include divider_nodeset.inc
.include core_nodeset.inc

* ---------------------------------------------------------------
* Untrimmed VOUT, mid codes
* ---------------------------------------------------------------
.control
alterparam trimming=1
alterparam trim_iload=1m
reset
option temp=27
op
let vout_untrimmed_v = v(vout)
let dc_probe = v(p_max)
set dc_load_max = "$&dc_probe"
echo "vout_untrimmed_v = $&vout_untrimmed_v"
alterparam trimming=0
reset
destroy all
.endc

.include trim.inc
.include op_check.inc

* ---------------------------------------------------------------
* Line and load
* ---------------------------------------------------------------
.control
save v(vout) v(xdut.xcore.rdy) v(xdut.xcore.xota.tail)
+    @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vdss]
+    @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[ids]

* tail headroom at the lowest supply and largest load
* A cold operating point at VIN 1.45 V and full load fell back to a
* transient operating point 0.12 V low, so the supply is swept down from
* 1.8 V at full load instead and the last point is read.
alter vload dc=$dc_load_max
dc vin 1.8 1.45 -0.05
let dc_last = length(v(vout)) - 1
let dc_tail_v = v(xdut.xcore.xota.tail)[dc_last]
let dc_tail_vds = @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vds][dc_last]
let dc_tail_vdsat = @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vdss][dc_last]
let dc_tail_margin = dc_tail_vds - dc_tail_vdsat
let dc_tail_ids = @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[ids][dc_last]
let dc_rdy = v(xdut.xcore.rdy)[dc_last]
let dc_vout = v(vout)[dc_last]
set low_line_vout = "$&dc_vout"
set low_line_rdy = "$&dc_rdy"
echo "vout_low_line_v = $&dc_vout"
echo "rdy_low_line_v = $&dc_rdy"
echo "tail_v = $&dc_tail_v"
echo "tail_vds_v = $&dc_tail_vds"
echo "tail_vdsat_v = $&dc_tail_vdsat"
echo "tail_margin_v = $&dc_tail_margin"
echo "tail_ids_a = $&dc_tail_ids"

* line and load sweeps
* The four sweeps walk round the edge of the line and load range, each
* starting where the last one ended. The first point of a sweep is solved
* cold and fell back to a false solution up to 0.3 V low, so it is dropped.
* The point it repeats is the last one of the sweep before, and the first
* one of all is the headroom point above.
let dc_load_step = ($dc_load_max - 50u)/8
set dc_step = "$&dc_load_step"

dc vin 1.45 2.0 0.05
let edge_end = length(v(vout)) - 1
let edge_vout = v(vout)[1,$&edge_end]
let edge_rdyv = v(xdut.xcore.rdy)[1,$&edge_end]
let edge_low = vecmin(edge_vout)
let edge_high = vecmax(edge_vout)
let edge_ready = vecmin(edge_rdyv)
set edge_min0 = "$&edge_low"
set edge_max0 = "$&edge_high"
set edge_rdy0 = "$&edge_ready"

alter vin dc=2.0
dc vload $dc_load_max 50u -$dc_step
let edge_end = length(v(vout)) - 1
let edge_vout = v(vout)[1,$&edge_end]
let edge_rdyv = v(xdut.xcore.rdy)[1,$&edge_end]
let edge_low = vecmin(edge_vout)
let edge_high = vecmax(edge_vout)
let edge_ready = vecmin(edge_rdyv)
set edge_min1 = "$&edge_low"
set edge_max1 = "$&edge_high"
set edge_rdy1 = "$&edge_ready"

alter vload dc=50u
dc vin 2.0 1.45 -0.05
let edge_end = length(v(vout)) - 1
let edge_vout = v(vout)[1,$&edge_end]
let edge_rdyv = v(xdut.xcore.rdy)[1,$&edge_end]
let edge_low = vecmin(edge_vout)
let edge_high = vecmax(edge_vout)
let edge_ready = vecmin(edge_rdyv)
set edge_min2 = "$&edge_low"
set edge_max2 = "$&edge_high"
set edge_rdy2 = "$&edge_ready"

alter vin dc=1.45
dc vload 50u $dc_load_max $dc_step
let edge_end = length(v(vout)) - 1
let edge_vout = v(vout)[1,$&edge_end]
let edge_rdyv = v(xdut.xcore.rdy)[1,$&edge_end]
let edge_low = vecmin(edge_vout)
let edge_high = vecmax(edge_vout)
let edge_ready = vecmin(edge_rdyv)
set edge_min3 = "$&edge_low"
set edge_max3 = "$&edge_high"
set edge_rdy3 = "$&edge_ready"

let edge_min = vector(4)
let edge_max = vector(4)
let edge_rdy = vector(4)
let edge_min[0] = $edge_min0
let edge_min[1] = $edge_min1
let edge_min[2] = $edge_min2
let edge_min[3] = $edge_min3
let edge_max[0] = $edge_max0
let edge_max[1] = $edge_max1
let edge_max[2] = $edge_max2
let edge_max[3] = $edge_max3
let edge_rdy[0] = $edge_rdy0
let edge_rdy[1] = $edge_rdy1
let edge_rdy[2] = $edge_rdy2
let edge_rdy[3] = $edge_rdy3
let vout_min_v = vecmin(edge_min)
let vout_max_v = vecmax(edge_max)
let dc_rdy_min = vecmin(edge_rdy)
let low_line_vout = $low_line_vout
let low_line_rdy = $low_line_rdy
if low_line_vout lt vout_min_v
  let vout_min_v = low_line_vout
end
if low_line_vout gt vout_max_v
  let vout_max_v = low_line_vout
end
if low_line_rdy lt dc_rdy_min
  let dc_rdy_min = low_line_rdy
end
echo "rdy_min_v = $&dc_rdy_min"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc

.end
