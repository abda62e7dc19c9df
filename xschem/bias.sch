v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p0 lab=IBIAS}
C {ipin.sym} -300 -370 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=VREFN}
C {opin.sym} -300 -310 0 0 {name=p3 lab=VCM}
C {opin.sym} -300 -280 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 -250 0 0 {name=p5 lab=VBP}
C {opin.sym} -300 -220 0 0 {name=p6 lab=IV2D}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VSS}
T {W/L 2/1: input diode, takes the 10 uA from the pin} 40 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l16 lab=VBP}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l19 lab=VSS}
T {W/L 2/1: 10 uA into the PMOS diode} 340 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l22 lab=VBP}
C {lab_pin.sym} 280 -300 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 320 -330 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l25 lab=VDD}
T {W/L 4/1: VBP reference, 10 uA; L = 1u for ro and matching} 340 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l28 lab=VBN}
C {lab_pin.sym} 580 -300 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 620 -330 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l31 lab=VDD}
T {W/L 4/1: 10 uA back down, isolates VBN from the pin} 640 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l34 lab=VBN}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l37 lab=VSS}
T {W/L 2/1: VBN reference diode, the unit every block mirrors} 640 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l40 lab=IV2D}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} 920 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l43 lab=VSS}
T {W/L 2/1: 10 uA sink for the trimmed V2D tail} 940 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 800 -120 0 0 {name=l47 lab=VSS}
T {600 fF: holds VBN against kick from the starved lines} 820 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 800 -370 0 0 {name=l51 lab=VBP}
T {600 fF: holds VBP against kick from the starved lines} 820 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=R0 w=1e-6 l=19e-6 model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l54 lab=VREFP}
C {lab_pin.sym} 1100 -270 0 0 {name=l55 lab=VCM}
T {5 kohm: VCM divider, 80 uA from the references} 1120 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l58 lab=VCM}
C {lab_pin.sym} 1100 -70 0 0 {name=l59 lab=VREFN}
T {5 kohm: the matched lower half, VCM = 0.6 V} 1120 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=C2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l62 lab=VCM}
C {lab_pin.sym} 1300 -170 0 0 {name=l63 lab=VSS}
T {5.4 pF: VCM reservoir, so the seven comparators and the subtractor move it by under 0.2 mV} 1320 -160 0 0 0.25 0.25 {}
