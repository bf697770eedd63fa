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
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CX1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=lCX1_t lab=PG}
C {lab_pin.sym} 200 -270 0 0 {name=lCX1_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=CX2 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=lCX2_t lab=PG}
C {lab_pin.sym} 240 -270 0 0 {name=lCX2_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 280 -300 0 0 {name=CX3 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 280 -330 0 0 {name=lCX3_t lab=PG}
C {lab_pin.sym} 280 -270 0 0 {name=lCX3_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=CX4 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=lCX4_t lab=PG}
C {lab_pin.sym} 320 -270 0 0 {name=lCX4_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 360 -300 0 0 {name=CX5 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=lCX5_t lab=PG}
C {lab_pin.sym} 360 -270 0 0 {name=lCX5_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CX6 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=lCX6_t lab=PG}
C {lab_pin.sym} 400 -270 0 0 {name=lCX6_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 440 -300 0 0 {name=CX7 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=lCX7_t lab=PG}
C {lab_pin.sym} 440 -270 0 0 {name=lCX7_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=CX8 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=lCX8_t lab=PG}
C {lab_pin.sym} 480 -270 0 0 {name=lCX8_b lab=VOUT}
T {C_X 8 pF, Miller across the pass device, bottom plates on VOUT} 180 -230 0 0 0.2 0.2 {}
