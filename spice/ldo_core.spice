* ---------------------------------------------------------------
* ldo_core.spice  error amplifier, injector, bank and bias
* ---------------------------------------------------------------

.subckt ldo_core VIN VSS VIN_CB REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT_CF PG

* bias and start-up
* NR and TAIL are brought up so that benches can probe them by the same
* name in the schematic and in the extracted core
xbias    VIN VSS EN MODE RDY IB_OTA IB_S2 IB_INJ IB_CG IB_BST NR  ldo_bias
xss      VIN VSS TAP REF FB RDY                            ldo_softstart

* regulation loop
xota     VIN VSS REF FB A D IB_OTA IB_BST TAIL             ldo_ota
xstage2  VIN VSS A D PG VOUT_CF RDY IB_S2 EN               ldo_stage2

* capacitor cancellation
xinj     VIN VSS CGS A IB_INJ IB_CG EN                     ldo_injector
* the bank's plates have their own pin so that a bench can hold them quiet
xcbank   VIN_CB VSS CGS TRIM_CB2 TRIM_CB1 TRIM_CB0         ldo_cbank

* estimated wire loads, removed once the core is drawn
xwfb     FB   VSS cparasitic c=10f
xwa      A    VSS cparasitic c=20f
xwd      D    VSS cparasitic c=20f
xwcgs    CGS  VSS cparasitic c=30f

.ends ldo_core
