dc  trimmed VOUT over line and load
* ---------------------------------------------------------------
* dc.sp  output accuracy over line and load
* ---------------------------------------------------------------

.include ../spice/ldo.spice

* ---------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------
.param mode=1 iload=1m margins=0
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
* These expressions have no spaces because the sign-off tool reads only
* the first word after an equals sign when it looks for row parameters.
.param vin_dc={trimming>0.5?1.8:vdd}
.param mode_bit={trimming>0.5?1:mode}
.param load_dc={trimming>0.5?trim_iload:iload}
.param load_max={mode > 0.5 ? 20m : 2m}
.csparam dc_margins={margins}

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

* ---------------------------------------------------------------
* Line and load
* ---------------------------------------------------------------
.control
save v(vout) v(xdut.xcore.rdy) v(xdut.xcore.tail)

* device margins, schematic runs only
* The extracted core renumbers its devices, so their operating points can
* be read only when the leaves are simulated from their schematics, and
* the configuration asks for them with margins = 1.
set margin_inj_nmos = ( mb1 mb2 mcg msk mno1 mno2 mno3 mno4 )
set margin_inj_pmos = ( mpx mpo )
set margin_ota_nmos = ( mx1a mx1b mx2a mx2b )
if dc_margins gt 0.5
  save @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vdss]
  foreach device $margin_inj_nmos
    save @n.xdut.xcore.xinj.x{$device}.nsg13_hv_nmos[vds] @n.xdut.xcore.xinj.x{$device}.nsg13_hv_nmos[vdss]
  end
  foreach device $margin_inj_pmos
    save @n.xdut.xcore.xinj.x{$device}.nsg13_hv_pmos[vds] @n.xdut.xcore.xinj.x{$device}.nsg13_hv_pmos[vdss]
  end
  foreach device $margin_ota_nmos
    save @n.xdut.xcore.xota.x{$device}.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.x{$device}.nsg13_hv_nmos[vdss]
  end
end

* running extremes and sweep counter
* They are made in the const plot, so that every sweep's plot can update
* them.
setplot const
let dc_vout_min = 0
let dc_vout_max = 0
let dc_rdy_min = 0
let edge_index = 0

* tail headroom at the lowest supply and largest load
* A cold operating point at VIN 1.45 V and full load fell back to a
* transient operating point 0.12 V low, so the supply is swept down from
* 1.8 V at full load instead and the last point is read.
alter vload dc=$dc_load_max
dc vin 1.8 1.45 -0.05
let dc_last = length(v(vout)) - 1
let dc_tail_v = v(xdut.xcore.tail)[dc_last]
let dc_rdy = v(xdut.xcore.rdy)[dc_last]
let dc_vout = v(vout)[dc_last]
echo "vout_low_line_v = $&dc_vout"
echo "rdy_low_line_v = $&dc_rdy"
echo "tail_v = $&dc_tail_v"

* saturation margins at the same point
* V_DS - V_DSsat, with magnitudes for the PMOS
if dc_margins gt 0.5
  let dc_margin = @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vds][dc_last]
+   - @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vdss][dc_last]
  echo "tail_margin_v = $&dc_margin"
  foreach device $margin_inj_nmos
    let dc_margin = @n.xdut.xcore.xinj.x{$device}.nsg13_hv_nmos[vds][dc_last]
+     - @n.xdut.xcore.xinj.x{$device}.nsg13_hv_nmos[vdss][dc_last]
    echo "inj_{$device}_margin_v = $&dc_margin"
  end
  foreach device $margin_inj_pmos
    let dc_margin = abs(@n.xdut.xcore.xinj.x{$device}.nsg13_hv_pmos[vds][dc_last])
+     - abs(@n.xdut.xcore.xinj.x{$device}.nsg13_hv_pmos[vdss][dc_last])
    echo "inj_{$device}_margin_v = $&dc_margin"
  end
  foreach device $margin_ota_nmos
    let dc_margin = @n.xdut.xcore.xota.x{$device}.nsg13_hv_nmos[vds][dc_last]
+     - @n.xdut.xcore.xota.x{$device}.nsg13_hv_nmos[vdss][dc_last]
    echo "ota_{$device}_margin_v = $&dc_margin"
  end
end

* extremes seeded with the headroom point
let dc_vout_min = dc_vout
let dc_vout_max = dc_vout
let dc_rdy_min = dc_rdy

* line and load sweeps
* The four sweeps walk round the edge of the line and load range, each
* starting where the last one ended, with the other source held at its
* edge. The first point of a sweep is solved cold and fell back to a false
* solution up to 0.3 V low, so it is dropped. The point it repeats is the
* last one of the sweep before, and the first one of all is the headroom
* point above.
let dc_load_step = ($dc_load_max - 50u)/8
set dc_step = "$&dc_load_step"

set edge_swept = ( vin   vload         vin   vload        )
set edge_start = ( 1.45  $dc_load_max  2.0   50u          )
set edge_stop  = ( 2.0   50u           1.45  $dc_load_max )
set edge_step  = ( 0.05  -$dc_step     -0.05 $dc_step     )
set edge_held  = ( vload vin           vload vin          )
set edge_level = ( $dc_load_max 2.0    50u   1.45         )

let edge_index = 1
while edge_index le 4
  set edge = "$&edge_index"
  alter $edge_held[$edge] dc=$edge_level[$edge]
  dc $edge_swept[$edge] $edge_start[$edge] $edge_stop[$edge] $edge_step[$edge]
  let edge_end = length(v(vout)) - 1
  let edge_vout = v(vout)[1,$&edge_end]
  let edge_rdy = v(xdut.xcore.rdy)[1,$&edge_end]
  let dc_vout_min = min(dc_vout_min, vecmin(edge_vout))
  let dc_vout_max = max(dc_vout_max, vecmax(edge_vout))
  let dc_rdy_min = min(dc_rdy_min, vecmin(edge_rdy))
  let edge_index = edge_index + 1
end

echo "rdy_min_v = $&dc_rdy_min"
echo "vout_min_v = $&dc_vout_min"
echo "vout_max_v = $&dc_vout_max"
.endc

.end
