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
C {ipin.sym} -400 -480 0 0 {name=p4 lab=PRE}
C {opin.sym} -400 -450 0 0 {name=p5 lab=UP}
C {opin.sym} -400 -420 0 0 {name=p6 lab=DN}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF1 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=IBT}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VOP}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=DM}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {W/L 12/1: half a pair device, holds the diode's drain at the sources' level} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MF2 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=IBT}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=VON}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=DM}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
T {W/L 12/1: the other half} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MD l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=DM}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=IBT}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
T {W/L 6/2: tail reference at the tails' VDS} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MT1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=SP}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=IBT}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
T {W/L 6/2: tail, 10 uA, VDsat 0.13 V at ss_cold} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MT2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=SN}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=IBT}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VSS}
T {W/L 6/2: tail, 10 uA, VDsat 0.13 V at ss_cold} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M1 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=LP}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=VOP}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=SP}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
T {W/L 24/1: wide, tails 50 mV clear of triode at ss_cold} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M2 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=LN}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=VON}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=SN}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
T {W/L 24/1: matched to the other side} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=SP}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=SN}
T {about 80 kohm: current swing about +-16 % at +-150 mV} 440 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MLP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l30 lab=LP}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=LP}
C {lab_pin.sym} 860 230 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l33 lab=VDD}
T {W/L 2/0.5: side current diode} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MCP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l34 lab=NU}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=LP}
C {lab_pin.sym} 1280 230 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=l37 lab=VDD}
T {W/L 2/0.5: copy of the side current} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MBP l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l38 lab=NU}
C {lab_pin.sym} 1660 260 0 0 {name=l39 lab=NU}
C {lab_pin.sym} 1700 290 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l41 lab=VSS}
T {W/L 0.4/0.5: starve bias diode, the cell's starve at 2.5 x} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MLN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l46 lab=LN}
C {lab_pin.sym} 400 520 0 0 {name=l47 lab=LN}
C {lab_pin.sym} 440 490 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 440 520 0 1 {name=l49 lab=VDD}
T {W/L 2/0.5: side current diode} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MCN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l50 lab=ND}
C {lab_pin.sym} 820 520 0 0 {name=l51 lab=LN}
C {lab_pin.sym} 860 490 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 860 520 0 1 {name=l53 lab=VDD}
T {W/L 2/0.5: copy of the side current} 880 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MBN l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l54 lab=ND}
C {lab_pin.sym} 1240 520 0 0 {name=l55 lab=ND}
C {lab_pin.sym} 1280 550 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=l57 lab=VSS}
T {W/L 0.4/0.5: starve bias diode, the cell's starve at 2.5 x} 1300 565 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 0 780 0 0 {name=XL0}
C {lab_pin.sym} -60 700 0 0 {name=l62 lab=LAUNCH}
C {lab_pin.sym} -60 720 0 0 {name=l63 lab=LAUNCH}
C {lab_pin.sym} -60 740 0 0 {name=l64 lab=d1}
C {lab_pin.sym} -60 760 0 0 {name=l65 lab=u1}
C {lab_pin.sym} -60 780 0 0 {name=l66 lab=PRE}
C {lab_pin.sym} -60 800 0 0 {name=l67 lab=ND}
C {lab_pin.sym} -60 820 0 0 {name=l68 lab=NU}
C {lab_pin.sym} -60 840 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -60 860 0 0 {name=l70 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 0 920 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 420 780 0 0 {name=XC0}
C {lab_pin.sym} 360 700 0 0 {name=l71 lab=u1}
C {lab_pin.sym} 360 720 0 0 {name=l72 lab=d1}
C {lab_pin.sym} 360 740 0 0 {name=l73 lab=PRE}
C {lab_pin.sym} 360 760 0 0 {name=l74 lab=q0}
C {lab_pin.sym} 360 780 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 360 800 0 0 {name=l76 lab=VSS}
T {the vernier's comparator as its load} 420 920 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 1680 780 0 0 {name=XL1}
C {lab_pin.sym} 1620 700 0 0 {name=l81 lab=d1}
C {lab_pin.sym} 1620 720 0 0 {name=l82 lab=u1}
C {lab_pin.sym} 1620 740 0 0 {name=l83 lab=d2}
C {lab_pin.sym} 1620 760 0 0 {name=l84 lab=u2}
C {lab_pin.sym} 1620 780 0 0 {name=l85 lab=PRE}
C {lab_pin.sym} 1620 800 0 0 {name=l86 lab=ND}
C {lab_pin.sym} 1620 820 0 0 {name=l87 lab=NU}
C {lab_pin.sym} 1620 840 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1620 860 0 0 {name=l89 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 1680 920 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 2100 780 0 0 {name=XC1}
C {lab_pin.sym} 2040 700 0 0 {name=l90 lab=u2}
C {lab_pin.sym} 2040 720 0 0 {name=l91 lab=d2}
C {lab_pin.sym} 2040 740 0 0 {name=l92 lab=PRE}
C {lab_pin.sym} 2040 760 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 2040 780 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 2040 800 0 0 {name=l95 lab=VSS}
T {the vernier's comparator as its load} 2100 920 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 840 1040 0 0 {name=XL2}
C {lab_pin.sym} 780 960 0 0 {name=l100 lab=d2}
C {lab_pin.sym} 780 980 0 0 {name=l101 lab=u2}
C {lab_pin.sym} 780 1000 0 0 {name=l102 lab=d3}
C {lab_pin.sym} 780 1020 0 0 {name=l103 lab=u3}
C {lab_pin.sym} 780 1040 0 0 {name=l104 lab=PRE}
C {lab_pin.sym} 780 1060 0 0 {name=l105 lab=ND}
C {lab_pin.sym} 780 1080 0 0 {name=l106 lab=NU}
C {lab_pin.sym} 780 1100 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 780 1120 0 0 {name=l108 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 840 1180 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 1260 1040 0 0 {name=XC2}
C {lab_pin.sym} 1200 960 0 0 {name=l109 lab=u3}
C {lab_pin.sym} 1200 980 0 0 {name=l110 lab=d3}
C {lab_pin.sym} 1200 1000 0 0 {name=l111 lab=PRE}
C {lab_pin.sym} 1200 1020 0 0 {name=l112 lab=q2}
C {lab_pin.sym} 1200 1040 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1200 1060 0 0 {name=l114 lab=VSS}
T {the vernier's comparator as its load} 1260 1180 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 0 1300 0 0 {name=XL3}
C {lab_pin.sym} -60 1220 0 0 {name=l119 lab=d3}
C {lab_pin.sym} -60 1240 0 0 {name=l120 lab=u3}
C {lab_pin.sym} -60 1260 0 0 {name=l121 lab=d4}
C {lab_pin.sym} -60 1280 0 0 {name=l122 lab=u4}
C {lab_pin.sym} -60 1300 0 0 {name=l123 lab=PRE}
C {lab_pin.sym} -60 1320 0 0 {name=l124 lab=ND}
C {lab_pin.sym} -60 1340 0 0 {name=l125 lab=NU}
C {lab_pin.sym} -60 1360 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} -60 1380 0 0 {name=l127 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 0 1440 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 420 1300 0 0 {name=XC3}
C {lab_pin.sym} 360 1220 0 0 {name=l128 lab=u4}
C {lab_pin.sym} 360 1240 0 0 {name=l129 lab=d4}
C {lab_pin.sym} 360 1260 0 0 {name=l130 lab=PRE}
C {lab_pin.sym} 360 1280 0 0 {name=l131 lab=q3}
C {lab_pin.sym} 360 1300 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 360 1320 0 0 {name=l133 lab=VSS}
T {the vernier's comparator as its load} 420 1440 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 1680 1300 0 0 {name=XL4}
C {lab_pin.sym} 1620 1220 0 0 {name=l138 lab=d4}
C {lab_pin.sym} 1620 1240 0 0 {name=l139 lab=u4}
C {lab_pin.sym} 1620 1260 0 0 {name=l140 lab=d5}
C {lab_pin.sym} 1620 1280 0 0 {name=l141 lab=u5}
C {lab_pin.sym} 1620 1300 0 0 {name=l142 lab=PRE}
C {lab_pin.sym} 1620 1320 0 0 {name=l143 lab=ND}
C {lab_pin.sym} 1620 1340 0 0 {name=l144 lab=NU}
C {lab_pin.sym} 1620 1360 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1620 1380 0 0 {name=l146 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 1680 1440 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 2100 1300 0 0 {name=XC4}
C {lab_pin.sym} 2040 1220 0 0 {name=l147 lab=u5}
C {lab_pin.sym} 2040 1240 0 0 {name=l148 lab=d5}
C {lab_pin.sym} 2040 1260 0 0 {name=l149 lab=PRE}
C {lab_pin.sym} 2040 1280 0 0 {name=l150 lab=q4}
C {lab_pin.sym} 2040 1300 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2040 1320 0 0 {name=l152 lab=VSS}
T {the vernier's comparator as its load} 2100 1440 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 840 1560 0 0 {name=XL5}
C {lab_pin.sym} 780 1480 0 0 {name=l157 lab=d5}
C {lab_pin.sym} 780 1500 0 0 {name=l158 lab=u5}
C {lab_pin.sym} 780 1520 0 0 {name=l159 lab=d6}
C {lab_pin.sym} 780 1540 0 0 {name=l160 lab=u6}
C {lab_pin.sym} 780 1560 0 0 {name=l161 lab=PRE}
C {lab_pin.sym} 780 1580 0 0 {name=l162 lab=ND}
C {lab_pin.sym} 780 1600 0 0 {name=l163 lab=NU}
C {lab_pin.sym} 780 1620 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 780 1640 0 0 {name=l165 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 840 1700 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 1260 1560 0 0 {name=XC5}
C {lab_pin.sym} 1200 1480 0 0 {name=l166 lab=u6}
C {lab_pin.sym} 1200 1500 0 0 {name=l167 lab=d6}
C {lab_pin.sym} 1200 1520 0 0 {name=l168 lab=PRE}
C {lab_pin.sym} 1200 1540 0 0 {name=l169 lab=q5}
C {lab_pin.sym} 1200 1560 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 1200 1580 0 0 {name=l171 lab=VSS}
T {the vernier's comparator as its load} 1260 1700 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 0 1820 0 0 {name=XL6}
C {lab_pin.sym} -60 1740 0 0 {name=l176 lab=d6}
C {lab_pin.sym} -60 1760 0 0 {name=l177 lab=u6}
C {lab_pin.sym} -60 1780 0 0 {name=l178 lab=d7}
C {lab_pin.sym} -60 1800 0 0 {name=l179 lab=u7}
C {lab_pin.sym} -60 1820 0 0 {name=l180 lab=PRE}
C {lab_pin.sym} -60 1840 0 0 {name=l181 lab=ND}
C {lab_pin.sym} -60 1860 0 0 {name=l182 lab=NU}
C {lab_pin.sym} -60 1880 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} -60 1900 0 0 {name=l184 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 0 1960 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 420 1820 0 0 {name=XC6}
C {lab_pin.sym} 360 1740 0 0 {name=l185 lab=u7}
C {lab_pin.sym} 360 1760 0 0 {name=l186 lab=d7}
C {lab_pin.sym} 360 1780 0 0 {name=l187 lab=PRE}
C {lab_pin.sym} 360 1800 0 0 {name=l188 lab=q6}
C {lab_pin.sym} 360 1820 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 360 1840 0 0 {name=l190 lab=VSS}
T {the vernier's comparator as its load} 420 1960 0 0 0.2 0.2 {}
C {xschem/vdl_cell.sym} 1680 1820 0 0 {name=XL7}
C {lab_pin.sym} 1620 1740 0 0 {name=l195 lab=d7}
C {lab_pin.sym} 1620 1760 0 0 {name=l196 lab=u7}
C {lab_pin.sym} 1620 1780 0 0 {name=l197 lab=DN}
C {lab_pin.sym} 1620 1800 0 0 {name=l198 lab=UP}
C {lab_pin.sym} 1620 1820 0 0 {name=l199 lab=PRE}
C {lab_pin.sym} 1620 1840 0 0 {name=l200 lab=ND}
C {lab_pin.sym} 1620 1860 0 0 {name=l201 lab=NU}
C {lab_pin.sym} 1620 1880 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1620 1900 0 0 {name=l203 lab=VSS}
T {line stage: A slow (DN) and B fast (UP) for VOP above VON} 1680 1960 0 0 0.2 0.2 {}
C {xschem/dcmp.sym} 2100 1820 0 0 {name=XC7}
C {lab_pin.sym} 2040 1740 0 0 {name=l204 lab=UP}
C {lab_pin.sym} 2040 1760 0 0 {name=l205 lab=DN}
C {lab_pin.sym} 2040 1780 0 0 {name=l206 lab=PRE}
C {lab_pin.sym} 2040 1800 0 0 {name=l207 lab=q7}
C {lab_pin.sym} 2040 1820 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 2040 1840 0 0 {name=l209 lab=VSS}
T {the vernier's comparator as its load} 2100 1960 0 0 0.2 0.2 {}
