v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_pre} -600 -400 0 0 0.5 0.5 {}
T {W/L 16/0.5: sigma(Vt) 1.4 mV; L 0.5 for low Vt at 0.6 V} 90 -50 0 0 0.2 0.2 {}
T {pair half} 510 -50 0 0 0.2 0.2 {}
T {3x the VBN unit: 30 uA} 930 -50 0 0 0.2 0.2 {}
T {clamp} 1350 -50 0 0 0.2 0.2 {}
T {clamp} 90 170 0 0 0.2 0.2 {}
T {24k: gain 6.3 tt, 4.9 ff_hot, 7.9 ss_cold} 510 170 0 0 0.2 0.2 {}
T {load half} 930 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=R1 w=0.5u l=46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=R2 w=0.5u l=46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -500 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -210 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=VB}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 440 -30 0 1 {name=l12 lab=OUTP}
C {lab_pin.sym} 400 0 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 440 30 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 440 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l16 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l17 lab=VB}
C {lab_pin.sym} 860 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1280 -30 0 1 {name=l20 lab=OUTP}
C {lab_pin.sym} 1240 0 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1280 30 0 1 {name=l22 lab=OUTN}
C {lab_pin.sym} 1280 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=OUTN}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=OUTP}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 190 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 420 250 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 840 190 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 840 250 0 0 {name=l31 lab=OUTN}
