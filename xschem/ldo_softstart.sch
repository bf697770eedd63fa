v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------
* ldo_softstart.sch  series soft-start capacitor with precharge
* ---------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=TAP}
C {ipin.sym} -300 -500 0 0 {name=p4 lab=REF}
C {opin.sym} -300 -480 0 0 {name=p5 lab=FB}
C {ipin.sym} -300 -460 0 0 {name=p6 lab=RDY}
T {C_SS 2 pF, top plate on FB
The bottom-plate parasitic then sits on TAP, which is driven.} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=FB}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=TAP}
T {R_SS 1.5 MOhm, rhigh in 8 segments (tau about 3 us, settled inside 10 mV by 24 us at slow_cold)} 300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 300 -300 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l3 lab=FB}
C {lab_pin.sym} 300 -270 0 0 {name=l4 lab=bleed1}
C {sg13g2_pr/rhigh.sym} 420 -300 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=bleed1}
C {lab_pin.sym} 420 -270 0 0 {name=l6 lab=bleed2}
C {sg13g2_pr/rhigh.sym} 540 -300 0 0 {name=R3 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -330 0 1 {name=l7 lab=bleed2}
C {lab_pin.sym} 540 -270 0 0 {name=l8 lab=bleed3}
C {sg13g2_pr/rhigh.sym} 660 -300 0 0 {name=R4 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -330 0 1 {name=l9 lab=bleed3}
C {lab_pin.sym} 660 -270 0 0 {name=l10 lab=bleed4}
C {sg13g2_pr/rhigh.sym} 780 -300 0 0 {name=R5 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -330 0 1 {name=l11 lab=bleed4}
C {lab_pin.sym} 780 -270 0 0 {name=l12 lab=bleed5}
C {sg13g2_pr/rhigh.sym} 900 -300 0 0 {name=R6 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 1 {name=l13 lab=bleed5}
C {lab_pin.sym} 900 -270 0 0 {name=l14 lab=bleed6}
C {sg13g2_pr/rhigh.sym} 1020 -300 0 0 {name=R7 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -330 0 1 {name=l15 lab=bleed6}
C {lab_pin.sym} 1020 -270 0 0 {name=l16 lab=bleed7}
C {sg13g2_pr/rhigh.sym} 1140 -300 0 0 {name=R8 w=0.5e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -330 0 1 {name=l17 lab=bleed7}
C {lab_pin.sym} 1140 -270 0 0 {name=l18 lab=bleed8}
T {Precharge while RDY is low. The PMOS half passes 1.0 V at VIN 1.45 V and ss -20 C,
where the NMOS half is off. Its well sits on REF, which removes the body effect
and leaves its FB junction at zero bias, so the well leaks into REF and not into FB.} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=rdy_bar}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=FB}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l23 lab=RDY}
C {lab_pin.sym} 220 -30 0 1 {name=l24 lab=REF}
C {lab_pin.sym} 220 30 0 1 {name=l25 lab=FB}
C {lab_pin.sym} 220 0 0 1 {name=l26 lab=REF}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=rdy_bar}
C {lab_pin.sym} 420 -30 0 1 {name=l28 lab=TAP}
C {lab_pin.sym} 420 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l30 lab=VSS}
T {R_SS is opened during precharge. Its 0.5 uA would otherwise drop
about 5 mV in the 10 kOhm REF source and more in the switches,
and FB would start that far from REF. The switch is placed at the TAP
end, so the charge on the rhigh parasitics lands on the driven TAP node
at release. The PMOS well sits on the R_SS side, which stays reverse
biased while TAP is held at VSS.} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l31 lab=RDY}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=bleed8}
C {lab_pin.sym} 20 390 0 1 {name=l33 lab=TAP}
C {lab_pin.sym} 20 360 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 360 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l35 lab=rdy_bar}
C {lab_pin.sym} 220 330 0 1 {name=l36 lab=bleed8}
C {lab_pin.sym} 220 390 0 1 {name=l37 lab=TAP}
C {lab_pin.sym} 220 360 0 1 {name=l38 lab=bleed8}
T {RDY complement, from VIN} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l39 lab=RDY}
C {lab_pin.sym} 720 -30 0 1 {name=l40 lab=VIN}
C {lab_pin.sym} 720 30 0 1 {name=l41 lab=rdy_bar}
C {lab_pin.sym} 720 0 0 1 {name=l42 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l43 lab=RDY}
C {lab_pin.sym} 720 70 0 1 {name=l44 lab=rdy_bar}
C {lab_pin.sym} 720 130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l46 lab=VSS}
