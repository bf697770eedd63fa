* ---------------------------------------------------------------
* core_nodeset.inc  starting guesses for the core's nets
* ---------------------------------------------------------------
* Values from the typical operating point at 1.8 V and 1 mA. Nets that
* hang from VIN follow the bench's supply vin_dc. The ready detector
* starts asserted, because its other stable state holds FB at REF and
* Newton otherwise lands near it at VIN 1.45 V. Nets inside the bias and
* the soft-start are named once as in the schematic and once as in the
* extracted core, and carry plain numbers, because ngspice refuses an
* expression on a node that does not exist. The benches that start with
* EN low (function, startup) do without them, because there the guesses
* are far from the disabled state and stopped their operating point.

.nodeset v(xdut.pg)={vin_dc-0.62}     v(xdut.xcore.a)={vin_dc-0.90}  v(xdut.xcore.d)={vin_dc-0.88}
.nodeset v(xdut.xcore.rdy)={vin_dc}   v(xdut.xcore.cgs)=0.40         v(xdut.xcore.ib_cg)=1.19
.nodeset v(xdut.xcore.ib_ota)=0.73    v(xdut.xcore.ib_s2)=0.80       v(xdut.xcore.ib_inj)=0.90
.nodeset v(xdut.xcore.ib_bst)=0.95

.nodeset v(xdut.xcore.xbias.n1)=0.62 v(xdut.xcore.xbias.rdyb)=0 v(xdut.xcore.xss.rdy_bar)=0
.nodeset v(xdut.xcore.xbias_n1)=0.62 v(xdut.xcore.xbias_rdyb)=0 v(xdut.xcore.xss_rdy_bar)=0
