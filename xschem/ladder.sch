v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder} -600 -400 0 0 0.5 0.5 {}
T {W/L 9/7.5: 225 ohm, 67.5 um2; tap R 0.98k at wcs} 90 -50 0 0 0.2 0.2 {}
T {segment} 510 -50 0 0 0.2 0.2 {}
T {segment} 930 -50 0 0 0.2 0.2 {}
T {segment} 1350 -50 0 0 0.2 0.2 {}
T {segment} 90 170 0 0 0.2 0.2 {}
T {segment} 510 170 0 0 0.2 0.2 {}
T {segment} 930 170 0 0 0.2 0.2 {}
T {segment} 1350 170 0 0 0.2 0.2 {}
T {segment} 90 390 0 0 0.2 0.2 {}
T {segment} 510 390 0 0 0.2 0.2 {}
T {segment} 930 390 0 0 0.2 0.2 {}
T {segment} 1350 390 0 0 0.2 0.2 {}
T {segment} 90 610 0 0 0.2 0.2 {}
T {segment} 510 610 0 0 0.2 0.2 {}
T {segment} 930 610 0 0 0.2 0.2 {}
T {segment} 1350 610 0 0 0.2 0.2 {}
T {tap wiring} 90 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R2 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R3 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R4 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=R5 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=R6 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 220 0 0 {name=R7 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R8 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 440 0 0 {name=R9 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 440 0 0 {name=R10 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 440 0 0 {name=R11 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R12 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 660 0 0 {name=R13 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=R14 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 660 0 0 {name=R15 w=9u l=7.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 880 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 880 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 880 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 1100 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1100 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 1100 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 1320 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1320 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 1320 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 1540 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1540 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VREFN}
C {opin.sym} -500 -240 0 0 {name=p3 lab=T1}
C {opin.sym} -500 -210 0 0 {name=p4 lab=T2}
C {opin.sym} -500 -180 0 0 {name=p5 lab=T3}
C {opin.sym} -500 -150 0 0 {name=p6 lab=T4}
C {opin.sym} -500 -120 0 0 {name=p7 lab=T5}
C {opin.sym} -500 -90 0 0 {name=p8 lab=T6}
C {opin.sym} -500 -60 0 0 {name=p9 lab=T7}
C {opin.sym} -500 -30 0 0 {name=p10 lab=T8}
C {opin.sym} -500 0 0 0 {name=p11 lab=T9}
C {opin.sym} -500 30 0 0 {name=p12 lab=T10}
C {opin.sym} -500 60 0 0 {name=p13 lab=T11}
C {opin.sym} -500 90 0 0 {name=p14 lab=T12}
C {opin.sym} -500 120 0 0 {name=p15 lab=T13}
C {opin.sym} -500 150 0 0 {name=p16 lab=T14}
C {opin.sym} -500 180 0 0 {name=p17 lab=T15}
C {lab_pin.sym} 0 -30 0 0 {name=l18 lab=T1}
C {lab_pin.sym} 0 30 0 0 {name=l19 lab=VREFN}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=T2}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=T1}
C {lab_pin.sym} 840 -30 0 0 {name=l22 lab=T3}
C {lab_pin.sym} 840 30 0 0 {name=l23 lab=T2}
C {lab_pin.sym} 1260 -30 0 0 {name=l24 lab=T4}
C {lab_pin.sym} 1260 30 0 0 {name=l25 lab=T3}
C {lab_pin.sym} 0 190 0 0 {name=l26 lab=T5}
C {lab_pin.sym} 0 250 0 0 {name=l27 lab=T4}
C {lab_pin.sym} 420 190 0 0 {name=l28 lab=T6}
C {lab_pin.sym} 420 250 0 0 {name=l29 lab=T5}
C {lab_pin.sym} 840 190 0 0 {name=l30 lab=T7}
C {lab_pin.sym} 840 250 0 0 {name=l31 lab=T6}
C {lab_pin.sym} 1260 190 0 0 {name=l32 lab=T8}
C {lab_pin.sym} 1260 250 0 0 {name=l33 lab=T7}
C {lab_pin.sym} 0 410 0 0 {name=l34 lab=T9}
C {lab_pin.sym} 0 470 0 0 {name=l35 lab=T8}
C {lab_pin.sym} 420 410 0 0 {name=l36 lab=T10}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=T9}
C {lab_pin.sym} 840 410 0 0 {name=l38 lab=T11}
C {lab_pin.sym} 840 470 0 0 {name=l39 lab=T10}
C {lab_pin.sym} 1260 410 0 0 {name=l40 lab=T12}
C {lab_pin.sym} 1260 470 0 0 {name=l41 lab=T11}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=T13}
C {lab_pin.sym} 0 690 0 0 {name=l43 lab=T12}
C {lab_pin.sym} 420 630 0 0 {name=l44 lab=T14}
C {lab_pin.sym} 420 690 0 0 {name=l45 lab=T13}
C {lab_pin.sym} 840 630 0 0 {name=l46 lab=T15}
C {lab_pin.sym} 840 690 0 0 {name=l47 lab=T14}
C {lab_pin.sym} 1260 630 0 0 {name=l48 lab=VREFP}
C {lab_pin.sym} 1260 690 0 0 {name=l49 lab=T15}
C {lab_pin.sym} 0 850 0 0 {name=l50 lab=T1}
C {lab_pin.sym} 0 910 0 0 {name=l51 lab=0}
C {lab_pin.sym} 420 850 0 0 {name=l52 lab=T2}
C {lab_pin.sym} 420 910 0 0 {name=l53 lab=0}
C {lab_pin.sym} 840 850 0 0 {name=l54 lab=T3}
C {lab_pin.sym} 840 910 0 0 {name=l55 lab=0}
C {lab_pin.sym} 1260 850 0 0 {name=l56 lab=T4}
C {lab_pin.sym} 1260 910 0 0 {name=l57 lab=0}
C {lab_pin.sym} 0 1070 0 0 {name=l58 lab=T5}
C {lab_pin.sym} 0 1130 0 0 {name=l59 lab=0}
C {lab_pin.sym} 420 1070 0 0 {name=l60 lab=T6}
C {lab_pin.sym} 420 1130 0 0 {name=l61 lab=0}
C {lab_pin.sym} 840 1070 0 0 {name=l62 lab=T7}
C {lab_pin.sym} 840 1130 0 0 {name=l63 lab=0}
C {lab_pin.sym} 1260 1070 0 0 {name=l64 lab=T8}
C {lab_pin.sym} 1260 1130 0 0 {name=l65 lab=0}
C {lab_pin.sym} 0 1290 0 0 {name=l66 lab=T9}
C {lab_pin.sym} 0 1350 0 0 {name=l67 lab=0}
C {lab_pin.sym} 420 1290 0 0 {name=l68 lab=T10}
C {lab_pin.sym} 420 1350 0 0 {name=l69 lab=0}
C {lab_pin.sym} 840 1290 0 0 {name=l70 lab=T11}
C {lab_pin.sym} 840 1350 0 0 {name=l71 lab=0}
C {lab_pin.sym} 1260 1290 0 0 {name=l72 lab=T12}
C {lab_pin.sym} 1260 1350 0 0 {name=l73 lab=0}
C {lab_pin.sym} 0 1510 0 0 {name=l74 lab=T13}
C {lab_pin.sym} 0 1570 0 0 {name=l75 lab=0}
C {lab_pin.sym} 420 1510 0 0 {name=l76 lab=T14}
C {lab_pin.sym} 420 1570 0 0 {name=l77 lab=0}
C {lab_pin.sym} 840 1510 0 0 {name=l78 lab=T15}
C {lab_pin.sym} 840 1570 0 0 {name=l79 lab=0}
