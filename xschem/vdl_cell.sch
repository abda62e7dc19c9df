v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdl_cell: one vernier stage} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=AI}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=BI}
C {opin.sym} -400 -540 0 0 {name=p2 lab=AO}
C {opin.sym} -400 -510 0 0 {name=p3 lab=BO}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAS1 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=ax}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {W/L 6/1 at VBN: slow fall, 30 uA} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=am}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=AI}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=ax}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
T {switch} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l8 lab=am}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=AI}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VDD}
T {reset pull-up} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MAS2 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=ay}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VDD}
T {W/L 12/1 at VBP: slow rise} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MAP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l16 lab=AO}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=am}
C {lab_pin.sym} 1700 -30 0 1 {name=l18 lab=ay}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VDD}
T {switch} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MAN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=AO}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=am}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
T {reset pull-down} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MBS1 l=1u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=bx}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
T {W/L 7/1 at VBN: fast fall, 35 uA sets delta} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=bm}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=BI}
C {lab_pin.sym} 440 290 0 1 {name=l30 lab=bx}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VSS}
T {switch} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l32 lab=bm}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=BI}
C {lab_pin.sym} 860 230 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VDD}
T {reset pull-up} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MBS2 l=1u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l36 lab=by}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 1280 230 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=l39 lab=VDD}
T {W/L 14/1 at VBP: fast rise} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l40 lab=BO}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=bm}
C {lab_pin.sym} 1700 230 0 1 {name=l42 lab=by}
C {lab_pin.sym} 1700 260 0 1 {name=l43 lab=VDD}
T {switch} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l44 lab=BO}
C {lab_pin.sym} 2080 260 0 0 {name=l45 lab=bm}
C {lab_pin.sym} 2120 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l47 lab=VSS}
T {reset pull-down} 2140 305 0 0 0.2 0.2 {}
