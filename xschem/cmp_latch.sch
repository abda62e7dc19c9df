v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_latch} -600 -400 0 0 0.5 0.5 {}
T {strobe} 90 -50 0 0 0.2 0.2 {}
T {W/L 4/0.3: sigma(Vt) 3.6 mV, divided by the preamp gain} 510 -50 0 0 0.2 0.2 {}
T {pair half} 930 -50 0 0 0.2 0.2 {}
T {cross-coupled; also precharges DP and DN} 1350 -50 0 0 0.2 0.2 {}
T {cross-coupled} 510 170 0 0 0.2 0.2 {}
T {reset} 1350 170 0 0 0.2 0.2 {}
T {buffers: a latch's input load depends on its state and gave hysteresis} 510 390 0 0 0.2 0.2 {}
T {NOR SR latch holds through reset} 510 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=CLK}
C {opin.sym} -500 -210 0 0 {name=p4 lab=Q}
C {opin.sym} -500 -180 0 0 {name=p5 lab=QB}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 440 -30 0 1 {name=l12 lab=DP}
C {lab_pin.sym} 400 0 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 440 30 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 440 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l16 lab=DN}
C {lab_pin.sym} 820 0 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 860 30 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 860 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1280 -30 0 1 {name=l20 lab=AN}
C {lab_pin.sym} 1240 0 0 0 {name=l21 lab=BN}
C {lab_pin.sym} 1280 30 0 1 {name=l22 lab=DP}
C {lab_pin.sym} 1280 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=BN}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=AN}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=DN}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 440 190 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 400 220 0 0 {name=l29 lab=BN}
C {lab_pin.sym} 440 250 0 1 {name=l30 lab=AN}
C {lab_pin.sym} 440 220 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 860 190 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=AN}
C {lab_pin.sym} 860 250 0 1 {name=l34 lab=BN}
C {lab_pin.sym} 860 220 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1280 190 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1240 220 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 1280 250 0 1 {name=l38 lab=AN}
C {lab_pin.sym} 1280 220 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 410 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 20 470 0 1 {name=l42 lab=BN}
C {lab_pin.sym} 20 440 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 440 410 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l45 lab=AN}
C {lab_pin.sym} 440 470 0 1 {name=l46 lab=ANB}
C {lab_pin.sym} 440 440 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 860 410 0 1 {name=l48 lab=ANB}
C {lab_pin.sym} 820 440 0 0 {name=l49 lab=AN}
C {lab_pin.sym} 860 470 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 860 440 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1280 410 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1240 440 0 0 {name=l53 lab=BN}
C {lab_pin.sym} 1280 470 0 1 {name=l54 lab=BNB}
C {lab_pin.sym} 1280 440 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l56 lab=BNB}
C {lab_pin.sym} -20 660 0 0 {name=l57 lab=BN}
C {lab_pin.sym} 20 690 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 440 630 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 400 660 0 0 {name=l61 lab=BNB}
C {lab_pin.sym} 440 690 0 1 {name=l62 lab=SQ}
C {lab_pin.sym} 440 660 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 860 630 0 1 {name=l64 lab=SQ}
C {lab_pin.sym} 820 660 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 860 690 0 1 {name=l66 lab=Q}
C {lab_pin.sym} 860 660 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1280 630 0 1 {name=l68 lab=Q}
C {lab_pin.sym} 1240 660 0 0 {name=l69 lab=BNB}
C {lab_pin.sym} 1280 690 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1280 660 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=Q}
C {lab_pin.sym} -20 880 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 20 910 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 440 850 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 400 880 0 0 {name=l77 lab=ANB}
C {lab_pin.sym} 440 910 0 1 {name=l78 lab=SQB}
C {lab_pin.sym} 440 880 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 860 850 0 1 {name=l80 lab=SQB}
C {lab_pin.sym} 820 880 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 860 910 0 1 {name=l82 lab=QB}
C {lab_pin.sym} 860 880 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1280 850 0 1 {name=l84 lab=QB}
C {lab_pin.sym} 1240 880 0 0 {name=l85 lab=ANB}
C {lab_pin.sym} 1280 910 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 880 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1070 0 1 {name=l88 lab=QB}
C {lab_pin.sym} -20 1100 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 20 1130 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l91 lab=VSS}
