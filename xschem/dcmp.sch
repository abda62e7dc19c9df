v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcmp: delay comparator} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=A}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=B}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=PRE}
C {opin.sym} -400 -510 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
T {input inverter: both sides switch on every conversion} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MJA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=AB}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
T {input inverter} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l8 lab=BB}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=B}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VDD}
T {input inverter} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MJB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=BB}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=B}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
T {input inverter} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPY1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l16 lab=hx}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 1700 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VDD}
T {NOR X: Y on top keeps hx charged} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l20 lab=X}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=AB}
C {lab_pin.sym} 2120 -30 0 1 {name=l22 lab=hx}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VDD}
T {NOR X} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=AB}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
T {NOR X} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MNY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=X}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 440 290 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VSS}
T {NOR X} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l32 lab=hy}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=X}
C {lab_pin.sym} 860 230 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VDD}
T {NOR Y} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l36 lab=Y}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=BB}
C {lab_pin.sym} 1280 230 0 1 {name=l38 lab=hy}
C {lab_pin.sym} 1280 260 0 1 {name=l39 lab=VDD}
T {NOR Y} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l40 lab=Y}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=BB}
C {lab_pin.sym} 1700 290 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l43 lab=VSS}
T {NOR Y} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l44 lab=Y}
C {lab_pin.sym} 2080 260 0 0 {name=l45 lab=X}
C {lab_pin.sym} 2120 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l47 lab=VSS}
T {NOR Y} 2140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MCX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=X}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=PRE}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=VSS}
T {PRE clears the latch} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MCY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l52 lab=Y}
C {lab_pin.sym} 400 520 0 0 {name=l53 lab=PRE}
C {lab_pin.sym} 440 550 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l55 lab=VSS}
T {PRE clears the latch} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MQP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l56 lab=Q}
C {lab_pin.sym} 820 520 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 860 490 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 860 520 0 1 {name=l59 lab=VDD}
T {output: Q high when A won} 880 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l60 lab=Q}
C {lab_pin.sym} 1240 520 0 0 {name=l61 lab=Y}
C {lab_pin.sym} 1280 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=l63 lab=VSS}
T {output} 1300 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l64 lab=QB}
C {lab_pin.sym} 1660 520 0 0 {name=l65 lab=X}
C {lab_pin.sym} 1700 490 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1700 520 0 1 {name=l67 lab=VDD}
T {dummy output on X: equal latch loads, no offset toward A} 1720 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l68 lab=QB}
C {lab_pin.sym} 2080 520 0 0 {name=l69 lab=X}
C {lab_pin.sym} 2120 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l71 lab=VSS}
T {dummy output} 2140 565 0 0 0.2 0.2 {}
