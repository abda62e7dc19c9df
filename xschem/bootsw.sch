v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootsw} -600 -400 0 0 0.5 0.5 {}
T {W/L 8/0.13: Ron 225 ohm at VIN 1.0 V, ss_cold} 90 -50 0 0 0.2 0.2 {}
T {VIN onto the bottom plate} 510 -50 0 0 0.2 0.2 {}
T {bottom plate reset; holds CB at 0 while G first charges; wider for less undershoot} 930 -50 0 0 0.2 0.2 {}
T {top plate to VDDL; well on CT; wide so CT droops less at turn-on} 1350 -50 0 0 0.2 0.2 {}
T {top plate onto the gate; well on CT} 90 170 0 0 0.2 0.2 {}
T {starts M5} 510 170 0 0 0.2 0.2 {}
T {holds Z at VIN so M5 sees at most VDD} 930 170 0 0 0.2 0.2 {}
T {M5 off} 1350 170 0 0 0.2 0.2 {}
T {protects M10 from the boosted gate; gate on VDDL} 90 390 0 0 0.2 0.2 {}
T {weaker than M9, so X stays near VDD-Vt while G falls} 510 390 0 0 0.2 0.2 {}
T {holds X at VDDL while on, so M9 sees VIN at most; wider against the kick of G} 930 390 0 0 0.2 0.2 {}
T {local complement, from VDDL} 1350 390 0 0 0.2 0.2 {}
T {slow fall: M3 holds CB while G charges} 90 610 0 0 0.2 0.2 {}
T {255 fF: boost 0.8 VDDL; larger raises M9's stress at the ss_cold turn-on} 510 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 660 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=VIN}
C {opin.sym} -500 -270 0 0 {name=p2 lab=VS}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=PH}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VS}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 440 -30 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l11 lab=G}
C {lab_pin.sym} 440 30 0 1 {name=l12 lab=CB}
C {lab_pin.sym} 440 0 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l14 lab=CB}
C {lab_pin.sym} 820 0 0 0 {name=l15 lab=PHB}
C {lab_pin.sym} 860 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1280 -30 0 1 {name=l18 lab=VDDL}
C {lab_pin.sym} 1240 0 0 0 {name=l19 lab=G}
C {lab_pin.sym} 1280 30 0 1 {name=l20 lab=CT}
C {lab_pin.sym} 1280 0 0 1 {name=l21 lab=CT}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=CT}
C {lab_pin.sym} -20 220 0 0 {name=l23 lab=Z}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=G}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=CT}
C {lab_pin.sym} 440 190 0 1 {name=l26 lab=Z}
C {lab_pin.sym} 400 220 0 0 {name=l27 lab=PHI}
C {lab_pin.sym} 440 250 0 1 {name=l28 lab=CB}
C {lab_pin.sym} 440 220 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 860 190 0 1 {name=l30 lab=Z}
C {lab_pin.sym} 820 220 0 0 {name=l31 lab=G}
C {lab_pin.sym} 860 250 0 1 {name=l32 lab=CB}
C {lab_pin.sym} 860 220 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1280 190 0 1 {name=l34 lab=VDDL}
C {lab_pin.sym} 1240 220 0 0 {name=l35 lab=PHI}
C {lab_pin.sym} 1280 250 0 1 {name=l36 lab=Z}
C {lab_pin.sym} 1280 220 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 410 0 1 {name=l38 lab=G}
C {lab_pin.sym} -20 440 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} 20 470 0 1 {name=l40 lab=X}
C {lab_pin.sym} 20 440 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 440 410 0 1 {name=l42 lab=X}
C {lab_pin.sym} 400 440 0 0 {name=l43 lab=PHB}
C {lab_pin.sym} 440 470 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 440 440 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 860 410 0 1 {name=l46 lab=VDDL}
C {lab_pin.sym} 820 440 0 0 {name=l47 lab=PHB}
C {lab_pin.sym} 860 470 0 1 {name=l48 lab=X}
C {lab_pin.sym} 860 440 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1280 410 0 1 {name=l50 lab=VDDL}
C {lab_pin.sym} 1240 440 0 0 {name=l51 lab=PHI}
C {lab_pin.sym} 1280 470 0 1 {name=l52 lab=PHB}
C {lab_pin.sym} 1280 440 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l54 lab=PHB}
C {lab_pin.sym} -20 660 0 0 {name=l55 lab=PHI}
C {lab_pin.sym} 20 690 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 420 630 0 0 {name=l58 lab=CT}
C {lab_pin.sym} 420 690 0 0 {name=l59 lab=CB}
T {edge filter on PH, about 0.4 ns} 930 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=RPH w=0.5u l=8u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 840 630 0 0 {name=l60 lab=PH}
C {lab_pin.sym} 840 690 0 0 {name=l61 lab=PHI}
C {sg13g2_pr/cap_cmim.sym} 1260 660 0 0 {name=CPH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l62 lab=PHI}
C {lab_pin.sym} 1260 690 0 0 {name=l63 lab=VSS}
T {Internal nodes sit at a rail while PH switches and ring a few mV past it at each edge.
These loads and the slower PH keep that ringing under about 10 mV.} 90 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CPB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l64 lab=PHB}
C {lab_pin.sym} 0 930 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 900 0 0 {name=CZ model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l66 lab=Z}
C {lab_pin.sym} 420 930 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 900 0 0 {name=CX model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 870 0 0 {name=l68 lab=X}
C {lab_pin.sym} 840 930 0 0 {name=l69 lab=VSS}
T {The stress limit equals the highest supply, so no device may hold a node at one rail against
the other. Every pull-up and the top plate work from VDDL, 2 % below VDD, and PHI peaks 2 % below
VDD, so the edge ringing stays about 20 mV inside the limit at 1.32 V.} 90 1050 0 0 0.2 0.2 {}
T {VDDL 2 % below VDD; about 6 uA} 90 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RD1 w=1u l=3u model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 0 1230 0 0 {name=l71 lab=VDDL}
C {sg13g2_pr/rhigh.sym} 420 1200 0 0 {name=RD2 w=0.5u l=72u model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l72 lab=VDDL}
C {lab_pin.sym} 420 1230 0 0 {name=l73 lab=VSS}
T {380 fF: VDDL dips 0.25 V at most as CT and PHB recharge} 510 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CD model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l74 lab=VDDL}
C {lab_pin.sym} 840 1230 0 0 {name=l75 lab=VSS}
T {PHI at most 0.98 VDD, with RPH} 930 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1200 0 0 {name=RPD w=0.5u l=72u model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l76 lab=PHI}
C {lab_pin.sym} 1260 1230 0 0 {name=l77 lab=VSS}
