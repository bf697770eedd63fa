v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ldo_pass.sch  PMOS pass device
--------------------------------------------------------} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VIN}
C {ipin.sym} -380 -400 0 0 {name=p2 lab=PG}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP l=0.45u w=6000u ng=600 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VIN}
T {6 mm: saturated at VIN 1.6 V and 20 mA} 40 -260 0 0 0.2 0.2 {}
