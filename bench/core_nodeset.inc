* ---------------------------------------------------------------
* core_nodeset.inc  starting guesses for the core's nets
* ---------------------------------------------------------------
* Values from the typical operating point at 1 mA, with the nets that
* hang from VIN moved to a 1.75 V supply, the middle of the range.
* Without them the 20 mA operating point at fast_hot failed every
* stepping and fell back to a transient operating point. The bias nets
* are named once as in the schematic and once as in the extracted core.

.nodeset v(xdut.pg)=1.08      v(xdut.xcore.a)=0.86      v(xdut.xcore.d)=0.87
.nodeset v(xdut.xcore.cgs)=0.32 v(xdut.xcore.ib_ota)=0.72 v(xdut.xcore.ib_s2)=0.79
.nodeset v(xdut.xcore.ib_inj)=0.94 v(xdut.xcore.ib_bst)=0.93 v(xdut.xcore.ib_cg)=1.09
.nodeset v(xdut.xcore.xbias.pb)=0.92 v(xdut.xcore.xbias.pm)=0.92 v(xdut.xcore.xbias.n1)=0.62
.nodeset v(xdut.xcore.xbias_pb)=0.92 v(xdut.xcore.xbias_pm)=0.92 v(xdut.xcore.xbias_n1)=0.62
