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
C {iopin.sym} -380 -320 0 0 {name=p6 lab=IB_CG}
C {ipin.sym} -380 -300 0 0 {name=p7 lab=EN}
T {sink bias} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -300 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l1 lab=IB_INJ}
C {lab_pin.sym} 320 -300 0 0 {name=l2 lab=IB_INJ}
C {lab_pin.sym} 360 -270 0 1 {name=l3 lab=SB1}
C {lab_pin.sym} 360 -300 0 1 {name=l4 lab=VSS}
T {unit: 1 uA over 160 kOhm, 4/2 for a low Vdsat} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 680 -300 0 0 {name=RB1 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l5 lab=SB1}
C {lab_pin.sym} 680 -270 0 0 {name=l6 lab=SB1M}
C {sg13g2_pr/rhigh.sym} 860 -300 0 0 {name=RB2 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=l7 lab=SB1M}
C {lab_pin.sym} 860 -270 0 0 {name=l8 lab=VSS}
T {common-gate bias} -20 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l9 lab=IB_CG}
C {lab_pin.sym} 320 -100 0 0 {name=l10 lab=IB_CG}
C {lab_pin.sym} 360 -70 0 1 {name=l11 lab=SG1}
C {lab_pin.sym} 360 -100 0 1 {name=l12 lab=VSS}
T {replica of MCG, one Vgs from VSS} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 680 -100 0 0 {name=RG1 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l13 lab=SG1}
C {lab_pin.sym} 680 -70 0 0 {name=l14 lab=SG2}
C {sg13g2_pr/rhigh.sym} 860 -100 0 0 {name=RG2 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -130 0 0 {name=l15 lab=SG2}
C {lab_pin.sym} 860 -70 0 0 {name=l16 lab=SG3}
C {sg13g2_pr/rhigh.sym} 1040 -100 0 0 {name=RG3 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 0 {name=l17 lab=SG3}
C {lab_pin.sym} 1040 -70 0 0 {name=l18 lab=SG4}
C {sg13g2_pr/rhigh.sym} 1220 -100 0 0 {name=RG4 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l19 lab=SG4}
C {lab_pin.sym} 1220 -70 0 0 {name=l20 lab=SG5}
C {sg13g2_pr/rhigh.sym} 1400 -100 0 0 {name=RG5 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=lRG5_p lab=SG5}
C {lab_pin.sym} 1400 -70 0 0 {name=lRG5_m lab=VSS}
T {CGS sits 0.4 V up, room for the degenerated sink at VIN 1.45 V} 1260 -60 0 0 0.2 0.2 {}
T {common gate} -20 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=MCG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 1 {name=l21 lab=X}
C {lab_pin.sym} 320 100 0 0 {name=l22 lab=IB_CG}
C {lab_pin.sym} 360 130 0 1 {name=l23 lab=CGS}
C {lab_pin.sym} 360 100 0 1 {name=l24 lab=VSS}
T {takes s C_B VIN out of I_B} 380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MSK l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l25 lab=CGS}
C {lab_pin.sym} 660 100 0 0 {name=l26 lab=IB_INJ}
C {lab_pin.sym} 700 130 0 1 {name=l27 lab=SK1}
C {lab_pin.sym} 700 100 0 1 {name=l28 lab=VSS}
T {I_B 1 uA} 720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 100 0 0 {name=RK1 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l29 lab=SK1}
C {lab_pin.sym} 860 130 0 0 {name=l30 lab=SK1M}
C {sg13g2_pr/rhigh.sym} 1040 100 0 0 {name=RK2 w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 0 {name=l31 lab=SK1M}
C {lab_pin.sym} 1040 130 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 0 {name=MPX l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 130 0 1 {name=l33 lab=X}
C {lab_pin.sym} 1200 100 0 0 {name=l34 lab=X}
C {lab_pin.sym} 1240 70 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 1240 100 0 1 {name=l36 lab=VIN}
T {output, N = 4} -20 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPO l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=A}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 270 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=VIN}
T {sources N (I_B - s C_B VIN) into a} 40 340 0 0 0.2 0.2 {}
T {four sink units return the 4 uA DC part; degenerated so that their mismatch stays small at a} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 300 0 0 {name=MNO1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 270 0 1 {name=l41 lab=A}
C {lab_pin.sym} 320 300 0 0 {name=l42 lab=IB_INJ}
C {lab_pin.sym} 360 330 0 1 {name=l43 lab=SO1}
C {lab_pin.sym} 360 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=MNO2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l45 lab=A}
C {lab_pin.sym} 500 300 0 0 {name=l46 lab=IB_INJ}
C {lab_pin.sym} 540 330 0 1 {name=l47 lab=SO2}
C {lab_pin.sym} 540 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MNO3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l49 lab=A}
C {lab_pin.sym} 680 300 0 0 {name=l50 lab=IB_INJ}
C {lab_pin.sym} 720 330 0 1 {name=l51 lab=SO3}
C {lab_pin.sym} 720 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 300 0 0 {name=MNO4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l53 lab=A}
C {lab_pin.sym} 860 300 0 0 {name=l54 lab=IB_INJ}
C {lab_pin.sym} 900 330 0 1 {name=l55 lab=SO4}
C {lab_pin.sym} 900 300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/rhigh.sym} 340 500 0 0 {name=RO1A w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l57 lab=SO1}
C {lab_pin.sym} 340 530 0 0 {name=l58 lab=SO1M}
C {sg13g2_pr/rhigh.sym} 340 620 0 0 {name=RO1B w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 340 590 0 0 {name=l59 lab=SO1M}
C {lab_pin.sym} 340 650 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/rhigh.sym} 520 500 0 0 {name=RO2A w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l61 lab=SO2}
C {lab_pin.sym} 520 530 0 0 {name=l62 lab=SO2M}
C {sg13g2_pr/rhigh.sym} 520 620 0 0 {name=RO2B w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 590 0 0 {name=l63 lab=SO2M}
C {lab_pin.sym} 520 650 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rhigh.sym} 700 500 0 0 {name=RO3A w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l65 lab=SO3}
C {lab_pin.sym} 700 530 0 0 {name=l66 lab=SO3M}
C {sg13g2_pr/rhigh.sym} 700 620 0 0 {name=RO3B w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 700 590 0 0 {name=l67 lab=SO3M}
C {lab_pin.sym} 700 650 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/rhigh.sym} 880 500 0 0 {name=RO4A w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 880 470 0 0 {name=l69 lab=SO4}
C {lab_pin.sym} 880 530 0 0 {name=l70 lab=SO4M}
C {sg13g2_pr/rhigh.sym} 880 620 0 0 {name=RO4B w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 880 590 0 0 {name=l71 lab=SO4M}
C {lab_pin.sym} 880 650 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CDG w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=lCDG_t lab=IB_CG}
C {lab_pin.sym} 1400 130 0 0 {name=lCDG_b lab=VSS}
T {1 pF holds MCG's gate still, so that it stays a common gate at 2.5 MHz} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 100 0 0 {name=RSH w=0.5e-6 l=25e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=lRSH_p lab=CGS}
C {lab_pin.sym} 1600 130 0 0 {name=lRSH_m lab=SHUNT}
C {sg13g2_pr/cap_cmim.sym} 1780 100 0 0 {name=CSH w=22u l=22u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1780 70 0 0 {name=lCSH_t lab=SHUNT}
C {lab_pin.sym} 1780 130 0 0 {name=lCSH_b lab=VSS}
T {80 kOhm and 0.73 pF shunt CGS above 2 MHz. In low power the injection at 2.5 MHz outgrew the current that C_F draws through the slowed OTA mirror} 1640 140 0 0 0.2 0.2 {}
T {disable} -20 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPE l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=lMPE_g lab=EN}
C {lab_pin.sym} 20 770 0 1 {name=lMPE_s lab=VIN}
C {lab_pin.sym} 20 830 0 1 {name=lMPE_d lab=enb}
C {lab_pin.sym} 20 800 0 1 {name=lMPE_b lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 800 0 0 {name=MNE l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 800 0 0 {name=lMNE_g lab=EN}
C {lab_pin.sym} 200 770 0 1 {name=lMNE_d lab=enb}
C {lab_pin.sym} 200 830 0 1 {name=lMNE_s lab=VSS}
C {lab_pin.sym} 200 800 0 1 {name=lMNE_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MPC l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=lMPC_g lab=EN}
C {lab_pin.sym} 540 770 0 1 {name=lMPC_s lab=VIN}
C {lab_pin.sym} 540 830 0 1 {name=lMPC_d lab=X}
C {lab_pin.sym} 540 800 0 1 {name=lMPC_b lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MNC l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=lMNC_g lab=enb}
C {lab_pin.sym} 720 770 0 1 {name=lMNC_d lab=CGS}
C {lab_pin.sym} 720 830 0 1 {name=lMNC_s lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=lMNC_b lab=VSS}
T {X to VIN and CGS to VSS while EN is low. CGS then starts from VSS, where MCG recharges it quickly once IB_CG rises} 500 850 0 0 0.2 0.2 {}
