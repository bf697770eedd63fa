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
C {ipin.sym} -380 -260 0 0 {name=p9 lab=EN}
T {common source} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 0 {name=M5 l=1u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -270 0 1 {name=l1 lab=PG}
C {lab_pin.sym} 320 -300 0 0 {name=l2 lab=A}
C {lab_pin.sym} 360 -330 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 360 -300 0 1 {name=l4 lab=VIN}
T {90 uA at the OTA load density} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -300 0 0 {name=MSD l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l5 lab=IB_S2}
C {lab_pin.sym} 660 -300 0 0 {name=l6 lab=IB_S2}
C {lab_pin.sym} 700 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 -300 0 1 {name=l8 lab=VSS}
T {diode for IB_S2, 4/4 like M6} 720 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -300 0 0 {name=M6 l=4u w=180u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 1000 -300 0 0 {name=l10 lab=IB_S2}
C {lab_pin.sym} 1040 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1040 -300 0 1 {name=l12 lab=VSS}
T {90 uA, 45:1, L = 4u for the copy's accuracy} 1060 -260 0 0 0.2 0.2 {}
T {compensation} -20 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 340 500 0 0 {name=CC1 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=lCC1_t lab=ZC}
C {lab_pin.sym} 340 530 0 0 {name=lCC1_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 380 500 0 0 {name=CC2 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=lCC2_t lab=ZC}
C {lab_pin.sym} 380 530 0 0 {name=lCC2_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 420 500 0 0 {name=CC3 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=lCC3_t lab=ZC}
C {lab_pin.sym} 420 530 0 0 {name=lCC3_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 460 500 0 0 {name=CC4 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 460 470 0 0 {name=lCC4_t lab=ZC}
C {lab_pin.sym} 460 530 0 0 {name=lCC4_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CC5 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=lCC5_t lab=ZC}
C {lab_pin.sym} 500 530 0 0 {name=lCC5_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 540 500 0 0 {name=CC6 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=lCC6_t lab=ZC}
C {lab_pin.sym} 540 530 0 0 {name=lCC6_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 580 500 0 0 {name=CC7 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=lCC7_t lab=ZC}
C {lab_pin.sym} 580 530 0 0 {name=lCC7_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 620 500 0 0 {name=CC8 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=lCC8_t lab=ZC}
C {lab_pin.sym} 620 530 0 0 {name=lCC8_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 660 500 0 0 {name=CC9 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 660 470 0 0 {name=lCC9_t lab=ZC}
C {lab_pin.sym} 660 530 0 0 {name=lCC9_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=CC10 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=lCC10_t lab=ZC}
C {lab_pin.sym} 700 530 0 0 {name=lCC10_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 340 590 0 0 {name=CC11 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 560 0 0 {name=lCC11_t lab=ZC}
C {lab_pin.sym} 340 620 0 0 {name=lCC11_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 380 590 0 0 {name=CC12 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 560 0 0 {name=lCC12_t lab=ZC}
C {lab_pin.sym} 380 620 0 0 {name=lCC12_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 420 590 0 0 {name=CC13 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 560 0 0 {name=lCC13_t lab=ZC}
C {lab_pin.sym} 420 620 0 0 {name=lCC13_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 460 590 0 0 {name=CC14 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 460 560 0 0 {name=lCC14_t lab=ZC}
C {lab_pin.sym} 460 620 0 0 {name=lCC14_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 500 590 0 0 {name=CC15 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 560 0 0 {name=lCC15_t lab=ZC}
C {lab_pin.sym} 500 620 0 0 {name=lCC15_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 540 590 0 0 {name=CC16 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 540 560 0 0 {name=lCC16_t lab=ZC}
C {lab_pin.sym} 540 620 0 0 {name=lCC16_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 580 590 0 0 {name=CC17 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 580 560 0 0 {name=lCC17_t lab=ZC}
C {lab_pin.sym} 580 620 0 0 {name=lCC17_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 620 590 0 0 {name=CC18 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 560 0 0 {name=lCC18_t lab=ZC}
C {lab_pin.sym} 620 620 0 0 {name=lCC18_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 660 590 0 0 {name=CC19 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 660 560 0 0 {name=lCC19_t lab=ZC}
C {lab_pin.sym} 660 620 0 0 {name=lCC19_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 700 590 0 0 {name=CC20 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 560 0 0 {name=lCC20_t lab=ZC}
C {lab_pin.sym} 700 620 0 0 {name=lCC20_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 340 680 0 0 {name=CC21 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 650 0 0 {name=lCC21_t lab=ZC}
C {lab_pin.sym} 340 710 0 0 {name=lCC21_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 380 680 0 0 {name=CC22 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=lCC22_t lab=ZC}
C {lab_pin.sym} 380 710 0 0 {name=lCC22_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 420 680 0 0 {name=CC23 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 650 0 0 {name=lCC23_t lab=ZC}
C {lab_pin.sym} 420 710 0 0 {name=lCC23_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 460 680 0 0 {name=CC24 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 460 650 0 0 {name=lCC24_t lab=ZC}
C {lab_pin.sym} 460 710 0 0 {name=lCC24_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 500 680 0 0 {name=CC25 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 650 0 0 {name=lCC25_t lab=ZC}
C {lab_pin.sym} 500 710 0 0 {name=lCC25_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 540 680 0 0 {name=CC26 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=lCC26_t lab=ZC}
C {lab_pin.sym} 540 710 0 0 {name=lCC26_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 580 680 0 0 {name=CC27 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 580 650 0 0 {name=lCC27_t lab=ZC}
C {lab_pin.sym} 580 710 0 0 {name=lCC27_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 620 680 0 0 {name=CC28 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 650 0 0 {name=lCC28_t lab=ZC}
C {lab_pin.sym} 620 710 0 0 {name=lCC28_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 660 680 0 0 {name=CC29 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 660 650 0 0 {name=lCC29_t lab=ZC}
C {lab_pin.sym} 660 710 0 0 {name=lCC29_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 700 680 0 0 {name=CC30 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 650 0 0 {name=lCC30_t lab=ZC}
C {lab_pin.sym} 700 710 0 0 {name=lCC30_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 340 770 0 0 {name=CC31 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 740 0 0 {name=lCC31_t lab=ZC}
C {lab_pin.sym} 340 800 0 0 {name=lCC31_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 380 770 0 0 {name=CC32 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 740 0 0 {name=lCC32_t lab=ZC}
C {lab_pin.sym} 380 800 0 0 {name=lCC32_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 420 770 0 0 {name=CC33 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 740 0 0 {name=lCC33_t lab=ZC}
C {lab_pin.sym} 420 800 0 0 {name=lCC33_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 460 770 0 0 {name=CC34 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 460 740 0 0 {name=lCC34_t lab=ZC}
C {lab_pin.sym} 460 800 0 0 {name=lCC34_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 500 770 0 0 {name=CC35 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 740 0 0 {name=lCC35_t lab=ZC}
C {lab_pin.sym} 500 800 0 0 {name=lCC35_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 540 770 0 0 {name=CC36 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 540 740 0 0 {name=lCC36_t lab=ZC}
C {lab_pin.sym} 540 800 0 0 {name=lCC36_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 580 770 0 0 {name=CC37 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 580 740 0 0 {name=lCC37_t lab=ZC}
C {lab_pin.sym} 580 800 0 0 {name=lCC37_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 620 770 0 0 {name=CC38 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 740 0 0 {name=lCC38_t lab=ZC}
C {lab_pin.sym} 620 800 0 0 {name=lCC38_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 660 770 0 0 {name=CC39 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 660 740 0 0 {name=lCC39_t lab=ZC}
C {lab_pin.sym} 660 800 0 0 {name=lCC39_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 700 770 0 0 {name=CC40 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 740 0 0 {name=lCC40_t lab=ZC}
C {lab_pin.sym} 700 800 0 0 {name=lCC40_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 340 860 0 0 {name=CC41 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 830 0 0 {name=lCC41_t lab=ZC}
C {lab_pin.sym} 340 890 0 0 {name=lCC41_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 380 860 0 0 {name=CC42 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 830 0 0 {name=lCC42_t lab=ZC}
C {lab_pin.sym} 380 890 0 0 {name=lCC42_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 420 860 0 0 {name=CC43 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=lCC43_t lab=ZC}
C {lab_pin.sym} 420 890 0 0 {name=lCC43_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 460 860 0 0 {name=CC44 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 460 830 0 0 {name=lCC44_t lab=ZC}
C {lab_pin.sym} 460 890 0 0 {name=lCC44_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 500 860 0 0 {name=CC45 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 830 0 0 {name=lCC45_t lab=ZC}
C {lab_pin.sym} 500 890 0 0 {name=lCC45_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 540 860 0 0 {name=CC46 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=lCC46_t lab=ZC}
C {lab_pin.sym} 540 890 0 0 {name=lCC46_b lab=PG}
C {sg13g2_pr/cap_cmim.sym} 580 860 0 0 {name=CC47 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 580 830 0 0 {name=lCC47_t lab=ZC}
C {lab_pin.sym} 580 890 0 0 {name=lCC47_b lab=PG}
T {C_C 3.5 pF, 47 units of the C_B bank} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 -100 0 0 {name=RZ w=1u l=92u b=0 m=1 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l15 lab=ZC}
C {lab_pin.sym} 680 -70 0 0 {name=l16 lab=A}
T {R_Z 24 kOhm, sets the gate loop's zero with C_C; C_X holds it at 20 mA} 720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1000 0 0 {name=CF1 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=lCF1_t lab=D}
C {lab_pin.sym} 1020 1030 0 0 {name=lCF1_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1060 1000 0 0 {name=CF2 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=lCF2_t lab=D}
C {lab_pin.sym} 1060 1030 0 0 {name=lCF2_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=CF3 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=lCF3_t lab=D}
C {lab_pin.sym} 1100 1030 0 0 {name=lCF3_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1140 1000 0 0 {name=CF4 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=lCF4_t lab=D}
C {lab_pin.sym} 1140 1030 0 0 {name=lCF4_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1180 1000 0 0 {name=CF5 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=lCF5_t lab=D}
C {lab_pin.sym} 1180 1030 0 0 {name=lCF5_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1220 1000 0 0 {name=CF6 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=lCF6_t lab=D}
C {lab_pin.sym} 1220 1030 0 0 {name=lCF6_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=CF7 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=lCF7_t lab=D}
C {lab_pin.sym} 1260 1030 0 0 {name=lCF7_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CF8 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=lCF8_t lab=D}
C {lab_pin.sym} 1300 1030 0 0 {name=lCF8_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1340 1000 0 0 {name=CF9 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1340 970 0 0 {name=lCF9_t lab=D}
C {lab_pin.sym} 1340 1030 0 0 {name=lCF9_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1380 1000 0 0 {name=CF10 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1380 970 0 0 {name=lCF10_t lab=D}
C {lab_pin.sym} 1380 1030 0 0 {name=lCF10_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1020 1090 0 0 {name=CF11 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 1060 0 0 {name=lCF11_t lab=D}
C {lab_pin.sym} 1020 1120 0 0 {name=lCF11_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1060 1090 0 0 {name=CF12 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1060 1060 0 0 {name=lCF12_t lab=D}
C {lab_pin.sym} 1060 1120 0 0 {name=lCF12_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1100 1090 0 0 {name=CF13 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 1060 0 0 {name=lCF13_t lab=D}
C {lab_pin.sym} 1100 1120 0 0 {name=lCF13_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1140 1090 0 0 {name=CF14 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1140 1060 0 0 {name=lCF14_t lab=D}
C {lab_pin.sym} 1140 1120 0 0 {name=lCF14_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1180 1090 0 0 {name=CF15 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1180 1060 0 0 {name=lCF15_t lab=D}
C {lab_pin.sym} 1180 1120 0 0 {name=lCF15_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1220 1090 0 0 {name=CF16 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1220 1060 0 0 {name=lCF16_t lab=D}
C {lab_pin.sym} 1220 1120 0 0 {name=lCF16_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1260 1090 0 0 {name=CF17 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1060 0 0 {name=lCF17_t lab=D}
C {lab_pin.sym} 1260 1120 0 0 {name=lCF17_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1300 1090 0 0 {name=CF18 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 1060 0 0 {name=lCF18_t lab=D}
C {lab_pin.sym} 1300 1120 0 0 {name=lCF18_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1340 1090 0 0 {name=CF19 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1340 1060 0 0 {name=lCF19_t lab=D}
C {lab_pin.sym} 1340 1120 0 0 {name=lCF19_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1380 1090 0 0 {name=CF20 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1380 1060 0 0 {name=lCF20_t lab=D}
C {lab_pin.sym} 1380 1120 0 0 {name=lCF20_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1020 1180 0 0 {name=CF21 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 1150 0 0 {name=lCF21_t lab=D}
C {lab_pin.sym} 1020 1210 0 0 {name=lCF21_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1060 1180 0 0 {name=CF22 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1060 1150 0 0 {name=lCF22_t lab=D}
C {lab_pin.sym} 1060 1210 0 0 {name=lCF22_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1100 1180 0 0 {name=CF23 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 1150 0 0 {name=lCF23_t lab=D}
C {lab_pin.sym} 1100 1210 0 0 {name=lCF23_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1140 1180 0 0 {name=CF24 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1140 1150 0 0 {name=lCF24_t lab=D}
C {lab_pin.sym} 1140 1210 0 0 {name=lCF24_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1180 1180 0 0 {name=CF25 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1180 1150 0 0 {name=lCF25_t lab=D}
C {lab_pin.sym} 1180 1210 0 0 {name=lCF25_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1220 1180 0 0 {name=CF26 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 0 {name=lCF26_t lab=D}
C {lab_pin.sym} 1220 1210 0 0 {name=lCF26_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1260 1180 0 0 {name=CF27 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1150 0 0 {name=lCF27_t lab=D}
C {lab_pin.sym} 1260 1210 0 0 {name=lCF27_b lab=VOUT}
T {C_F 3 pF into the mirror diode, 40 units} 1060 -60 0 0 0.2 0.2 {}
T {gate hold} -20 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 100 0 0 {name=MPU l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 130 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=RDY}
C {lab_pin.sym} 360 70 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 360 100 0 1 {name=l22 lab=VIN}
T {pass held off until RDY, stronger than the sink} 380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=MPA l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=lMPA_g lab=EN}
C {lab_pin.sym} 700 70 0 1 {name=lMPA_s lab=VIN}
C {lab_pin.sym} 700 130 0 1 {name=lMPA_d lab=A}
C {lab_pin.sym} 700 100 0 1 {name=lMPA_b lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 100 0 0 {name=MPD l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=lMPD_g lab=EN}
C {lab_pin.sym} 1040 70 0 1 {name=lMPD_s lab=VIN}
C {lab_pin.sym} 1040 130 0 1 {name=lMPD_d lab=D}
C {lab_pin.sym} 1040 100 0 1 {name=lMPD_b lab=VIN}
T {a and d at VIN while EN is low, so M5 and the OTA mirror are off. Minimum size, because both nodes are high impedance} 700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1180 0 0 {name=CF28 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 1150 0 0 {name=lCF28_t lab=D}
C {lab_pin.sym} 1300 1210 0 0 {name=lCF28_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1340 1180 0 0 {name=CF29 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1340 1150 0 0 {name=lCF29_t lab=D}
C {lab_pin.sym} 1340 1210 0 0 {name=lCF29_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1380 1180 0 0 {name=CF30 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1380 1150 0 0 {name=lCF30_t lab=D}
C {lab_pin.sym} 1380 1210 0 0 {name=lCF30_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1020 1270 0 0 {name=CF31 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 1240 0 0 {name=lCF31_t lab=D}
C {lab_pin.sym} 1020 1300 0 0 {name=lCF31_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1060 1270 0 0 {name=CF32 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1060 1240 0 0 {name=lCF32_t lab=D}
C {lab_pin.sym} 1060 1300 0 0 {name=lCF32_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1100 1270 0 0 {name=CF33 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 1240 0 0 {name=lCF33_t lab=D}
C {lab_pin.sym} 1100 1300 0 0 {name=lCF33_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1140 1270 0 0 {name=CF34 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1140 1240 0 0 {name=lCF34_t lab=D}
C {lab_pin.sym} 1140 1300 0 0 {name=lCF34_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1180 1270 0 0 {name=CF35 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1180 1240 0 0 {name=lCF35_t lab=D}
C {lab_pin.sym} 1180 1300 0 0 {name=lCF35_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1220 1270 0 0 {name=CF36 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1220 1240 0 0 {name=lCF36_t lab=D}
C {lab_pin.sym} 1220 1300 0 0 {name=lCF36_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1260 1270 0 0 {name=CF37 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1240 0 0 {name=lCF37_t lab=D}
C {lab_pin.sym} 1260 1300 0 0 {name=lCF37_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1300 1270 0 0 {name=CF38 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 1240 0 0 {name=lCF38_t lab=D}
C {lab_pin.sym} 1300 1300 0 0 {name=lCF38_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1340 1270 0 0 {name=CF39 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1340 1240 0 0 {name=lCF39_t lab=D}
C {lab_pin.sym} 1340 1300 0 0 {name=lCF39_b lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1380 1270 0 0 {name=CF40 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1380 1240 0 0 {name=lCF40_t lab=D}
C {lab_pin.sym} 1380 1300 0 0 {name=lCF40_b lab=VOUT}
