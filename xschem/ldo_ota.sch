v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ldo_ota.sch  NMOS-input error amplifier
--------------------------------------------------------} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VIN}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=REF}
C {ipin.sym} -380 -360 0 0 {name=p4 lab=FB}
C {opin.sym} -380 -340 0 0 {name=p5 lab=A}
C {iopin.sym} -380 -320 0 0 {name=p6 lab=D}
C {iopin.sym} -380 -300 0 0 {name=p7 lab=IB_OTA}
C {iopin.sym} -380 -280 0 0 {name=p8 lab=IB_BST}
C {iopin.sym} -380 -260 0 0 {name=p9 lab=TAIL}
T {input pair} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -300 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l1 lab=D}
C {lab_pin.sym} 320 -300 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 360 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 360 -300 0 1 {name=l4 lab=VSS}
T {weak inversion, WL 20 um2 for 2 mV offset} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -300 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l5 lab=A}
C {lab_pin.sym} 660 -300 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 700 -270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 700 -300 0 1 {name=l8 lab=VSS}
T {FB on the inverting side} 720 -260 0 0 0.2 0.2 {}
T {tail} 1000 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MTD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=IB_OTA}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=IB_OTA}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {diode for IB_OTA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 0 {name=MT l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 320 -100 0 0 {name=l14 lab=IB_OTA}
C {lab_pin.sym} 360 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 -100 0 1 {name=l16 lab=VSS}
T {3:2, 3 uA full, 0.75 uA low power} 380 -60 0 0 0.2 0.2 {}
T {mirror load} 660 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -100 0 0 {name=M3 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -70 0 1 {name=l17 lab=D}
C {lab_pin.sym} 1000 -100 0 0 {name=l18 lab=D}
C {lab_pin.sym} 1040 -130 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 1040 -100 0 1 {name=l20 lab=VIN}
T {diode node d, C_F lands here} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M4 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l21 lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=D}
C {lab_pin.sym} 20 70 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VIN}
T {1 uA/um, matched by the second stage} 40 140 0 0 0.2 0.2 {}
T {mirror boost} 320 40 0 0 0.3 0.3 {}
T {one unit is 4 uA over 40 kOhm; the drop keeps sink mismatch small at a and d. 4 uA rather than 2 raises the C_F pole at d for the load step} 320 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MXD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMXD_d lab=IB_BST}
C {lab_pin.sym} -20 200 0 0 {name=lMXD_g lab=IB_BST}
C {lab_pin.sym} 20 230 0 1 {name=lMXD_s lab=SXD}
C {lab_pin.sym} 20 200 0 1 {name=lMXD_b lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RXD w=0.5e-6 l=12.5e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=lRXD_p lab=SXD}
C {lab_pin.sym} 0 430 0 0 {name=lRXD_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 0 {name=MX1A l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=lMX1A_d lab=D}
C {lab_pin.sym} 320 200 0 0 {name=lMX1A_g lab=IB_BST}
C {lab_pin.sym} 360 230 0 1 {name=lMX1A_s lab=SX1A}
C {lab_pin.sym} 360 200 0 1 {name=lMX1A_b lab=VSS}
C {sg13g2_pr/rhigh.sym} 340 400 0 0 {name=RX1A w=0.5e-6 l=12.5e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=lRX1A_p lab=SX1A}
C {lab_pin.sym} 340 430 0 0 {name=lRX1A_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 200 0 0 {name=MX2A l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=lMX2A_d lab=A}
C {lab_pin.sym} 660 200 0 0 {name=lMX2A_g lab=IB_BST}
C {lab_pin.sym} 700 230 0 1 {name=lMX2A_s lab=SX2A}
C {lab_pin.sym} 700 200 0 1 {name=lMX2A_b lab=VSS}
C {sg13g2_pr/rhigh.sym} 680 400 0 0 {name=RX2A w=0.5e-6 l=12.5e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=lRX2A_p lab=SX2A}
C {lab_pin.sym} 680 430 0 0 {name=lRX2A_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 200 0 0 {name=MX2B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=lMX2B_d lab=A}
C {lab_pin.sym} 1000 200 0 0 {name=lMX2B_g lab=IB_BST}
C {lab_pin.sym} 1040 230 0 1 {name=lMX2B_s lab=SX2B}
C {lab_pin.sym} 1040 200 0 1 {name=lMX2B_b lab=VSS}
C {sg13g2_pr/rhigh.sym} 1020 400 0 0 {name=RX2B w=0.5e-6 l=12.5e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=lRX2B_p lab=SX2B}
C {lab_pin.sym} 1020 430 0 0 {name=lRX2B_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=MX1B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 1 {name=lMX1B_d lab=D}
C {lab_pin.sym} 1340 200 0 0 {name=lMX1B_g lab=IB_BST}
C {lab_pin.sym} 1380 230 0 1 {name=lMX1B_s lab=SX1B}
C {lab_pin.sym} 1380 200 0 1 {name=lMX1B_b lab=VSS}
C {sg13g2_pr/rhigh.sym} 1360 400 0 0 {name=RX1B w=0.5e-6 l=12.5e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 370 0 0 {name=lRX1B_p lab=SX1B}
C {lab_pin.sym} 1360 430 0 0 {name=lRX1B_m lab=VSS}
T {8 uA on d and on a, equal, so no offset} 340 480 0 0 0.2 0.2 {}
