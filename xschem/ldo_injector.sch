v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ldo_injector.sch  common-gate injector for capacitor cancellation
--------------------------------------------------------} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VIN}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=CGS}
C {iopin.sym} -380 -360 0 0 {name=p4 lab=A}
C {iopin.sym} -380 -340 0 0 {name=p5 lab=IB_INJ}
T {bias stack} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -300 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l1 lab=IB_INJ}
C {lab_pin.sym} 320 -300 0 0 {name=l2 lab=IB_INJ}
C {lab_pin.sym} 360 -270 0 1 {name=l3 lab=NB1}
C {lab_pin.sym} 360 -300 0 1 {name=l4 lab=VSS}
T {common-gate bias, two Vgs} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -300 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l5 lab=NB1}
C {lab_pin.sym} 660 -300 0 0 {name=l6 lab=NB1}
C {lab_pin.sym} 700 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -300 0 0 {name=MSK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 1 {name=l9 lab=CGS}
C {lab_pin.sym} 1000 -300 0 0 {name=l10 lab=NB1}
C {lab_pin.sym} 1040 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1040 -300 0 1 {name=l12 lab=VSS}
T {I_B 1 uA} 1060 -260 0 0 0.2 0.2 {}
T {common gate} -20 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 0 {name=MCG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l13 lab=X}
C {lab_pin.sym} 320 -100 0 0 {name=l14 lab=IB_INJ}
C {lab_pin.sym} 360 -70 0 1 {name=l15 lab=CGS}
C {lab_pin.sym} 360 -100 0 1 {name=l16 lab=VSS}
T {takes s C_B VIN out of I_B} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -100 0 0 {name=MPX l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -70 0 1 {name=l17 lab=X}
C {lab_pin.sym} 660 -100 0 0 {name=l18 lab=X}
C {lab_pin.sym} 700 -130 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 700 -100 0 1 {name=l20 lab=VIN}
T {output, N = 4} 1000 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPO l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l21 lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 70 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VIN}
T {sources N (I_B - s C_B VIN) into a} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=MNO l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 1 {name=l25 lab=A}
C {lab_pin.sym} 320 100 0 0 {name=l26 lab=NB1}
C {lab_pin.sym} 360 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 360 100 0 1 {name=l28 lab=VSS}
T {returns the 4 uA DC part} 380 140 0 0 0.2 0.2 {}
