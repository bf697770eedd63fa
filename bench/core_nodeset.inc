* ---------------------------------------------------------------
* core_nodeset.inc  starting guesses for the core's nets
* ---------------------------------------------------------------
* Fitted to the operating points of the regulator with the extracted
* core at tt, ss and ff, at 27 C and at each corner's own temperature,
* VIN 1.45 to 2.0 V, 50 uA to 20 mA, both modes (160 points); each
* guess is within 17 mV of its point, the ready detector's node ok and
* the bias net sx within 33 mV. With every guess below, all 160 points
* converge without stepping. A guess 0.1 V off at one net was enough
* to send the first Newton run towards the disabled state, and the
* operating point then ended in ngspice's transient fallback, which
* leaves C_SS off its equilibrium (VOUT 2 mV low at ff 85 C, 1.6 V).
*
* The variables of the fit:
*   ns_p  process, from the kit's oxide factor for the hv PMOS:
*         +1 at ss, 0 at tt, -1 at ff
*   ns_h  temperature: +1 at -20 C, 0 at 27 C, -1 at 85 C; each sign-off
*         corner pairs its process with one temperature, and the trim
*         runs at 27 C
*   ns_l  1 in low-power mode
*   ns_v  VIN - 1.6 V
*   ns_s  square root of the load in A, ns_g its log against 1 mA
* Nets that hang from VIN are written as VIN minus their drop.
*
* The ready detector starts asserted, because its other stable state
* holds FB at REF and Newton otherwise lands near it at VIN 1.45 V. The
* benches that start with EN low (function, startup) do without these
* guesses, because there they are far from the disabled state.

.param ns_p={(sg13g2_hv_pmos_toxo-1)/0.04}
.param ns_h={trimming>0.5?0:ns_p}
.param ns_l={1-mode_bit}
.param ns_v={vin_dc-1.6}
.param ns_s={sqrt(load_dc)}
.param ns_g={ln(load_dc/1m)}

* pass gate and the second stage's nodes a and d
.param ns_pg={0.5536+0.0615*ns_p+0.0749*ns_h-0.0092*ns_h*ns_h-0.014*ns_v+2.1579*ns_s+0.0635*ns_s*ns_p-0.3249*ns_s*ns_h+0.0259*ns_g}
.param ns_a={0.8847+0.0388*ns_p+0.0119*ns_h-0.1448*ns_l+0.0043*ns_l*ns_p+0.0276*ns_l*ns_h+0.0201*ns_v+0.215*ns_s-0.0022*ns_g}
.param ns_d={0.8665+0.0421*ns_p+0.0148*ns_h-0.1371*ns_l+0.0287*ns_l*ns_h+0.0168*ns_v+0.2296*ns_s-0.0019*ns_g}
.nodeset v(xdut.pg)={vin_dc-ns_pg}
.nodeset v(xdut.xcore.a)={vin_dc-ns_a}
.nodeset v(xdut.xcore.d)={vin_dc-ns_d}
.nodeset v(xdut.xcore.rdy)={vin_dc}

* injector gate and the bias lines
.nodeset v(xdut.xcore.cgs)={0.3871+0.0503*ns_p-0.011*ns_h-0.0084*ns_p*ns_p+0.0564*ns_l-0.0107*ns_l*ns_h+0.0249*ns_v}
.nodeset v(xdut.xcore.ib_cg)={1.1751+0.1076*ns_p+0.0073*ns_h-0.0089*ns_p*ns_p-0.0085*ns_h*ns_h+0.027*ns_v}
.nodeset v(xdut.xcore.ib_ota)={0.7225+0.0377*ns_p+0.0211*ns_h-0.0966*ns_l+0.018*ns_l*ns_h}
.nodeset v(xdut.xcore.ib_s2)={0.7917+0.0364*ns_p+0.0088*ns_h-0.1223*ns_l+0.0233*ns_l*ns_h+0.0121*ns_v}
.nodeset v(xdut.xcore.ib_inj)={0.8848+0.0664*ns_p+0.0249*ns_h-0.0075*ns_h*ns_h-0.2355*ns_l-0.0193*ns_l*ns_p+0.0185*ns_l*ns_h+0.0252*ns_v}
.nodeset v(xdut.xcore.ib_bst)={0.9331+0.0647*ns_p+0.0149*ns_h-0.0062*ns_h*ns_h-0.2499*ns_l-0.0183*ns_l*ns_p+0.0218*ns_l*ns_h+0.0266*ns_v}
.nodeset v(xdut.xcore.tail)={0.3185-0.0344*ns_p-0.0302*ns_h+0.0047*ns_h*ns_h+0.0394*ns_l-0.0074*ns_l*ns_h}
.nodeset v(xdut.xcore.nr)={0.0729-0.0129*ns_h}

* inside the bias, the soft-start and the injector
* Extraction renames these nets (xbias.n1 becomes xbias_n1), and ngspice
* stops with a syntax error on an expression for a node that does not
* exist, so the configuration states which netlist it simulates through
* core_extracted (bench/core_extracted.inc or bench/core_schematic.inc).
.param ns_n1={0.6209+0.0394*ns_p+0.0381*ns_h-0.0054*ns_h*ns_h}
.param ns_ok={0.084-0.0126*ns_h-0.0139*ns_v}
.param ns_pm={0.836+0.0414*ns_p+0.029*ns_h-0.0051*ns_h*ns_h-0.1147*ns_l+0.0233*ns_l*ns_h+0.0118*ns_v}
.param ns_pd={0.7541+0.0424*ns_p+0.0432*ns_h-0.0057*ns_h*ns_h+0.0176*ns_v}
.param ns_sx={0.2338-0.024*ns_p+0.0512*ns_h-0.0069*ns_h*ns_h+0.8532*ns_v}
.param ns_steer={0.441+0.0614*ns_p+0.0783*ns_h-0.0057*ns_h*ns_h+0.3555*ns_l-0.0655*ns_l*ns_h+0.1458*ns_v}
.param ns_x={0.8089+0.0448*ns_p+0.0299*ns_h-0.0053*ns_h*ns_h-0.1096*ns_l+0.0211*ns_l*ns_h+0.0119*ns_v}

.if (core_extracted > 0.5)
.nodeset v(xdut.xcore.xbias_n1)={ns_n1}          v(xdut.xcore.xbias_ok)={vin_dc-ns_ok}
.nodeset v(xdut.xcore.xbias_pm)={vin_dc-ns_pm}   v(xdut.xcore.xbias_pd)={vin_dc-ns_pd}
.nodeset v(xdut.xcore.xbias_sx)={ns_sx}          v(xdut.xcore.xbias_steer)={vin_dc-ns_steer}
.nodeset v(xdut.xcore.xinj_x)={vin_dc-ns_x}
.nodeset v(xdut.xcore.xbias_rdyb)=0              v(xdut.xcore.xss_rdy_bar)=0
.else
.nodeset v(xdut.xcore.xbias.n1)={ns_n1}          v(xdut.xcore.xbias.ok)={vin_dc-ns_ok}
.nodeset v(xdut.xcore.xbias.pm)={vin_dc-ns_pm}   v(xdut.xcore.xbias.pd)={vin_dc-ns_pd}
.nodeset v(xdut.xcore.xbias.sx)={ns_sx}          v(xdut.xcore.xbias.steer)={vin_dc-ns_steer}
.nodeset v(xdut.xcore.xinj.x)={vin_dc-ns_x}
.nodeset v(xdut.xcore.xbias.rdyb)=0              v(xdut.xcore.xss.rdy_bar)=0
.endif
