v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense 100 fF: less CM shift from CMC gates} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA1 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0 lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=CMC}
T {sense twin} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CA2 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l2 lab=OUTN}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=CMC}
T {refresh 200 fF: two thirds of the error a cycle} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB1 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l4 lab=TP}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=BP}
T {refresh twin} 820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CB2 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l6 lab=TN}
C {lab_pin.sym} 780 30 0 1 {name=l7 lab=BN}
T {gate: outputs at 0.5-0.9 V, L 0.5 for lower Vt} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 lab=TP}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=PH1}
C {lab_pin.sym} 1060 30 0 1 {name=l10 lab=OUTP}
C {lab_pin.sym} 1060 0 0 1 {name=l11 lab=VSS}
T {PMOS half: NMOS is off above 0.7 V at ss_cold} 1340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l12 lab=TP}
C {lab_pin.sym} 1280 0 0 0 {name=l13 lab=PH1B}
C {lab_pin.sym} 1320 -30 0 1 {name=l14 lab=OUTP}
C {lab_pin.sym} 1320 0 0 1 {name=l15 lab=VDD}
T {CMC near 0.45 V: NMOS alone} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=BP}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=PH1}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=CMC}
C {lab_pin.sym} 20 260 0 1 {name=l19 lab=VSS}
T {as M1} 300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l20 lab=TN}
C {lab_pin.sym} 240 260 0 0 {name=l21 lab=PH1}
C {lab_pin.sym} 280 290 0 1 {name=l22 lab=OUTN}
C {lab_pin.sym} 280 260 0 1 {name=l23 lab=VSS}
T {as M2} 560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l24 lab=TN}
C {lab_pin.sym} 500 260 0 0 {name=l25 lab=PH1B}
C {lab_pin.sym} 540 230 0 1 {name=l26 lab=OUTN}
C {lab_pin.sym} 540 260 0 1 {name=l27 lab=VDD}
T {as M3} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l28 lab=BN}
C {lab_pin.sym} 760 260 0 0 {name=l29 lab=PH1}
C {lab_pin.sym} 800 290 0 1 {name=l30 lab=CMC}
C {lab_pin.sym} 800 260 0 1 {name=l31 lab=VSS}
T {VOCM 0.6 V} 1080 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l32 lab=TP}
C {lab_pin.sym} 1020 260 0 0 {name=l33 lab=PH2}
C {lab_pin.sym} 1060 290 0 1 {name=l34 lab=VOCM}
C {lab_pin.sym} 1060 260 0 1 {name=l35 lab=VSS}
T {PMOS half of the VOCM gate} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l36 lab=TP}
C {lab_pin.sym} 1280 260 0 0 {name=l37 lab=PH2B}
C {lab_pin.sym} 1320 230 0 1 {name=l38 lab=VOCM}
C {lab_pin.sym} 1320 260 0 1 {name=l39 lab=VDD}
T {VB near 0.45 V: NMOS alone} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l40 lab=BP}
C {lab_pin.sym} -20 520 0 0 {name=l41 lab=PH2}
C {lab_pin.sym} 20 550 0 1 {name=l42 lab=VB}
C {lab_pin.sym} 20 520 0 1 {name=l43 lab=VSS}
T {as M7} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l44 lab=TN}
C {lab_pin.sym} 240 520 0 0 {name=l45 lab=PH2}
C {lab_pin.sym} 280 550 0 1 {name=l46 lab=VOCM}
C {lab_pin.sym} 280 520 0 1 {name=l47 lab=VSS}
T {as M8} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l48 lab=TN}
C {lab_pin.sym} 500 520 0 0 {name=l49 lab=PH2B}
C {lab_pin.sym} 540 490 0 1 {name=l50 lab=VOCM}
C {lab_pin.sym} 540 520 0 1 {name=l51 lab=VDD}
T {as M9} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l52 lab=BN}
C {lab_pin.sym} 760 520 0 0 {name=l53 lab=PH2}
C {lab_pin.sym} 800 550 0 1 {name=l54 lab=VB}
C {lab_pin.sym} 800 520 0 1 {name=l55 lab=VSS}
T {local PH1 complement} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l56 lab=PH1B}
C {lab_pin.sym} 1020 520 0 0 {name=l57 lab=PH1}
C {lab_pin.sym} 1060 490 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1060 520 0 1 {name=l59 lab=VDD}
T {local PH1 complement} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l60 lab=PH1B}
C {lab_pin.sym} 1280 520 0 0 {name=l61 lab=PH1}
C {lab_pin.sym} 1320 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1320 520 0 1 {name=l63 lab=VSS}
T {local PH2 complement} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l64 lab=PH2B}
C {lab_pin.sym} -20 780 0 0 {name=l65 lab=PH2}
C {lab_pin.sym} 20 750 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l67 lab=VDD}
T {local PH2 complement} 300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l68 lab=PH2B}
C {lab_pin.sym} 240 780 0 0 {name=l69 lab=PH2}
C {lab_pin.sym} 280 810 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 280 780 0 1 {name=l71 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=OUTP}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=OUTN}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=VOCM}
C {opin.sym} -400 -310 0 0 {name=p3 lab=CMC}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PH1}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=PH2}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=VB}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
