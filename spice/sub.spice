* sub: residue subtractor at gain 2

* feedback network: Cs, Cf, reset switches, plate and wire estimates
.subckt sub_net VS SUMP SUMN OUTP OUTN PHE VSS

* Cs = two units on each side, Cf = one unit (165 fF); units keep the ratio at 2
XCSP1 SUMP VS cap_cmim w=10.45u l=10.45u m=1
XCSP2 SUMP VS cap_cmim w=10.45u l=10.45u m=1
* Cs- holds a quiet node: VCM moves with the loads on it and reads as residue
XCSN1 SUMN CSB cap_cmim w=10.45u l=10.45u m=1
XCSN2 SUMN CSB cap_cmim w=10.45u l=10.45u m=1
* about 150 Ohm: matches the source of VS, so reset charge splits alike on both sides
XRSB CSB VSS VSS rppd w=4u l=2u m=1 b=0
XCFP SUMP OUTP cap_cmim w=10.45u l=10.45u m=1
XCFN SUMN OUTN cap_cmim w=10.45u l=10.45u m=1

* reset as a divider: Ron across Cf, Ron/0.88 across the summing nodes
* matches Cf to the summing-node load, so the loop sees beta 1/3 at every
* frequency; the op-amp offset is not stored (3 Vos at the output)
XMRP SUMP PHE OUTP VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMRN SUMN PHE OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMD SUMP PHE SUMN VSS sg13_lv_nmos w=4.5u l=0.5u ng=2 m=1

* wiring and plate estimates
XPSP SUMP VSS cparasitic C=15f
XPSN SUMN VSS cparasitic C=15f
XPOP OUTP VSS cparasitic C=30f
XPON OUTN VSS cparasitic C=30f
XPVS VS VSS cparasitic C=10f
.ends sub_net

.subckt sub VS VCM OUTP OUTN PHE PHS PHR VB VBP VDD VSS
XNET VS SUMP SUMN OUTP OUTN PHE VSS sub_net

* amplifier and common-mode feedback; Cb is on the outputs during PHS
XAMP SUMN SUMP OUTP OUTN CMC VB VBP VCM VDD VSS opamp
XCMFB OUTP OUTN VCM CMC PHS PHR VB VDD VSS cmfb
.ends sub
