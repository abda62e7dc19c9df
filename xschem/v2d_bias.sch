v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2d_bias: trimmed tail reference} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=IBIAS}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=TRIM4}
C {opin.sym} -400 -420 0 0 {name=p6 lab=IBT}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
T {W/L 4/1: takes the 10 uA sink from the bias block} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MB l=1u w=3.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l4 lab=IBT}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VDD}
T {W/L 3.18/1: fixed part, the current at code 31; code 16 centred in the converter at tt, where the V2D sees 618 mV of common mode} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MU0 l=17u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l8 lab=t0}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VDD}
T {1 x 61 nA (0.6 %, at most 1.4 % of Kd); long L for a small ratio} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=IBT}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=TRIM0}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=t0}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VDD}
T {TRIM high turns the unit off} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MU1 l=17u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l16 lab=t1}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 1700 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VDD}
T {2 x 61 nA (0.6 %, at most 1.4 % of Kd); long L for a small ratio} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l20 lab=IBT}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=TRIM1}
C {lab_pin.sym} 2120 -30 0 1 {name=l22 lab=t1}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VDD}
T {TRIM high turns the unit off} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MU2 l=17u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=t2}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VDD}
T {4 x 61 nA (0.6 %, at most 1.4 % of Kd); long L for a small ratio} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l28 lab=IBT}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=TRIM2}
C {lab_pin.sym} 440 230 0 1 {name=l30 lab=t2}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VDD}
T {TRIM high turns the unit off} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MU3 l=17u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l32 lab=t3}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=IBIAS}
C {lab_pin.sym} 860 230 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VDD}
T {8 x 61 nA (0.6 %, at most 1.4 % of Kd); long L for a small ratio} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l36 lab=IBT}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=TRIM3}
C {lab_pin.sym} 1280 230 0 1 {name=l38 lab=t3}
C {lab_pin.sym} 1280 260 0 1 {name=l39 lab=VDD}
T {TRIM high turns the unit off} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MU4 l=17u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l40 lab=t4}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} 1700 230 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1700 260 0 1 {name=l43 lab=VDD}
T {16 x 61 nA (0.6 %, at most 1.4 % of Kd); long L for a small ratio} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l44 lab=IBT}
C {lab_pin.sym} 2080 260 0 0 {name=l45 lab=TRIM4}
C {lab_pin.sym} 2120 230 0 1 {name=l46 lab=t4}
C {lab_pin.sym} 2120 260 0 1 {name=l47 lab=VDD}
T {TRIM high turns the unit off} 2140 305 0 0 0.2 0.2 {}
