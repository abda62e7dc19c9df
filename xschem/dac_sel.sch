v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_sel} -600 -400 0 0 0.5 0.5 {}
T {complement} 90 -50 0 0 0.2 0.2 {}
T {ENB fans out to five gates} 90 610 0 0 0.2 0.2 {}
T {NOR2 pull-up} 930 610 0 0 0.2 0.2 {}
T {NOR3 pull-up} 930 830 0 0 0.2 0.2 {}
T {NOR3 pull-up} 90 1270 0 0 0.2 0.2 {}
T {NOR3 pull-up} 930 1490 0 0 0.2 0.2 {}
T {NOR3 pull-up} 90 1930 0 0 0.2 0.2 {}
T {NAND3 pull-up} 930 2150 0 0 0.2 0.2 {}
T {NAND3 pull-up} 90 2590 0 0 0.2 0.2 {}
T {NAND2 pull-up} 930 2810 0 0 0.2 0.2 {}
T {complement for the T9 gate} 930 3030 0 0 0.2 0.2 {}
T {L 0.5: lower Vt than minimum L; 560 ohm at ss_cold} 90 3250 0 0 0.2 0.2 {}
T {620 ohm at 0.35 V, ss_cold} 510 3250 0 0 0.2 0.2 {}
T {580 ohm at 0.45 V, ss_cold} 930 3250 0 0 0.2 0.2 {}
T {510 ohm at 0.55 V, ss_cold; a PMOS adds nothing here} 1350 3250 0 0 0.2 0.2 {}
T {mid-rail pair: one wide NMOS finger} 90 3470 0 0 0.2 0.2 {}
T {1.5 um PMOS fingers: a wide single finger has a far higher Vt} 510 3470 0 0 0.2 0.2 {}
T {580 ohm at 0.75 V, ss_cold} 930 3470 0 0 0.2 0.2 {}
T {600 ohm at 0.85 V, ss_cold} 1350 3470 0 0 0.2 0.2 {}
T {560 ohm at 0.95 V, ss_cold} 90 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MJ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MJ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MJ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MJ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MJ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MJ6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MIE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MJE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MP0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MP0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN0_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MN0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MP1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MP1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP1_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MN1_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MN1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP2_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=MP2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1320 0 0 {name=MP2_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1320 0 0 {name=MN2_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MN2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1540 0 0 {name=MN2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1540 0 0 {name=MP3_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1540 0 0 {name=MP3_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MP3_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1760 0 0 {name=MN3_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1760 0 0 {name=MN3_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1760 0 0 {name=MN3_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MP4_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1980 0 0 {name=MP4_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1980 0 0 {name=MP4_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1980 0 0 {name=MN4_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN4_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=MN4_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2200 0 0 {name=MP5_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2200 0 0 {name=MP5_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MP5_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2420 0 0 {name=MN5_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2420 0 0 {name=MN5_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2420 0 0 {name=MN5_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MP6_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2640 0 0 {name=MP6_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2640 0 0 {name=MP6_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2640 0 0 {name=MN6_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MN6_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2860 0 0 {name=MN6_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=MP7_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2860 0 0 {name=MP7_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=MN7_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3080 0 0 {name=MN7_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3080 0 0 {name=MP4_3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3080 0 0 {name=MN4_3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MS0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3300 0 0 {name=MS1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3300 0 0 {name=MS2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3300 0 0 {name=MS3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3520 0 0 {name=MS4N l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3520 0 0 {name=MS4P l=0.13u w=24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3520 0 0 {name=MS5 l=0.13u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3520 0 0 {name=MS6 l=0.13u w=8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3740 0 0 {name=MS7 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=CT0}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=CT1}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=CT2}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=CT3}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=CT4}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=CT5}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=CT6}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=EN}
C {iopin.sym} -500 -60 0 0 {name=p9 lab=T1}
C {iopin.sym} -500 -30 0 0 {name=p10 lab=T3}
C {iopin.sym} -500 0 0 0 {name=p11 lab=T5}
C {iopin.sym} -500 30 0 0 {name=p12 lab=T7}
C {iopin.sym} -500 60 0 0 {name=p13 lab=T9}
C {iopin.sym} -500 90 0 0 {name=p14 lab=T11}
C {iopin.sym} -500 120 0 0 {name=p15 lab=T13}
C {iopin.sym} -500 150 0 0 {name=p16 lab=T15}
C {iopin.sym} -500 180 0 0 {name=p17 lab=VDAC}
C {iopin.sym} -500 210 0 0 {name=p18 lab=VDD}
C {iopin.sym} -500 240 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=CT0}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=CTB0}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 -30 0 1 {name=l24 lab=CTB0}
C {lab_pin.sym} 400 0 0 0 {name=l25 lab=CT0}
C {lab_pin.sym} 440 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l29 lab=CT1}
C {lab_pin.sym} 860 30 0 1 {name=l30 lab=CTB1}
C {lab_pin.sym} 860 0 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 -30 0 1 {name=l32 lab=CTB1}
C {lab_pin.sym} 1240 0 0 0 {name=l33 lab=CT1}
C {lab_pin.sym} 1280 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l37 lab=CT2}
C {lab_pin.sym} 20 250 0 1 {name=l38 lab=CTB2}
C {lab_pin.sym} 20 220 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 440 190 0 1 {name=l40 lab=CTB2}
C {lab_pin.sym} 400 220 0 0 {name=l41 lab=CT2}
C {lab_pin.sym} 440 250 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 860 190 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l45 lab=CT3}
C {lab_pin.sym} 860 250 0 1 {name=l46 lab=CTB3}
C {lab_pin.sym} 860 220 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1280 190 0 1 {name=l48 lab=CTB3}
C {lab_pin.sym} 1240 220 0 0 {name=l49 lab=CT3}
C {lab_pin.sym} 1280 250 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 410 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l53 lab=CT5}
C {lab_pin.sym} 20 470 0 1 {name=l54 lab=CTB5}
C {lab_pin.sym} 20 440 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 440 410 0 1 {name=l56 lab=CTB5}
C {lab_pin.sym} 400 440 0 0 {name=l57 lab=CT5}
C {lab_pin.sym} 440 470 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 440 440 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 410 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 820 440 0 0 {name=l61 lab=CT6}
C {lab_pin.sym} 860 470 0 1 {name=l62 lab=CTB6}
C {lab_pin.sym} 860 440 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1280 410 0 1 {name=l64 lab=CTB6}
C {lab_pin.sym} 1240 440 0 0 {name=l65 lab=CT6}
C {lab_pin.sym} 1280 470 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1280 440 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 20 690 0 1 {name=l70 lab=ENB}
C {lab_pin.sym} 20 660 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 440 630 0 1 {name=l72 lab=ENB}
C {lab_pin.sym} 400 660 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 440 690 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 440 660 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 860 630 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 820 660 0 0 {name=l77 lab=ENB}
C {lab_pin.sym} 860 690 0 1 {name=l78 lab=U0_0}
C {lab_pin.sym} 860 660 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1280 630 0 1 {name=l80 lab=U0_0}
C {lab_pin.sym} 1240 660 0 0 {name=l81 lab=CT0}
C {lab_pin.sym} 1280 690 0 1 {name=l82 lab=S0}
C {lab_pin.sym} 1280 660 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 850 0 1 {name=l84 lab=S0}
C {lab_pin.sym} -20 880 0 0 {name=l85 lab=ENB}
C {lab_pin.sym} 20 910 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 440 850 0 1 {name=l88 lab=S0}
C {lab_pin.sym} 400 880 0 0 {name=l89 lab=CT0}
C {lab_pin.sym} 440 910 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 440 880 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 860 850 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 820 880 0 0 {name=l93 lab=ENB}
C {lab_pin.sym} 860 910 0 1 {name=l94 lab=U1_0}
C {lab_pin.sym} 860 880 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1280 850 0 1 {name=l96 lab=U1_0}
C {lab_pin.sym} 1240 880 0 0 {name=l97 lab=CTB0}
C {lab_pin.sym} 1280 910 0 1 {name=l98 lab=U1_1}
C {lab_pin.sym} 1280 880 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l100 lab=U1_1}
C {lab_pin.sym} -20 1100 0 0 {name=l101 lab=CT1}
C {lab_pin.sym} 20 1130 0 1 {name=l102 lab=S1}
C {lab_pin.sym} 20 1100 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 440 1070 0 1 {name=l104 lab=S1}
C {lab_pin.sym} 400 1100 0 0 {name=l105 lab=ENB}
C {lab_pin.sym} 440 1130 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 440 1100 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 860 1070 0 1 {name=l108 lab=S1}
C {lab_pin.sym} 820 1100 0 0 {name=l109 lab=CTB0}
C {lab_pin.sym} 860 1130 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 860 1100 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1070 0 1 {name=l112 lab=S1}
C {lab_pin.sym} 1240 1100 0 0 {name=l113 lab=CT1}
C {lab_pin.sym} 1280 1130 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1280 1100 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1290 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l117 lab=ENB}
C {lab_pin.sym} 20 1350 0 1 {name=l118 lab=U2_0}
C {lab_pin.sym} 20 1320 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 440 1290 0 1 {name=l120 lab=U2_0}
C {lab_pin.sym} 400 1320 0 0 {name=l121 lab=CTB1}
C {lab_pin.sym} 440 1350 0 1 {name=l122 lab=U2_1}
C {lab_pin.sym} 440 1320 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 860 1290 0 1 {name=l124 lab=U2_1}
C {lab_pin.sym} 820 1320 0 0 {name=l125 lab=CT2}
C {lab_pin.sym} 860 1350 0 1 {name=l126 lab=S2}
C {lab_pin.sym} 860 1320 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1280 1290 0 1 {name=l128 lab=S2}
C {lab_pin.sym} 1240 1320 0 0 {name=l129 lab=ENB}
C {lab_pin.sym} 1280 1350 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1280 1320 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1510 0 1 {name=l132 lab=S2}
C {lab_pin.sym} -20 1540 0 0 {name=l133 lab=CTB1}
C {lab_pin.sym} 20 1570 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 440 1510 0 1 {name=l136 lab=S2}
C {lab_pin.sym} 400 1540 0 0 {name=l137 lab=CT2}
C {lab_pin.sym} 440 1570 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 440 1540 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 860 1510 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 820 1540 0 0 {name=l141 lab=ENB}
C {lab_pin.sym} 860 1570 0 1 {name=l142 lab=U3_0}
C {lab_pin.sym} 860 1540 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1280 1510 0 1 {name=l144 lab=U3_0}
C {lab_pin.sym} 1240 1540 0 0 {name=l145 lab=CTB2}
C {lab_pin.sym} 1280 1570 0 1 {name=l146 lab=U3_1}
C {lab_pin.sym} 1280 1540 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 20 1730 0 1 {name=l148 lab=U3_1}
C {lab_pin.sym} -20 1760 0 0 {name=l149 lab=CT3}
C {lab_pin.sym} 20 1790 0 1 {name=l150 lab=S3}
C {lab_pin.sym} 20 1760 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 440 1730 0 1 {name=l152 lab=S3}
C {lab_pin.sym} 400 1760 0 0 {name=l153 lab=ENB}
C {lab_pin.sym} 440 1790 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 440 1760 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 860 1730 0 1 {name=l156 lab=S3}
C {lab_pin.sym} 820 1760 0 0 {name=l157 lab=CTB2}
C {lab_pin.sym} 860 1790 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 860 1760 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1280 1730 0 1 {name=l160 lab=S3}
C {lab_pin.sym} 1240 1760 0 0 {name=l161 lab=CT3}
C {lab_pin.sym} 1280 1790 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1280 1760 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1950 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l165 lab=ENB}
C {lab_pin.sym} 20 2010 0 1 {name=l166 lab=U4_0}
C {lab_pin.sym} 20 1980 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 440 1950 0 1 {name=l168 lab=U4_0}
C {lab_pin.sym} 400 1980 0 0 {name=l169 lab=CTB3}
C {lab_pin.sym} 440 2010 0 1 {name=l170 lab=U4_1}
C {lab_pin.sym} 440 1980 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 860 1950 0 1 {name=l172 lab=U4_1}
C {lab_pin.sym} 820 1980 0 0 {name=l173 lab=CT4}
C {lab_pin.sym} 860 2010 0 1 {name=l174 lab=S4}
C {lab_pin.sym} 860 1980 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1280 1950 0 1 {name=l176 lab=S4}
C {lab_pin.sym} 1240 1980 0 0 {name=l177 lab=ENB}
C {lab_pin.sym} 1280 2010 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1280 1980 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 20 2170 0 1 {name=l180 lab=S4}
C {lab_pin.sym} -20 2200 0 0 {name=l181 lab=CTB3}
C {lab_pin.sym} 20 2230 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 440 2170 0 1 {name=l184 lab=S4}
C {lab_pin.sym} 400 2200 0 0 {name=l185 lab=CT4}
C {lab_pin.sym} 440 2230 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 440 2200 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 860 2170 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 820 2200 0 0 {name=l189 lab=EN}
C {lab_pin.sym} 860 2230 0 1 {name=l190 lab=SB5}
C {lab_pin.sym} 860 2200 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1280 2170 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 1240 2200 0 0 {name=l193 lab=CT4}
C {lab_pin.sym} 1280 2230 0 1 {name=l194 lab=SB5}
C {lab_pin.sym} 1280 2200 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 20 2390 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} -20 2420 0 0 {name=l197 lab=CTB5}
C {lab_pin.sym} 20 2450 0 1 {name=l198 lab=SB5}
C {lab_pin.sym} 20 2420 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 440 2390 0 1 {name=l200 lab=SB5}
C {lab_pin.sym} 400 2420 0 0 {name=l201 lab=EN}
C {lab_pin.sym} 440 2450 0 1 {name=l202 lab=U5_0}
C {lab_pin.sym} 440 2420 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 860 2390 0 1 {name=l204 lab=U5_0}
C {lab_pin.sym} 820 2420 0 0 {name=l205 lab=CT4}
C {lab_pin.sym} 860 2450 0 1 {name=l206 lab=U5_1}
C {lab_pin.sym} 860 2420 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1280 2390 0 1 {name=l208 lab=U5_1}
C {lab_pin.sym} 1240 2420 0 0 {name=l209 lab=CTB5}
C {lab_pin.sym} 1280 2450 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1280 2420 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 20 2610 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l213 lab=EN}
C {lab_pin.sym} 20 2670 0 1 {name=l214 lab=SB6}
C {lab_pin.sym} 20 2640 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 440 2610 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 400 2640 0 0 {name=l217 lab=CT5}
C {lab_pin.sym} 440 2670 0 1 {name=l218 lab=SB6}
C {lab_pin.sym} 440 2640 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 860 2610 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 820 2640 0 0 {name=l221 lab=CTB6}
C {lab_pin.sym} 860 2670 0 1 {name=l222 lab=SB6}
C {lab_pin.sym} 860 2640 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1280 2610 0 1 {name=l224 lab=SB6}
C {lab_pin.sym} 1240 2640 0 0 {name=l225 lab=EN}
C {lab_pin.sym} 1280 2670 0 1 {name=l226 lab=U6_0}
C {lab_pin.sym} 1280 2640 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 20 2830 0 1 {name=l228 lab=U6_0}
C {lab_pin.sym} -20 2860 0 0 {name=l229 lab=CT5}
C {lab_pin.sym} 20 2890 0 1 {name=l230 lab=U6_1}
C {lab_pin.sym} 20 2860 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 440 2830 0 1 {name=l232 lab=U6_1}
C {lab_pin.sym} 400 2860 0 0 {name=l233 lab=CTB6}
C {lab_pin.sym} 440 2890 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 440 2860 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 860 2830 0 1 {name=l236 lab=VDD}
C {lab_pin.sym} 820 2860 0 0 {name=l237 lab=EN}
C {lab_pin.sym} 860 2890 0 1 {name=l238 lab=SB7}
C {lab_pin.sym} 860 2860 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1280 2830 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 1240 2860 0 0 {name=l241 lab=CT6}
C {lab_pin.sym} 1280 2890 0 1 {name=l242 lab=SB7}
C {lab_pin.sym} 1280 2860 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 20 3050 0 1 {name=l244 lab=SB7}
C {lab_pin.sym} -20 3080 0 0 {name=l245 lab=EN}
C {lab_pin.sym} 20 3110 0 1 {name=l246 lab=U7_0}
C {lab_pin.sym} 20 3080 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 440 3050 0 1 {name=l248 lab=U7_0}
C {lab_pin.sym} 400 3080 0 0 {name=l249 lab=CT6}
C {lab_pin.sym} 440 3110 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 440 3080 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 860 3050 0 1 {name=l252 lab=VDD}
C {lab_pin.sym} 820 3080 0 0 {name=l253 lab=S4}
C {lab_pin.sym} 860 3110 0 1 {name=l254 lab=SB4}
C {lab_pin.sym} 860 3080 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 1280 3050 0 1 {name=l256 lab=SB4}
C {lab_pin.sym} 1240 3080 0 0 {name=l257 lab=S4}
C {lab_pin.sym} 1280 3110 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 1280 3080 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 20 3270 0 1 {name=l260 lab=T1}
C {lab_pin.sym} -20 3300 0 0 {name=l261 lab=S0}
C {lab_pin.sym} 20 3330 0 1 {name=l262 lab=VDAC}
C {lab_pin.sym} 20 3300 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 440 3270 0 1 {name=l264 lab=T3}
C {lab_pin.sym} 400 3300 0 0 {name=l265 lab=S1}
C {lab_pin.sym} 440 3330 0 1 {name=l266 lab=VDAC}
C {lab_pin.sym} 440 3300 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 860 3270 0 1 {name=l268 lab=T5}
C {lab_pin.sym} 820 3300 0 0 {name=l269 lab=S2}
C {lab_pin.sym} 860 3330 0 1 {name=l270 lab=VDAC}
C {lab_pin.sym} 860 3300 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1280 3270 0 1 {name=l272 lab=T7}
C {lab_pin.sym} 1240 3300 0 0 {name=l273 lab=S3}
C {lab_pin.sym} 1280 3330 0 1 {name=l274 lab=VDAC}
C {lab_pin.sym} 1280 3300 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 20 3490 0 1 {name=l276 lab=T9}
C {lab_pin.sym} -20 3520 0 0 {name=l277 lab=S4}
C {lab_pin.sym} 20 3550 0 1 {name=l278 lab=VDAC}
C {lab_pin.sym} 20 3520 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 440 3490 0 1 {name=l280 lab=VDAC}
C {lab_pin.sym} 400 3520 0 0 {name=l281 lab=SB4}
C {lab_pin.sym} 440 3550 0 1 {name=l282 lab=T9}
C {lab_pin.sym} 440 3520 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 860 3490 0 1 {name=l284 lab=VDAC}
C {lab_pin.sym} 820 3520 0 0 {name=l285 lab=SB5}
C {lab_pin.sym} 860 3550 0 1 {name=l286 lab=T11}
C {lab_pin.sym} 860 3520 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 1280 3490 0 1 {name=l288 lab=VDAC}
C {lab_pin.sym} 1240 3520 0 0 {name=l289 lab=SB6}
C {lab_pin.sym} 1280 3550 0 1 {name=l290 lab=T13}
C {lab_pin.sym} 1280 3520 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 20 3710 0 1 {name=l292 lab=VDAC}
C {lab_pin.sym} -20 3740 0 0 {name=l293 lab=SB7}
C {lab_pin.sym} 20 3770 0 1 {name=l294 lab=T15}
C {lab_pin.sym} 20 3740 0 1 {name=l295 lab=VDD}
