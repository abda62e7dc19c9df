v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdl_bias: vernier replica pair and lead starve currents} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=VBP}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=T7}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=T8}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=T9}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=T10}
C {opin.sym} -400 -450 0 0 {name=p5 lab=VBNS}
C {opin.sym} -400 -420 0 0 {name=p6 lab=VBNF}
C {opin.sym} -400 -390 0 0 {name=p7 lab=VBNL}
C {opin.sym} -400 -360 0 0 {name=p8 lab=VBNH}
C {iopin.sym} -400 -330 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RFT8 w=0.5e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l4 lab=T8}
C {lab_pin.sym} 840 30 0 0 {name=l5 lab=FT8}
T {about 100 kohm: tap filter} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CFT8 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l6 lab=FT8}
C {lab_pin.sym} 1260 30 0 0 {name=l7 lab=VSS}
T {about 0.5 pF: 50 ns, far above the 16 ns of tap kicks} 1280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RFT9 w=0.5e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l8 lab=T9}
C {lab_pin.sym} 1680 30 0 0 {name=l9 lab=FT9}
T {about 100 kohm: tap filter} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CFT9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l10 lab=FT9}
C {lab_pin.sym} 2100 30 0 0 {name=l11 lab=VSS}
T {about 0.5 pF: 50 ns, far above the 16 ns of tap kicks} 2120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MUV l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l16 lab=GV}
C {lab_pin.sym} 820 260 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 860 230 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l19 lab=VDD}
T {W/L 4/1: one unit, 10 uA into the vernier replica} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MFV1 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l24 lab=GV}
C {lab_pin.sym} 1660 260 0 0 {name=l25 lab=FT9}
C {lab_pin.sym} 1700 290 0 1 {name=l26 lab=DMV}
C {lab_pin.sym} 1700 260 0 1 {name=l27 lab=VSS}
T {W/L 12/1: half a pair device, holds the diode's drain at the sources' level} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MFV2 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l28 lab=GV}
C {lab_pin.sym} 2080 260 0 0 {name=l29 lab=FT8}
C {lab_pin.sym} 2120 290 0 1 {name=l30 lab=DMV}
C {lab_pin.sym} 2120 260 0 1 {name=l31 lab=VSS}
T {W/L 12/1: the other half} 2140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MDV l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l32 lab=DMV}
C {lab_pin.sym} -20 520 0 0 {name=l33 lab=GV}
C {lab_pin.sym} 20 550 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l35 lab=VSS}
T {W/L 6/2: tail reference at the tails' VDS} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MTV1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l36 lab=SVP}
C {lab_pin.sym} 400 520 0 0 {name=l37 lab=GV}
C {lab_pin.sym} 440 550 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l39 lab=VSS}
T {W/L 6/2: tail, 10 uA} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MTV2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l40 lab=SVN}
C {lab_pin.sym} 820 520 0 0 {name=l41 lab=GV}
C {lab_pin.sym} 860 550 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l43 lab=VSS}
T {W/L 6/2: tail, 10 uA} 880 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MV1 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l44 lab=LVP}
C {lab_pin.sym} 1240 520 0 0 {name=l45 lab=FT9}
C {lab_pin.sym} 1280 550 0 1 {name=l46 lab=SVP}
C {lab_pin.sym} 1280 520 0 1 {name=l47 lab=VSS}
T {W/L 24/1: sized as the V2D pair} 1300 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MV2 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l48 lab=LVN}
C {lab_pin.sym} 1660 520 0 0 {name=l49 lab=FT8}
C {lab_pin.sym} 1700 550 0 1 {name=l50 lab=SVN}
C {lab_pin.sym} 1700 520 0 1 {name=l51 lab=VSS}
T {W/L 24/1: matched to the other side} 1720 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=RV w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l52 lab=SVP}
C {lab_pin.sym} 2100 550 0 0 {name=l53 lab=SVN}
T {about 80 kohm: the same as the V2D pair} 2120 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MLVP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l54 lab=LVP}
C {lab_pin.sym} -20 780 0 0 {name=l55 lab=LVP}
C {lab_pin.sym} 20 750 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l57 lab=VDD}
T {W/L 2/0.5: side current diode} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MCVP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l58 lab=VBNF}
C {lab_pin.sym} 400 780 0 0 {name=l59 lab=LVP}
C {lab_pin.sym} 440 750 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 440 780 0 1 {name=l61 lab=VDD}
T {W/L 2/0.5: copy of the side current} 460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MBVP l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l62 lab=VBNF}
C {lab_pin.sym} 820 780 0 0 {name=l63 lab=VBNF}
C {lab_pin.sym} 860 810 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l65 lab=VSS}
T {W/L 0.4/0.5: starve bias diode, the cell's starve at 2.5 x} 880 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 780 0 0 {name=CWLVP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l66 lab=LVP}
C {lab_pin.sym} 1260 810 0 0 {name=l67 lab=VSS}
T {wire estimate} 1280 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 780 0 0 {name=CWBVP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 750 0 0 {name=l68 lab=VBNF}
C {lab_pin.sym} 1680 810 0 0 {name=l69 lab=VSS}
T {wire estimate along the line} 1700 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MLVN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 1 {name=l70 lab=LVN}
C {lab_pin.sym} 2080 780 0 0 {name=l71 lab=LVN}
C {lab_pin.sym} 2120 750 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 2120 780 0 1 {name=l73 lab=VDD}
T {W/L 2/0.5: side current diode} 2140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MCVN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l74 lab=VBNS}
C {lab_pin.sym} -20 1040 0 0 {name=l75 lab=LVN}
C {lab_pin.sym} 20 1010 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l77 lab=VDD}
T {W/L 2/0.5: copy of the side current} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MBVN l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l78 lab=VBNS}
C {lab_pin.sym} 400 1040 0 0 {name=l79 lab=VBNS}
C {lab_pin.sym} 440 1070 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=l81 lab=VSS}
T {W/L 0.4/0.5: starve bias diode, the cell's starve at 2.5 x} 460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1040 0 0 {name=CWLVN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1010 0 0 {name=l82 lab=LVN}
C {lab_pin.sym} 840 1070 0 0 {name=l83 lab=VSS}
T {wire estimate} 860 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1040 0 0 {name=CWBVN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l84 lab=VBNS}
C {lab_pin.sym} 1260 1070 0 0 {name=l85 lab=VSS}
T {wire estimate along the line} 1280 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MCLP l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l120 lab=VBNH}
C {lab_pin.sym} 400 1560 0 0 {name=l121 lab=LVP}
C {lab_pin.sym} 440 1530 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 440 1560 0 1 {name=l123 lab=VDD}
T {W/L 2/0.5 x 2: twice the fast side current} 460 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MBLP l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l124 lab=VBNH}
C {lab_pin.sym} 820 1560 0 0 {name=l125 lab=VBNH}
C {lab_pin.sym} 860 1590 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 860 1560 0 1 {name=l127 lab=VSS}
T {W/L 0.4/0.5: starve bias diode, the cell's starve at 2.5 x} 880 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1560 0 0 {name=CWBLP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1530 0 0 {name=l130 lab=VBNH}
C {lab_pin.sym} 1680 1590 0 0 {name=l131 lab=VSS}
T {wire estimate along the line} 1700 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MCLN l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l136 lab=VBNL}
C {lab_pin.sym} -20 1820 0 0 {name=l137 lab=LVN}
C {lab_pin.sym} 20 1790 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 20 1820 0 1 {name=l139 lab=VDD}
T {W/L 2/0.5 x 2: twice the slow side current} 40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MBLN l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l140 lab=VBNL}
C {lab_pin.sym} 400 1820 0 0 {name=l141 lab=VBNL}
C {lab_pin.sym} 440 1850 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 440 1820 0 1 {name=l143 lab=VSS}
T {W/L 0.4/0.5: starve bias diode, the cell's starve at 2.5 x} 460 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1820 0 0 {name=CWBLN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=l146 lab=VBNL}
C {lab_pin.sym} 1260 1850 0 0 {name=l147 lab=VSS}
T {wire estimate along the line} 1280 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=MSH l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l200 lab=VBNH}
C {lab_pin.sym} 1660 1820 0 0 {name=l201 lab=VBNS}
C {lab_pin.sym} 1700 1850 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1700 1820 0 1 {name=l203 lab=VSS}
T {W/L 0.4/0.5: takes the slow side current back out} 1720 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MSL l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l210 lab=VBNL}
C {lab_pin.sym} 2080 1820 0 0 {name=l211 lab=VBNF}
C {lab_pin.sym} 2120 1850 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 2120 1820 0 1 {name=l213 lab=VSS}
T {W/L 0.4/0.5: takes the fast side current back out} 2140 1865 0 0 0.2 0.2 {}
