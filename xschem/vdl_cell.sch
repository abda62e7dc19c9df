v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdl_cell: one vernier stage, two equal paths} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=AI}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=BI}
C {opin.sym} -400 -540 0 0 {name=p2 lab=AO}
C {opin.sym} -400 -510 0 0 {name=p3 lab=BO}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=PRE}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=VBNA}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=VBNB}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=ax}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=AI}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
T {W/L 0.22/0.13: precharge, narrow so it hardly fights the starved fall} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=ax}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=AI}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=an}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
T {switch; narrow to keep the shared node small} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MSA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=an}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=VBNA}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
T {W/L 1/0.5: starve, 2.5 x the bias diode} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=AO}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=ax}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VDD}
T {output inverter: sharp edge into the next switch} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=AO}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=ax}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VSS}
T {output inverter} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=AO}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=PRE}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
T {PRE clears the output, every stage at once} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MPB1 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l26 lab=bx}
C {lab_pin.sym} 400 260 0 0 {name=l27 lab=BI}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l29 lab=VDD}
T {W/L 0.22/0.13: precharge, narrow so it hardly fights the starved fall} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l30 lab=bx}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=BI}
C {lab_pin.sym} 860 290 0 1 {name=l32 lab=bn}
C {lab_pin.sym} 860 260 0 1 {name=l33 lab=VSS}
T {switch; narrow to keep the shared node small} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MSB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l34 lab=bn}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=VBNB}
C {lab_pin.sym} 1280 290 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l37 lab=VSS}
T {W/L 1/0.5: starve, 2.5 x the bias diode} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l38 lab=BO}
C {lab_pin.sym} 1660 260 0 0 {name=l39 lab=bx}
C {lab_pin.sym} 1700 230 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1700 260 0 1 {name=l41 lab=VDD}
T {output inverter: sharp edge into the next switch} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l42 lab=BO}
C {lab_pin.sym} 2080 260 0 0 {name=l43 lab=bx}
C {lab_pin.sym} 2120 290 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l45 lab=VSS}
T {output inverter} 2140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=BO}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=PRE}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=VSS}
T {PRE clears the output, every stage at once} 40 565 0 0 0.2 0.2 {}
