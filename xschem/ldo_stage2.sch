v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ldo_stage2.sch  common-source stage with compensation
--------------------------------------------------------} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VIN}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=A}
C {iopin.sym} -380 -360 0 0 {name=p4 lab=D}
C {opin.sym} -380 -340 0 0 {name=p5 lab=PG}
C {iopin.sym} -380 -320 0 0 {name=p6 lab=VOUT}
C {ipin.sym} -380 -300 0 0 {name=p7 lab=RDY}
C {iopin.sym} -380 -280 0 0 {name=p8 lab=IB_S2}
T {common source} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 0 {name=M5 l=1u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -270 0 1 {name=l1 lab=PG}
C {lab_pin.sym} 320 -300 0 0 {name=l2 lab=A}
C {lab_pin.sym} 360 -330 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 360 -300 0 1 {name=l4 lab=VIN}
T {90 uA at the OTA load density} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -300 0 0 {name=MSD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l5 lab=IB_S2}
C {lab_pin.sym} 660 -300 0 0 {name=l6 lab=IB_S2}
C {lab_pin.sym} 700 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 -300 0 1 {name=l8 lab=VSS}
T {diode for IB_S2} 720 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -300 0 0 {name=M6 l=2u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 1000 -300 0 0 {name=l10 lab=IB_S2}
C {lab_pin.sym} 1040 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1040 -300 0 1 {name=l12 lab=VSS}
T {90 uA, 45:1} 1060 -260 0 0 0.2 0.2 {}
T {compensation} -20 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=CC w=45u l=45u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 340 -70 0 0 {name=l14 lab=ZC}
T {C_C 3 pF} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 -100 0 0 {name=RZ w=1u l=50u b=0 m=1 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l15 lab=ZC}
C {lab_pin.sym} 680 -70 0 0 {name=l16 lab=A}
T {R_Z 13 kOhm, damps the C_F loop at 50 uA; more peaks the gate loop at 20 mA} 720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -100 0 0 {name=CF w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l17 lab=VOUT}
C {lab_pin.sym} 1020 -70 0 0 {name=l18 lab=D}
T {C_F 2 pF into the mirror diode} 1060 -60 0 0 0.2 0.2 {}
T {gate hold} -20 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 100 0 0 {name=MPU l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 130 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=RDY}
C {lab_pin.sym} 360 70 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 360 100 0 1 {name=l22 lab=VIN}
T {pass held off until RDY, stronger than the sink} 380 140 0 0 0.2 0.2 {}
