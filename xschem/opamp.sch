v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L 10/0.5: weak inversion, gm 0.3 mS at 16 uA} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=D1N}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {pair twin: separate instance for mismatch} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l4 lab=D1P}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=VSS}
T {cascode: NMOS gds alone limits gain to 25} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l8 lab=X1N}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=VC}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=D1N}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=VSS}
T {cascode twin} 820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l12 lab=X1P}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=VC}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=D1P}
C {lab_pin.sym} 800 0 0 1 {name=l15 lab=VSS}
T {tail 40 uA: 4 x VBN device} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l16 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=VB}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l19 lab=VSS}
T {5 uA into the cascode bias diode} 1340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l20 lab=VC}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l23 lab=VDD}
T {short L: Vt 0.17 V above the cascode, so pair Vds tracks} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=VC}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=VC}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
T {load 17.5 uA from the CM mirror} 300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M8 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l28 lab=X1N}
C {lab_pin.sym} 240 260 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 280 230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 280 260 0 1 {name=l31 lab=VDD}
T {load twin} 560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l32 lab=X1P}
C {lab_pin.sym} 500 260 0 0 {name=l33 lab=PG}
C {lab_pin.sym} 540 230 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 540 260 0 1 {name=l35 lab=VDD}
T {CM mirror diode, 1:1 to loads} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M10 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l36 lab=PG}
C {lab_pin.sym} 760 260 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 800 230 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 800 260 0 1 {name=l39 lab=VDD}
T {W 3.3: loads balance the pair at CMC = VB} 1080 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M11 l=1u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l40 lab=PG}
C {lab_pin.sym} 1020 260 0 0 {name=l41 lab=CMC}
C {lab_pin.sym} 1060 290 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l43 lab=VSS}
T {1.5 uA start-up pull-down: no stuck-low state} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l44 lab=X1N}
C {lab_pin.sym} 1280 260 0 0 {name=l45 lab=VB}
C {lab_pin.sym} 1320 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1320 260 0 1 {name=l47 lab=VSS}
T {start-up twin} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=X1P}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=VB}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=VSS}
T {second stage 120 uA, gm 1.5 mS: output pole past the UGF; Vsg 0.55 V at ss_cold} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=M14 l=0.3u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 550 0 1 {name=l52 lab=OUTP}
C {lab_pin.sym} 240 520 0 0 {name=l53 lab=X1N}
C {lab_pin.sym} 280 490 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 280 520 0 1 {name=l55 lab=VDD}
T {second stage twin} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=M15 l=0.3u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l56 lab=OUTN}
C {lab_pin.sym} 500 520 0 0 {name=l57 lab=X1P}
C {lab_pin.sym} 540 490 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 540 520 0 1 {name=l59 lab=VDD}
T {120 uA sink on CMC: fast CM path} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=M16 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l60 lab=SP}
C {lab_pin.sym} 760 520 0 0 {name=l61 lab=CMC}
C {lab_pin.sym} 800 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 800 520 0 1 {name=l63 lab=VSS}
T {sink twin} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M17 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l64 lab=SN}
C {lab_pin.sym} 1020 520 0 0 {name=l65 lab=CMC}
C {lab_pin.sym} 1060 550 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1060 520 0 1 {name=l67 lab=VSS}
T {sink cascode at VCM: output down to 0.5 V} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=M18 l=0.3u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l68 lab=OUTP}
C {lab_pin.sym} 1280 520 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} 1320 550 0 1 {name=l70 lab=SP}
C {lab_pin.sym} 1320 520 0 1 {name=l71 lab=VSS}
T {cascode twin} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M19 l=0.3u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=OUTN}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=VCM}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=SN}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=VSS}
T {Miller 97 fF: PM 58.7 deg, UGF 145 MHz at ff, 1.32 V, -40 C} 300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 780 0 0 {name=CC1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 260 750 0 1 {name=l76 lab=X1N}
C {lab_pin.sym} 260 810 0 1 {name=l77 lab=ZP}
T {Miller twin} 560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=CC2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l78 lab=X1P}
C {lab_pin.sym} 520 810 0 1 {name=l79 lab=ZN}
T {0.9 kOhm: above 1/gm2 (0.67 kOhm), zero in the left half-plane} 820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 780 0 0 {name=RZ1 w=1u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 750 0 1 {name=l80 lab=ZP}
C {lab_pin.sym} 780 810 0 1 {name=l81 lab=OUTP}
T {nulling twin} 1080 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 780 0 0 {name=RZ2 w=1u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 750 0 1 {name=l82 lab=ZN}
C {lab_pin.sym} 1040 810 0 1 {name=l83 lab=OUTN}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=INN}
C {opin.sym} -400 -340 0 0 {name=p2 lab=OUTP}
C {opin.sym} -400 -310 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=CMC}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=VB}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=VCM}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=VSS}
