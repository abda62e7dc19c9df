* sub: residue subtractor at gain 2
.subckt sub VS VCM OUTP OUTN PHE PHS PHR VB VBP VDD VSS

* Cs = two units on each side, Cf = one unit (165 fF); units keep the ratio at 2
XCSP1 SUMP VS cap_cmim w=10.45u l=10.45u m=1
XCSP2 SUMP VS cap_cmim w=10.45u l=10.45u m=1
XCSN1 SUMN VCM cap_cmim w=10.45u l=10.45u m=1
XCSN2 SUMN VCM cap_cmim w=10.45u l=10.45u m=1
XCFP SUMP OUTP cap_cmim w=10.45u l=10.45u m=1
XCFN SUMN OUTN cap_cmim w=10.45u l=10.45u m=1

* unity-gain reset, NMOS at 0.6 V: L 0.5 for the lower Vt; 8 kOhm at ss_cold
XMRP SUMP PHE OUTP VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMRN SUMN PHE OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* wiring and plate estimates
XPSP SUMP VSS cparasitic C=15f
XPSN SUMN VSS cparasitic C=15f
XPOP OUTP VSS cparasitic C=30f
XPON OUTN VSS cparasitic C=30f
XPVS VS VSS cparasitic C=10f

* amplifier and common-mode feedback; Cb is on the outputs during PHS
XAMP SUMN SUMP OUTP OUTN CMC VB VBP VCM VDD VSS opamp
XCMFB OUTP OUTN VCM CMC PHS PHR VB VDD VSS cmfb
.ends sub
