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
.param sweep_vin=0 sweep_load=0
.param vin_dc={trimming>0.5?1.8:(sweep_vin>0?sweep_vin:vdd)}
.param mode_bit={trimming>0.5?1:mode}
.param load_dc={trimming>0.5?trim_iload:(sweep_load>0?sweep_load:iload)}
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

.param vout_guess=1.2
.nodeset v(vout)={vout_guess} v(xdut.tap)={vout_guess/1.2} v(xdut.xcore.fb)={vout_guess/1.2}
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

* running extremes and point counters
* They are made in the const plot, so that they outlive each point's plot.
setplot const
let dc_vout_min = 0
let dc_vout_max = 0
let dc_rdy_min = 0
let dc_load_step = 0
let edge_index = 0
let edge_point = 0
let point_vin = 0
let point_load = 0

* tail headroom at the lowest supply and largest load
* Each point is an operating point of its own, from a reset with the
* point's supply and load, so that the core's starting guesses follow
* them. The first point of a DC sweep ignored them and fell back to a
* disabled solution in one mismatch sample.
alterparam sweep_vin=1.45
alterparam sweep_load=$dc_load_max
reset
op
let dc_tail_v = v(xdut.xcore.tail)
let dc_rdy = v(xdut.xcore.rdy)
let dc_vout = v(vout)
echo "vout_low_line_v = $&dc_vout"
echo "rdy_low_line_v = $&dc_rdy"
echo "tail_v = $&dc_tail_v"

* saturation margins at the same point
* V_DS - V_DSsat, with magnitudes for the PMOS
if dc_margins gt 0.5
  let dc_margin = @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vds]
+   - @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vdss]
  echo "tail_margin_v = $&dc_margin"
  foreach device $margin_inj_nmos
    let dc_margin = @n.xdut.xcore.xinj.x{$device}.nsg13_hv_nmos[vds]
+     - @n.xdut.xcore.xinj.x{$device}.nsg13_hv_nmos[vdss]
    echo "inj_{$device}_margin_v = $&dc_margin"
  end
  foreach device $margin_inj_pmos
    let dc_margin = abs(@n.xdut.xcore.xinj.x{$device}.nsg13_hv_pmos[vds])
+     - abs(@n.xdut.xcore.xinj.x{$device}.nsg13_hv_pmos[vdss])
    echo "inj_{$device}_margin_v = $&dc_margin"
  end
  foreach device $margin_ota_nmos
    let dc_margin = @n.xdut.xcore.xota.x{$device}.nsg13_hv_nmos[vds]
+     - @n.xdut.xcore.xota.x{$device}.nsg13_hv_nmos[vdss]
    echo "ota_{$device}_margin_v = $&dc_margin"
  end
end

* extremes seeded with the headroom point
let dc_vout_min = dc_vout
let dc_vout_max = dc_vout
let dc_rdy_min = dc_rdy

* line and load edges
* The four edges walk round the line and load range, with the other
* source held at its edge.
let dc_load_step = ($dc_load_max - 50u)/8
set dc_step = "$&dc_load_step"
set edge_vin   = ( 1.45  2.0           2.0   1.45     )
set edge_dvin  = ( 0.05  0             -0.05 0        )
set edge_load  = ( $dc_load_max $dc_load_max 50u 50u  )
set edge_dload = ( 0     -$dc_step     0     $dc_step )
set edge_steps = ( 11    8             11    8        )
let edge_index = 1
while edge_index le 4
  set edge = "$&edge_index"
  let edge_point = 0
  while edge_point le $edge_steps[$edge]
    let point_vin = $edge_vin[$edge] + edge_point*$edge_dvin[$edge]
    let point_load = $edge_load[$edge] + edge_point*$edge_dload[$edge]
    alterparam sweep_vin=$&point_vin
    alterparam sweep_load=$&point_load
    reset
    op
    let dc_vout_min = min(dc_vout_min, v(vout))
    let dc_vout_max = max(dc_vout_max, v(vout))
    let dc_rdy_min = min(dc_rdy_min, v(xdut.xcore.rdy))
    destroy all
    let edge_point = edge_point + 1
  end
  let edge_index = edge_index + 1
end
echo "rdy_min_v = $&dc_rdy_min"
echo "vout_min_v = $&dc_vout_min"
echo "vout_max_v = $&dc_vout_max"
.endc

.end
