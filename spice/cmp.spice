* cmp: coarse comparator
.subckt cmp VS VREF Q QB PHS PHE PHR STB VCMC VB VDD VSS

* phase complements
XIS1 PHSB PHS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIS2 PHSB PHS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIE1 PHEB PHE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIE2 PHEB PHE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* input side: VS in track, then the tap
* The tap's PMOS is driven by PHS, which is low whenever PHR is high; it also conducts in the
* gaps around track, when the VS switch is already open.
* Mid-rail at ss_cold the L 0.5 NMOS carries up to 0.6 V and the short PMOS from 0.6 V up:
* short sg13_lv NMOS have a higher Vt than long ones, and wide single PMOS fingers a higher
* |Vt| than narrow ones. About 4 kohm at 0.6 V, ss_cold, doubled with Cc so the time
* constant stays near 1 ns.
XS1 VS PHS CIN VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XS2 VS PHSB CIN VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XR1 VREF PHR CIN VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XR2 VREF PHS CIN VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* Cc 200 fF; bottom plate on the driven side
* Cc is twice the preamp side's own capacitance (gates, switches, wire), so the preamp and
* latch offsets are divided by about 0.7 instead of 0.5 when referred to VS.
XCP GP CIN cap_cmim w=11.5u l=11.5u m=1
XCN GN CINN cap_cmim w=11.5u l=11.5u m=1
XPB CIN VSS cparasitic C=16f
XPBN CINN VSS cparasitic C=16f
XPP GP VSS cparasitic C=3f
XPN GN VSS cparasitic C=3f

* reference side: an always-on copy of the input switch to the same tap, so both plates see the
* same impedance while the preamp-side switches open, and both follow the tap's kick at PHR.
* Tied to VCMC instead, the reference plate followed VCMC's recovery from the seven comparators'
* switch charge, 9 mV of offset in the converter.
XD1 CINN VDD VREF VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XD2 CINN VSS VREF VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* preamp side at VCMC, opened first; both sides alike so their charge injection cancels
XE1 GP PHE VCMC VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XE2 GP PHEB VCMC VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XE3 GN PHE VCMC VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XE4 GN PHEB VCMC VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1

* GP falls when VS is above VREF, so it drives the inverting input
Xpre GN GP OP ON VB VDD VSS cmp_pre
Xlat OP ON STB Q QB VDD VSS cmp_latch
.ends cmp
