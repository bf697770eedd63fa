v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ldo_cbank.sch  trimmed C_B bank of cap_cmim units
--------------------------------------------------------} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VIN}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=CGS}
C {ipin.sym} -380 -360 0 0 {name=p4 lab=TRIM_CB2}
C {ipin.sym} -380 -340 0 0 {name=p5 lab=TRIM_CB1}
C {ipin.sym} -380 -320 0 0 {name=p6 lab=TRIM_CB0}
T {fixed part C_0, 6 units} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 340 -300 0 0 {name=CU0 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l1 lab=CGS}
C {lab_pin.sym} 340 -270 0 0 {name=l2 lab=VIN}
T {73.5 fF unit} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -300 0 0 {name=CU1 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l3 lab=CGS}
C {lab_pin.sym} 680 -270 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1020 -300 0 0 {name=CU2 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l5 lab=CGS}
C {lab_pin.sym} 1020 -270 0 0 {name=l6 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1360 -300 0 0 {name=CU3 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 0 {name=l7 lab=CGS}
C {lab_pin.sym} 1360 -270 0 0 {name=l8 lab=VIN}
T {bit 0, 1 unit} -20 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=CB00 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l9 lab=S0}
C {lab_pin.sym} 340 -70 0 0 {name=l10 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -100 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l11 lab=S0}
C {lab_pin.sym} 660 -100 0 0 {name=l12 lab=TRIM_CB0}
C {lab_pin.sym} 700 -70 0 1 {name=l13 lab=CGS}
C {lab_pin.sym} 700 -100 0 1 {name=l14 lab=VSS}
T {selected unit to CGS} 720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -100 0 0 {name=MG0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 1 {name=l15 lab=S0}
C {lab_pin.sym} 1000 -100 0 0 {name=l16 lab=BN0}
C {lab_pin.sym} 1040 -70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1040 -100 0 1 {name=l18 lab=VSS}
T {idle unit to VSS} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -100 0 0 {name=MIP0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -70 0 1 {name=l19 lab=BN0}
C {lab_pin.sym} 1340 -100 0 0 {name=l20 lab=TRIM_CB0}
C {lab_pin.sym} 1380 -130 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 1380 -100 0 1 {name=l22 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l23 lab=BN0}
C {lab_pin.sym} -20 100 0 0 {name=l24 lab=TRIM_CB0}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l26 lab=VSS}
T {bit 1, 2 units} 320 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 680 100 0 0 {name=CB10 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 70 0 0 {name=l27 lab=S1}
C {lab_pin.sym} 680 130 0 0 {name=l28 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1020 100 0 0 {name=CB11 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l29 lab=S1}
C {lab_pin.sym} 1020 130 0 0 {name=l30 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l31 lab=S1}
C {lab_pin.sym} 1340 100 0 0 {name=l32 lab=TRIM_CB1}
C {lab_pin.sym} 1380 130 0 1 {name=l33 lab=CGS}
C {lab_pin.sym} 1380 100 0 1 {name=l34 lab=VSS}
T {selected unit to CGS} 1400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=S1}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=BN1}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=VSS}
T {idle unit to VSS} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 300 0 0 {name=MIP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 330 0 1 {name=l39 lab=BN1}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=TRIM_CB1}
C {lab_pin.sym} 360 270 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 360 300 0 1 {name=l42 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 300 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l43 lab=BN1}
C {lab_pin.sym} 660 300 0 0 {name=l44 lab=TRIM_CB1}
C {lab_pin.sym} 700 330 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 700 300 0 1 {name=l46 lab=VSS}
T {bit 2, 4 units} 1000 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1360 300 0 0 {name=CB20 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1360 270 0 0 {name=l47 lab=S2}
C {lab_pin.sym} 1360 330 0 0 {name=l48 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CB21 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 340 500 0 0 {name=CB22 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l51 lab=S2}
C {lab_pin.sym} 340 530 0 0 {name=l52 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 680 500 0 0 {name=CB23 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 470 0 0 {name=l53 lab=S2}
C {lab_pin.sym} 680 530 0 0 {name=l54 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 500 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 470 0 1 {name=l55 lab=S2}
C {lab_pin.sym} 1000 500 0 0 {name=l56 lab=TRIM_CB2}
C {lab_pin.sym} 1040 530 0 1 {name=l57 lab=CGS}
C {lab_pin.sym} 1040 500 0 1 {name=l58 lab=VSS}
T {selected unit to CGS} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 500 0 0 {name=MG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 470 0 1 {name=l59 lab=S2}
C {lab_pin.sym} 1340 500 0 0 {name=l60 lab=BN2}
C {lab_pin.sym} 1380 530 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1380 500 0 1 {name=l62 lab=VSS}
T {idle unit to VSS} 1400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MIP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l63 lab=BN2}
C {lab_pin.sym} -20 700 0 0 {name=l64 lab=TRIM_CB2}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 20 700 0 1 {name=l66 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 700 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 670 0 1 {name=l67 lab=BN2}
C {lab_pin.sym} 320 700 0 0 {name=l68 lab=TRIM_CB2}
C {lab_pin.sym} 360 730 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 360 700 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=CU4 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 0 {name=lCU4_t lab=CGS}
C {lab_pin.sym} 1700 -270 0 0 {name=lCU4_b lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 2040 -300 0 0 {name=CU5 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2040 -330 0 0 {name=lCU5_t lab=CGS}
C {lab_pin.sym} 2040 -270 0 0 {name=lCU5_b lab=VIN}
