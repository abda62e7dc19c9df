v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2d: voltage-to-delay converter} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=VOP}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=VON}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=IBT}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=LAUNCH}
C {opin.sym} -400 -480 0 0 {name=p4 lab=UP}
C {opin.sym} -400 -450 0 0 {name=p5 lab=DN}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=IBT}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IBT}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {W/L 4/1: tail reference diode, 20 uA} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=S1}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=IBT}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
T {W/L 2/1: half tail, 10 uA} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MT2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=S2}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=IBT}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
T {W/L 2/1: half tail, 10 uA} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=PU}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=VOP}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=S1}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
T {W/L 8/1: low Vgs at 0.6 V, sigma(Vt) about 1.2 mV} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=PD}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=VON}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=S2}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VSS}
T {W/L 8/1: matched to M1} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R1 w=0.5e-6 l=270e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l20 lab=S1}
C {lab_pin.sym} 2100 30 0 0 {name=l21 lab=S2}
T {about 140 kohm: current swing about +-10 % at +-150 mV} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=PU}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=PU}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l25 lab=VDD}
T {W/L 2/0.5: UP load diode; short L settles in 1 ns} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l26 lab=PD}
C {lab_pin.sym} 400 260 0 0 {name=l27 lab=PD}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l29 lab=VDD}
T {W/L 2/0.5: DN load diode} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MMU l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l30 lab=NU}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=PU}
C {lab_pin.sym} 860 230 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l33 lab=VDD}
T {W/L 2/0.5: copy for the UP N-blocks} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MMD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l34 lab=ND}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 1280 230 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=l37 lab=VDD}
T {W/L 2/0.5: copy for the DN N-blocks} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNU l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l38 lab=NU}
C {lab_pin.sym} 1660 260 0 0 {name=l39 lab=NU}
C {lab_pin.sym} 1700 290 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l41 lab=VSS}
T {W/L 1/0.5: UP N-block bias diode} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l42 lab=ND}
C {lab_pin.sym} 2080 260 0 0 {name=l43 lab=ND}
C {lab_pin.sym} 2120 290 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l45 lab=VSS}
T {W/L 1/0.5: DN N-block bias diode} 2140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MUP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l46 lab=u1}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=LAUNCH}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=VDD}
T {N-block pull-up, resets fast} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MUN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l50 lab=u1}
C {lab_pin.sym} 400 520 0 0 {name=l51 lab=LAUNCH}
C {lab_pin.sym} 440 550 0 1 {name=l52 lab=ux1}
C {lab_pin.sym} 440 520 0 1 {name=l53 lab=VSS}
T {N-block switch} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MUS1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l54 lab=ux1}
C {lab_pin.sym} 820 520 0 0 {name=l55 lab=NU}
C {lab_pin.sym} 860 550 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l57 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 880 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MUS2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l58 lab=uy2}
C {lab_pin.sym} 1240 520 0 0 {name=l59 lab=PU}
C {lab_pin.sym} 1280 490 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=l61 lab=VDD}
T {W/L 3/0.5: starves the rise, about 13 uA} 1300 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MUP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l62 lab=u2}
C {lab_pin.sym} 1660 520 0 0 {name=l63 lab=u1}
C {lab_pin.sym} 1700 490 0 1 {name=l64 lab=uy2}
C {lab_pin.sym} 1700 520 0 1 {name=l65 lab=VDD}
T {P-block switch} 1720 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MUN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l66 lab=u2}
C {lab_pin.sym} 2080 520 0 0 {name=l67 lab=u1}
C {lab_pin.sym} 2120 550 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l69 lab=VSS}
T {P-block pull-down, resets fast} 2140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MUP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l70 lab=u3}
C {lab_pin.sym} -20 780 0 0 {name=l71 lab=u2}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l73 lab=VDD}
T {N-block pull-up, resets fast} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MUN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l74 lab=u3}
C {lab_pin.sym} 400 780 0 0 {name=l75 lab=u2}
C {lab_pin.sym} 440 810 0 1 {name=l76 lab=ux3}
C {lab_pin.sym} 440 780 0 1 {name=l77 lab=VSS}
T {N-block switch} 460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MUS3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l78 lab=ux3}
C {lab_pin.sym} 820 780 0 0 {name=l79 lab=NU}
C {lab_pin.sym} 860 810 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l81 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 880 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MUS4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l82 lab=uy4}
C {lab_pin.sym} 1240 780 0 0 {name=l83 lab=PU}
C {lab_pin.sym} 1280 750 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1280 780 0 1 {name=l85 lab=VDD}
T {W/L 3/0.5: starves the rise, about 13 uA} 1300 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MUP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l86 lab=u4}
C {lab_pin.sym} 1660 780 0 0 {name=l87 lab=u3}
C {lab_pin.sym} 1700 750 0 1 {name=l88 lab=uy4}
C {lab_pin.sym} 1700 780 0 1 {name=l89 lab=VDD}
T {P-block switch} 1720 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MUN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l90 lab=u4}
C {lab_pin.sym} 2080 780 0 0 {name=l91 lab=u3}
C {lab_pin.sym} 2120 810 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l93 lab=VSS}
T {P-block pull-down, resets fast} 2140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MUP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l94 lab=u5}
C {lab_pin.sym} -20 1040 0 0 {name=l95 lab=u4}
C {lab_pin.sym} 20 1010 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l97 lab=VDD}
T {N-block pull-up, resets fast} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MUN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l98 lab=u5}
C {lab_pin.sym} 400 1040 0 0 {name=l99 lab=u4}
C {lab_pin.sym} 440 1070 0 1 {name=l100 lab=ux5}
C {lab_pin.sym} 440 1040 0 1 {name=l101 lab=VSS}
T {N-block switch} 460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MUS5 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l102 lab=ux5}
C {lab_pin.sym} 820 1040 0 0 {name=l103 lab=NU}
C {lab_pin.sym} 860 1070 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l105 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 880 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MUS6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l106 lab=uy6}
C {lab_pin.sym} 1240 1040 0 0 {name=l107 lab=PU}
C {lab_pin.sym} 1280 1010 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1280 1040 0 1 {name=l109 lab=VDD}
T {W/L 3/0.5: starves the rise, about 13 uA} 1300 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=MUP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l110 lab=u6}
C {lab_pin.sym} 1660 1040 0 0 {name=l111 lab=u5}
C {lab_pin.sym} 1700 1010 0 1 {name=l112 lab=uy6}
C {lab_pin.sym} 1700 1040 0 1 {name=l113 lab=VDD}
T {P-block switch} 1720 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MUN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l114 lab=u6}
C {lab_pin.sym} 2080 1040 0 0 {name=l115 lab=u5}
C {lab_pin.sym} 2120 1070 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2120 1040 0 1 {name=l117 lab=VSS}
T {P-block pull-down, resets fast} 2140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MUP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l118 lab=u7}
C {lab_pin.sym} -20 1300 0 0 {name=l119 lab=u6}
C {lab_pin.sym} 20 1270 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l121 lab=VDD}
T {N-block pull-up, resets fast} 40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MUN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l122 lab=u7}
C {lab_pin.sym} 400 1300 0 0 {name=l123 lab=u6}
C {lab_pin.sym} 440 1330 0 1 {name=l124 lab=ux7}
C {lab_pin.sym} 440 1300 0 1 {name=l125 lab=VSS}
T {N-block switch} 460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MUS7 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l126 lab=ux7}
C {lab_pin.sym} 820 1300 0 0 {name=l127 lab=NU}
C {lab_pin.sym} 860 1330 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=l129 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 880 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MUOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l130 lab=UP}
C {lab_pin.sym} 1240 1300 0 0 {name=l131 lab=u7}
C {lab_pin.sym} 1280 1270 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1280 1300 0 1 {name=l133 lab=VDD}
T {output inverter: sharp edge into the vernier} 1300 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MUON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l134 lab=UP}
C {lab_pin.sym} 1660 1300 0 0 {name=l135 lab=u7}
C {lab_pin.sym} 1700 1330 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1700 1300 0 1 {name=l137 lab=VSS}
T {output inverter} 1720 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l138 lab=d1}
C {lab_pin.sym} 2080 1300 0 0 {name=l139 lab=LAUNCH}
C {lab_pin.sym} 2120 1270 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 2120 1300 0 1 {name=l141 lab=VDD}
T {N-block pull-up, resets fast} 2140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l142 lab=d1}
C {lab_pin.sym} -20 1560 0 0 {name=l143 lab=LAUNCH}
C {lab_pin.sym} 20 1590 0 1 {name=l144 lab=dx1}
C {lab_pin.sym} 20 1560 0 1 {name=l145 lab=VSS}
T {N-block switch} 40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=MDS1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l146 lab=dx1}
C {lab_pin.sym} 400 1560 0 0 {name=l147 lab=ND}
C {lab_pin.sym} 440 1590 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=l149 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 460 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=MDS2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l150 lab=dy2}
C {lab_pin.sym} 820 1560 0 0 {name=l151 lab=PD}
C {lab_pin.sym} 860 1530 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 860 1560 0 1 {name=l153 lab=VDD}
T {W/L 3/0.5: starves the rise, about 13 uA} 880 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=MDP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l154 lab=d2}
C {lab_pin.sym} 1240 1560 0 0 {name=l155 lab=d1}
C {lab_pin.sym} 1280 1530 0 1 {name=l156 lab=dy2}
C {lab_pin.sym} 1280 1560 0 1 {name=l157 lab=VDD}
T {P-block switch} 1300 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1560 0 0 {name=MDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l158 lab=d2}
C {lab_pin.sym} 1660 1560 0 0 {name=l159 lab=d1}
C {lab_pin.sym} 1700 1590 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 1700 1560 0 1 {name=l161 lab=VSS}
T {P-block pull-down, resets fast} 1720 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MDP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 1 {name=l162 lab=d3}
C {lab_pin.sym} 2080 1560 0 0 {name=l163 lab=d2}
C {lab_pin.sym} 2120 1530 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 2120 1560 0 1 {name=l165 lab=VDD}
T {N-block pull-up, resets fast} 2140 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MDN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l166 lab=d3}
C {lab_pin.sym} -20 1820 0 0 {name=l167 lab=d2}
C {lab_pin.sym} 20 1850 0 1 {name=l168 lab=dx3}
C {lab_pin.sym} 20 1820 0 1 {name=l169 lab=VSS}
T {N-block switch} 40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MDS3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l170 lab=dx3}
C {lab_pin.sym} 400 1820 0 0 {name=l171 lab=ND}
C {lab_pin.sym} 440 1850 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 440 1820 0 1 {name=l173 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 460 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MDS4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=l174 lab=dy4}
C {lab_pin.sym} 820 1820 0 0 {name=l175 lab=PD}
C {lab_pin.sym} 860 1790 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 860 1820 0 1 {name=l177 lab=VDD}
T {W/L 3/0.5: starves the rise, about 13 uA} 880 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1820 0 0 {name=MDP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1850 0 1 {name=l178 lab=d4}
C {lab_pin.sym} 1240 1820 0 0 {name=l179 lab=d3}
C {lab_pin.sym} 1280 1790 0 1 {name=l180 lab=dy4}
C {lab_pin.sym} 1280 1820 0 1 {name=l181 lab=VDD}
T {P-block switch} 1300 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=MDN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l182 lab=d4}
C {lab_pin.sym} 1660 1820 0 0 {name=l183 lab=d3}
C {lab_pin.sym} 1700 1850 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1700 1820 0 1 {name=l185 lab=VSS}
T {P-block pull-down, resets fast} 1720 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=MDP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1850 0 1 {name=l186 lab=d5}
C {lab_pin.sym} 2080 1820 0 0 {name=l187 lab=d4}
C {lab_pin.sym} 2120 1790 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 2120 1820 0 1 {name=l189 lab=VDD}
T {N-block pull-up, resets fast} 2140 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MDN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l190 lab=d5}
C {lab_pin.sym} -20 2080 0 0 {name=l191 lab=d4}
C {lab_pin.sym} 20 2110 0 1 {name=l192 lab=dx5}
C {lab_pin.sym} 20 2080 0 1 {name=l193 lab=VSS}
T {N-block switch} 40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=MDS5 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l194 lab=dx5}
C {lab_pin.sym} 400 2080 0 0 {name=l195 lab=ND}
C {lab_pin.sym} 440 2110 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 440 2080 0 1 {name=l197 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 460 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=MDS6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2110 0 1 {name=l198 lab=dy6}
C {lab_pin.sym} 820 2080 0 0 {name=l199 lab=PD}
C {lab_pin.sym} 860 2050 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 860 2080 0 1 {name=l201 lab=VDD}
T {W/L 3/0.5: starves the rise, about 13 uA} 880 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2080 0 0 {name=MDP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=l202 lab=d6}
C {lab_pin.sym} 1240 2080 0 0 {name=l203 lab=d5}
C {lab_pin.sym} 1280 2050 0 1 {name=l204 lab=dy6}
C {lab_pin.sym} 1280 2080 0 1 {name=l205 lab=VDD}
T {P-block switch} 1300 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=MDN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l206 lab=d6}
C {lab_pin.sym} 1660 2080 0 0 {name=l207 lab=d5}
C {lab_pin.sym} 1700 2110 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1700 2080 0 1 {name=l209 lab=VSS}
T {P-block pull-down, resets fast} 1720 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2080 0 0 {name=MDP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 1 {name=l210 lab=d7}
C {lab_pin.sym} 2080 2080 0 0 {name=l211 lab=d6}
C {lab_pin.sym} 2120 2050 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 2120 2080 0 1 {name=l213 lab=VDD}
T {N-block pull-up, resets fast} 2140 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MDN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l214 lab=d7}
C {lab_pin.sym} -20 2340 0 0 {name=l215 lab=d6}
C {lab_pin.sym} 20 2370 0 1 {name=l216 lab=dx7}
C {lab_pin.sym} 20 2340 0 1 {name=l217 lab=VSS}
T {N-block switch} 40 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2340 0 0 {name=MDS7 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l218 lab=dx7}
C {lab_pin.sym} 400 2340 0 0 {name=l219 lab=ND}
C {lab_pin.sym} 440 2370 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 440 2340 0 1 {name=l221 lab=VSS}
T {W/L 1.5/0.5: starves the fall, about 13 uA} 460 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2340 0 0 {name=MDOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l222 lab=DN}
C {lab_pin.sym} 820 2340 0 0 {name=l223 lab=d7}
C {lab_pin.sym} 860 2310 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 860 2340 0 1 {name=l225 lab=VDD}
T {output inverter: sharp edge into the vernier} 880 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2340 0 0 {name=MDON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l226 lab=DN}
C {lab_pin.sym} 1240 2340 0 0 {name=l227 lab=d7}
C {lab_pin.sym} 1280 2370 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1280 2340 0 1 {name=l229 lab=VSS}
T {output inverter} 1300 2385 0 0 0.2 0.2 {}
