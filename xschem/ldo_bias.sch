v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ldo_bias.sch  beta-multiplier bias with start-up
--------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -360 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -260 0 0 {name=p3 lab=EN}
C {ipin.sym} -360 -240 0 0 {name=p4 lab=MODE}
C {opin.sym} -360 -220 0 0 {name=p5 lab=RDY}
C {iopin.sym} -360 -200 0 0 {name=p6 lab=IB_OTA}
C {iopin.sym} -360 -180 0 0 {name=p7 lab=IB_S2}
C {iopin.sym} -360 -160 0 0 {name=p8 lab=IB_INJ}
C {iopin.sym} -360 -140 0 0 {name=p9 lab=IB_CG}
C {iopin.sym} -360 -120 0 0 {name=p10 lab=IB_BST}
C {iopin.sym} -360 -100 0 0 {name=p11 lab=nr}
T {beta multiplier} -40 -290 0 0 0.3 0.3 {}
T {K = 8 as separate MN2 instances, R1 sets 0.5 uA a branch. v(nr) is proportional to the core current} -40 -140 0 0 0.2 0.2 {}
T {4/2 devices. At 8/4 the core passed more VIN ripple into the outputs and cost 3 dB of rejection at 100 kHz, slow and cold} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -200 0 0 {name=MN2a l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -200 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 200 -230 0 1 {name=l6 lab=pb}
C {lab_pin.sym} 200 -170 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 200 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -200 0 0 {name=MN2b l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -200 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 380 -230 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 380 -170 0 1 {name=l11 lab=nr}
C {lab_pin.sym} 380 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -200 0 0 {name=MN2c l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -200 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 560 -230 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 560 -170 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 560 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=MN2d l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -200 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 740 -230 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 740 -170 0 1 {name=l19 lab=nr}
C {lab_pin.sym} 740 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MN2e l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 920 -230 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 920 -170 0 1 {name=l23 lab=nr}
C {lab_pin.sym} 920 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -200 0 0 {name=MN2f l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -200 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1100 -230 0 1 {name=l26 lab=pb}
C {lab_pin.sym} 1100 -170 0 1 {name=l27 lab=nr}
C {lab_pin.sym} 1100 -200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -200 0 0 {name=MN2g l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -200 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 1280 -230 0 1 {name=l30 lab=pb}
C {lab_pin.sym} 1280 -170 0 1 {name=l31 lab=nr}
C {lab_pin.sym} 1280 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -200 0 0 {name=MN2h l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1460 -230 0 1 {name=l34 lab=pb}
C {lab_pin.sym} 1460 -170 0 1 {name=l35 lab=nr}
C {lab_pin.sym} 1460 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -200 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -200 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1640 -230 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 1640 -170 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 1640 -200 0 1 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 1820 -230 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 1820 -170 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 1820 -200 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/rppd.sym} 1980 -200 0 0 {name=R1 w=0.5e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -230 0 1 {name=l45 lab=nr}
C {lab_pin.sym} 1980 -170 0 1 {name=l46 lab=VSS}
T {enable} -40 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MP3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l48 lab=VIN}
C {lab_pin.sym} 20 90 0 1 {name=l49 lab=enb}
C {lab_pin.sym} 20 60 0 1 {name=l50 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 60 0 0 {name=MN3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 60 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 200 30 0 1 {name=l52 lab=enb}
C {lab_pin.sym} 200 90 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 200 60 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 60 0 0 {name=MP4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 60 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 380 30 0 1 {name=l56 lab=VIN}
C {lab_pin.sym} 380 90 0 1 {name=l57 lab=pb}
C {lab_pin.sym} 380 60 0 1 {name=l58 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 60 0 0 {name=MN4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 60 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 560 30 0 1 {name=l60 lab=n1}
C {lab_pin.sym} 560 90 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 560 60 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 60 0 0 {name=MP33 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=lMP33_g lab=EN}
C {lab_pin.sym} 740 30 0 1 {name=lMP33_s lab=VIN}
C {lab_pin.sym} 740 90 0 1 {name=lMP33_d lab=pd}
C {lab_pin.sym} 740 60 0 1 {name=lMP33_b lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 60 0 0 {name=MP34 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 60 0 0 {name=lMP34_g lab=EN}
C {lab_pin.sym} 1100 30 0 1 {name=lMP34_s lab=VIN}
C {lab_pin.sym} 1100 90 0 1 {name=lMP34_d lab=kick}
C {lab_pin.sym} 1100 60 0 1 {name=lMP34_b lab=VIN}
T {MP33 and MP34 hold pd (and sx through R2) and kick at VIN while EN is low. xm is left to MN22, because from VIN it delays pm at enable and RDY then finds no second-stage sink in low power} 700 110 0 0 0.2 0.2 {}
T {start-up} -40 230 0 0 0.3 0.3 {}
T {MP5 is a weak pull-up that MN5 overrides once the core runs. C1 lifts su with a fast VIN ramp} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 20 290 0 1 {name=l64 lab=VIN}
C {lab_pin.sym} 20 350 0 1 {name=l65 lab=su}
C {lab_pin.sym} 20 320 0 1 {name=l66 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 320 0 0 {name=MN5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 320 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 200 290 0 1 {name=l68 lab=su}
C {lab_pin.sym} 200 350 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 200 320 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 320 0 0 {name=MN6 l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 320 0 0 {name=l71 lab=su}
C {lab_pin.sym} 380 290 0 1 {name=l72 lab=pb}
C {lab_pin.sym} 380 350 0 1 {name=l73 lab=kick}
C {lab_pin.sym} 380 320 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 320 0 0 {name=MN7 l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 560 290 0 1 {name=l76 lab=kick}
C {lab_pin.sym} 560 350 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 560 320 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l79 lab=su}
C {lab_pin.sym} 720 350 0 1 {name=l80 lab=VIN}
T {supply detector} -40 490 0 0 0.3 0.3 {}
T {ok rises once the stack carries 3/4 of its 1 uA. R2 is rppd like R1, so its PTAT drop cancels the drift of MP6. C3 keeps pd on VIN during a ramp} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 580 0 0 {name=MP6 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 20 550 0 1 {name=l82 lab=VIN}
C {lab_pin.sym} 20 610 0 1 {name=l83 lab=pd}
C {lab_pin.sym} 20 580 0 1 {name=l84 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 180 580 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 550 0 1 {name=l85 lab=pd}
C {lab_pin.sym} 180 610 0 1 {name=l86 lab=VIN}
C {sg13g2_pr/rppd.sym} 360 580 0 0 {name=R2 w=0.5e-6 l=1300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 550 0 1 {name=l87 lab=pd}
C {lab_pin.sym} 360 610 0 1 {name=l88 lab=sx}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 580 0 0 {name=MN8 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 580 0 0 {name=l89 lab=n1}
C {lab_pin.sym} 560 550 0 1 {name=l90 lab=sx}
C {lab_pin.sym} 560 610 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 560 580 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 580 0 0 {name=MP7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 580 0 0 {name=l93 lab=pd}
C {lab_pin.sym} 740 550 0 1 {name=l94 lab=VIN}
C {lab_pin.sym} 740 610 0 1 {name=l95 lab=ok}
C {lab_pin.sym} 740 580 0 1 {name=l96 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=MN9 l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 580 0 0 {name=l97 lab=n1}
C {lab_pin.sym} 920 550 0 1 {name=l98 lab=ok}
C {lab_pin.sym} 920 610 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 920 580 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 580 0 0 {name=MN10 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 580 0 0 {name=l101 lab=su}
C {lab_pin.sym} 1100 550 0 1 {name=l102 lab=ok}
C {lab_pin.sym} 1100 610 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1100 580 0 1 {name=l104 lab=VSS}
T {ready logic} -40 750 0 0 0.3 0.3 {}
T {NAND of ok and EN. C2 and C4 hold RDY low while VIN is below the device thresholds} -40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MP8 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l105 lab=ok}
C {lab_pin.sym} 20 810 0 1 {name=l106 lab=VIN}
C {lab_pin.sym} 20 870 0 1 {name=l107 lab=rdyb}
C {lab_pin.sym} 20 840 0 1 {name=l108 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 840 0 0 {name=MP9 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 840 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 200 810 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 200 870 0 1 {name=l111 lab=rdyb}
C {lab_pin.sym} 200 840 0 1 {name=l112 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 840 0 0 {name=MN11 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 840 0 0 {name=l113 lab=ok}
C {lab_pin.sym} 380 810 0 1 {name=l114 lab=rdyb}
C {lab_pin.sym} 380 870 0 1 {name=l115 lab=x1}
C {lab_pin.sym} 380 840 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 840 0 0 {name=MN12 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 840 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 560 810 0 1 {name=l118 lab=x1}
C {lab_pin.sym} 560 870 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 560 840 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 840 0 0 {name=MP10 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 840 0 0 {name=l121 lab=rdyb}
C {lab_pin.sym} 740 810 0 1 {name=l122 lab=VIN}
C {lab_pin.sym} 740 870 0 1 {name=l123 lab=RDY}
C {lab_pin.sym} 740 840 0 1 {name=l124 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 840 0 0 {name=MN13 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 840 0 0 {name=l125 lab=rdyb}
C {lab_pin.sym} 920 810 0 1 {name=l126 lab=RDY}
C {lab_pin.sym} 920 870 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 920 840 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 840 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 810 0 1 {name=l129 lab=rdyb}
C {lab_pin.sym} 1080 870 0 1 {name=l130 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1260 840 0 0 {name=C4 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 810 0 1 {name=l131 lab=RDY}
C {lab_pin.sym} 1260 870 0 1 {name=l132 lab=VSS}
T {mode switch} -40 1010 0 0 0.3 0.3 {}
T {The output mirrors hang on pm, a second diode whose sink sets the mode. MN18 is steered to VIN in low power rather than switched off, so n1 and pb never see a MODE edge} -40 1160 0 0 0.2 0.2 {}
T {MN17 and MN18 stay at L = 2u like MN1. Longer copies ran 26 % high against the 4/2 pair at tt, and narrowed to match they slowed the low-power start-up beyond 20 us at ss, -20 C} -40 1250 0 0 0.2 0.2 {}
T {MN22 and MN21 keep MN18 on pm until RDY in either mode. In low power pm alone charges the output gates too slowly, and RDY would release PG with no second-stage sink} -40 1190 0 0 0.2 0.2 {}
T {R3 (4 MOhm) and the mirror gates make every output current follow a MODE edge over about 4 us. Without it the OTA and boost legs ran ahead of the second-stage sink and moved VOUT} -40 1210 0 0 0.2 0.2 {}
T {MP32 and MN23 short R3 until RDY, so the output gates follow pm while MN18 pulls it down. At ss, -20 C and 1.45 V both sit near threshold with pm at 0.6 V, so they are 3 um wide. At 0.6 um the second-stage sink arrived 0.8 us after RDY} -40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1100 0 0 {name=MN17 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1100 0 0 {name=lMN17_g lab=n1}
C {lab_pin.sym} 380 1070 0 1 {name=lMN17_d lab=pm}
C {lab_pin.sym} 380 1130 0 1 {name=lMN17_s lab=VSS}
C {lab_pin.sym} 380 1100 0 1 {name=lMN17_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1100 0 0 {name=MN18 l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1100 0 0 {name=lMN18_g lab=n1}
C {lab_pin.sym} 560 1070 0 1 {name=lMN18_d lab=xm}
C {lab_pin.sym} 560 1130 0 1 {name=lMN18_s lab=VSS}
C {lab_pin.sym} 560 1100 0 1 {name=lMN18_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=MN19 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1100 0 0 {name=lMN19_g lab=MODE}
C {lab_pin.sym} 740 1070 0 1 {name=lMN19_d lab=pm}
C {lab_pin.sym} 740 1130 0 1 {name=lMN19_s lab=xm}
C {lab_pin.sym} 740 1100 0 1 {name=lMN19_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1100 0 0 {name=MP30 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1100 0 0 {name=lMP30_g lab=pm}
C {lab_pin.sym} 1100 1070 0 1 {name=lMP30_s lab=VIN}
C {lab_pin.sym} 1100 1130 0 1 {name=lMP30_d lab=pm}
C {lab_pin.sym} 1100 1100 0 1 {name=lMP30_b lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1100 0 0 {name=MP31 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1100 0 0 {name=lMP31_g lab=EN}
C {lab_pin.sym} 1280 1070 0 1 {name=lMP31_s lab=VIN}
C {lab_pin.sym} 1280 1130 0 1 {name=lMP31_d lab=pm}
C {lab_pin.sym} 1280 1100 0 1 {name=lMP31_b lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MP13 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=lMP13_g lab=MODE}
C {lab_pin.sym} 20 1070 0 1 {name=lMP13_t lab=VIN}
C {lab_pin.sym} 20 1130 0 1 {name=lMP13_u lab=modeb}
C {lab_pin.sym} 20 1100 0 1 {name=lMP13_b lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 1100 0 0 {name=MN15 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1100 0 0 {name=lMN15_g lab=MODE}
C {lab_pin.sym} 200 1070 0 1 {name=lMN15_t lab=modeb}
C {lab_pin.sym} 200 1130 0 1 {name=lMN15_u lab=VSS}
C {lab_pin.sym} 200 1100 0 1 {name=lMN15_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1100 0 0 {name=MN20 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1100 0 0 {name=lMN20_g lab=modeb}
C {lab_pin.sym} 1640 1070 0 1 {name=lMN20_t lab=steer}
C {lab_pin.sym} 1640 1130 0 1 {name=lMN20_u lab=xm}
C {lab_pin.sym} 1640 1100 0 1 {name=lMN20_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=MN22 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=lMN22_g lab=rdyb}
C {lab_pin.sym} 920 1070 0 1 {name=lMN22_d lab=pm}
C {lab_pin.sym} 920 1130 0 1 {name=lMN22_s lab=xm}
C {lab_pin.sym} 920 1100 0 1 {name=lMN22_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1100 0 0 {name=MN21 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1100 0 0 {name=lMN21_g lab=RDY}
C {lab_pin.sym} 1460 1070 0 1 {name=lMN21_d lab=VIN}
C {lab_pin.sym} 1460 1130 0 1 {name=lMN21_s lab=steer}
C {lab_pin.sym} 1460 1100 0 1 {name=lMN21_b lab=VSS}
C {sg13g2_pr/rhigh.sym} 1800 1100 0 0 {name=R3 w=0.5e-6 l=1500e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=lR3_p lab=pm}
C {lab_pin.sym} 1800 1130 0 0 {name=lR3_m lab=pm_filtered}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1100 0 0 {name=MP32 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 1100 0 0 {name=lMP32_g lab=RDY}
C {lab_pin.sym} 2000 1070 0 1 {name=lMP32_s lab=pm}
C {lab_pin.sym} 2000 1130 0 1 {name=lMP32_d lab=pm_filtered}
C {lab_pin.sym} 2000 1100 0 1 {name=lMP32_b lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1100 0 0 {name=MN23 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1100 0 0 {name=lMN23_g lab=rdyb}
C {lab_pin.sym} 2180 1070 0 1 {name=lMN23_d lab=pm}
C {lab_pin.sym} 2180 1130 0 1 {name=lMN23_s lab=pm_filtered}
C {lab_pin.sym} 2180 1100 0 1 {name=lMN23_b lab=VSS}
T {output mirrors} -40 1270 0 0 0.3 0.3 {}
T {L = 4u keeps each output within 3 % from VIN 1.45 to 2.0 V} -40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1360 0 0 {name=MP16 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l153 lab=pm_filtered}
C {lab_pin.sym} 20 1330 0 1 {name=l154 lab=VIN}
C {lab_pin.sym} 20 1390 0 1 {name=l155 lab=IB_OTA}
C {lab_pin.sym} 20 1360 0 1 {name=l156 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 1360 0 0 {name=MP17 l=4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1360 0 0 {name=l157 lab=pm_filtered}
C {lab_pin.sym} 200 1330 0 1 {name=l158 lab=VIN}
C {lab_pin.sym} 200 1390 0 1 {name=l159 lab=IB_OTA}
C {lab_pin.sym} 200 1360 0 1 {name=l160 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1360 0 0 {name=MP18 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1360 0 0 {name=l161 lab=pm_filtered}
C {lab_pin.sym} 380 1330 0 1 {name=l162 lab=VIN}
C {lab_pin.sym} 380 1390 0 1 {name=l163 lab=IB_S2}
C {lab_pin.sym} 380 1360 0 1 {name=l164 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1360 0 0 {name=MP19 l=4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1360 0 0 {name=l165 lab=pm_filtered}
C {lab_pin.sym} 560 1330 0 1 {name=l166 lab=VIN}
C {lab_pin.sym} 560 1390 0 1 {name=l167 lab=IB_S2}
C {lab_pin.sym} 560 1360 0 1 {name=l168 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1360 0 0 {name=MP20 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1360 0 0 {name=l169 lab=pm_filtered}
C {lab_pin.sym} 740 1330 0 1 {name=l170 lab=VIN}
C {lab_pin.sym} 740 1390 0 1 {name=l171 lab=IB_INJ}
C {lab_pin.sym} 740 1360 0 1 {name=l172 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1360 0 0 {name=MP21 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1360 0 0 {name=l173 lab=pm_filtered}
C {lab_pin.sym} 920 1330 0 1 {name=l174 lab=VIN}
C {lab_pin.sym} 920 1390 0 1 {name=l175 lab=IB_INJ}
C {lab_pin.sym} 920 1360 0 1 {name=l176 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1360 0 0 {name=MP22 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1360 0 0 {name=lMP22_g lab=pb}
C {lab_pin.sym} 1100 1330 0 1 {name=lMP22_s lab=VIN}
C {lab_pin.sym} 1100 1390 0 1 {name=lMP22_d lab=IB_CG}
C {lab_pin.sym} 1100 1360 0 1 {name=lMP22_b lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1360 0 0 {name=MP24 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1360 0 0 {name=lMP24_g lab=pm_filtered}
C {lab_pin.sym} 1460 1330 0 1 {name=lMP24_s lab=VIN}
C {lab_pin.sym} 1460 1390 0 1 {name=lMP24_d lab=IB_BST}
C {lab_pin.sym} 1460 1360 0 1 {name=lMP24_b lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 1360 0 0 {name=MP25 l=4u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1360 0 0 {name=lMP25_g lab=pm_filtered}
C {lab_pin.sym} 1640 1330 0 1 {name=lMP25_s lab=VIN}
C {lab_pin.sym} 1640 1390 0 1 {name=lMP25_d lab=IB_BST}
C {lab_pin.sym} 1640 1360 0 1 {name=lMP25_b lab=VIN}
T {IB_CG 1 uA in both modes, so CGS keeps its headroom; IB_BST twice IB_OTA} 1080 1420 0 0 0.2 0.2 {}
