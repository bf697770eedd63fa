* ---------------------------------------------------------------
* core_nodeset.inc  starting guesses for the core's nets
* ---------------------------------------------------------------
* Values from the operating points at 1 mA, 5 mA and 20 mA at the three
* corners. Nets that hang from VIN follow the bench's supply vin_dc, and
* the pass gate also follows the bench's load load_dc, because a guess
* 0.2 V off at PG sends the first Newton run into the disabled state and
* the operating point then ends in ngspice's transient fallback. The
* corner enters through the kit's oxide factor for the hv PMOS (1.04 at
* ss, 1 at tt, 0.96 at ff), since each sign-off corner pairs its process
* with one temperature and the gate voltages move together with both.
* The ready detector starts asserted, because its other stable state
* holds FB at REF and Newton otherwise lands near it at VIN 1.45 V. Nets
* inside the bias and the soft-start are named once as in the schematic
* and once as in the extracted core, and carry plain numbers, because
* ngspice refuses an expression on a node that does not exist. The
* benches that start with EN low (function, startup) do without them,
* because there the guesses are far from the disabled state.

.param ns_corner={(sg13g2_hv_pmos_toxo-1)/0.04}
.param ns_pg={0.62+0.12*ns_corner+2.75*(sqrt(load_dc)-0.0316)}
.param ns_a={0.87+0.07*ns_corner-0.13*(1-mode_bit)}

.nodeset v(xdut.pg)={vin_dc-ns_pg}   v(xdut.xcore.a)={vin_dc-ns_a}  v(xdut.xcore.d)={vin_dc-ns_a+0.015}
.nodeset v(xdut.xcore.rdy)={vin_dc}
.nodeset v(xdut.xcore.cgs)={0.43-0.02*ns_corner}     v(xdut.xcore.ib_cg)={1.22+0.05*ns_corner}
.nodeset v(xdut.xcore.ib_ota)={0.71+0.068*ns_corner} v(xdut.xcore.ib_s2)={0.78+0.058*ns_corner}
.nodeset v(xdut.xcore.ib_inj)={0.90+0.061*ns_corner} v(xdut.xcore.ib_bst)={0.95+0.052*ns_corner}
.nodeset v(xdut.xcore.tail)={0.32-0.07*ns_corner}    v(xdut.xcore.nr)={0.071-0.012*ns_corner}

.nodeset v(xdut.xcore.xbias.n1)=0.62 v(xdut.xcore.xbias.rdyb)=0 v(xdut.xcore.xss.rdy_bar)=0
.nodeset v(xdut.xcore.xbias_n1)=0.62 v(xdut.xcore.xbias_rdyb)=0 v(xdut.xcore.xss_rdy_bar)=0
