* miyo_core: the analog converter, driven by the phase lines
.subckt miyo_core PHE PHS PHR STB EN PRE LAUNCH VIN VREFP VREFN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CT0 CT1 CT2 CT3 CT4 CT5 CT6
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS

* bias and references
Xbias IBIAS VREFP VREFN VCM VBN VBP IV2D VDD VSS bias
Xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 ladder

* sampling switch and the sampled node
Xsample VIN VS PHS VDD VSS bootsw
XWVS VS VSS cparasitic C=40f

* coarse comparators
Xflash VS T2 T4 T6 T8 T10 T12 T14 CT0 CT1 CT2 CT3 CT4 CT5 CT6 PHS PHE PHR STB VCM VBN VDD VSS flash

* DAC tap onto the sampled node
Xdac CT0 CT1 CT2 CT3 CT4 CT5 CT6 EN T1 T3 T5 T7 T9 T11 T13 T15 VS VDD VSS dac_sel

* residue amplifier
Xsub VS VCM VOP VON PHE PHS PHR VBN VBP VDD VSS sub

* voltage-to-delay converter and its trimmed tail
Xtrim IV2D TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBT VDD VSS v2d_bias
Xv2d VOP VON IBT LAUNCH PRE UP DN VDD VSS v2d

* vernier line, its delay comparators and the replica pairs that set its steps
Xreplica VBP T7 T8 T9 T10 VBNS VBNF VBNL VBNH VDD VSS vdl_bias
Xvdl UP DN PRE VBNS VBNF VBNL VBNH FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS vdl

* encoder input load on the thermometer lines
XWCT0 CT0 VSS cparasitic C=10f
XWCT1 CT1 VSS cparasitic C=10f
XWCT2 CT2 VSS cparasitic C=10f
XWCT3 CT3 VSS cparasitic C=10f
XWCT4 CT4 VSS cparasitic C=10f
XWCT5 CT5 VSS cparasitic C=10f
XWCT6 CT6 VSS cparasitic C=10f
XWFT0 FT0 VSS cparasitic C=10f
XWFT1 FT1 VSS cparasitic C=10f
XWFT2 FT2 VSS cparasitic C=10f
XWFT3 FT3 VSS cparasitic C=10f
XWFT4 FT4 VSS cparasitic C=10f
XWFT5 FT5 VSS cparasitic C=10f
XWFT6 FT6 VSS cparasitic C=10f
XWFT7 FT7 VSS cparasitic C=10f
XWFT8 FT8 VSS cparasitic C=10f
XWFT9 FT9 VSS cparasitic C=10f
XWFT10 FT10 VSS cparasitic C=10f
XWFT11 FT11 VSS cparasitic C=10f
XWFT12 FT12 VSS cparasitic C=10f
XWFT13 FT13 VSS cparasitic C=10f
XWFT14 FT14 VSS cparasitic C=10f
XWFT15 FT15 VSS cparasitic C=10f
XWFT16 FT16 VSS cparasitic C=10f
XWFT17 FT17 VSS cparasitic C=10f
XWFT18 FT18 VSS cparasitic C=10f
XWFT19 FT19 VSS cparasitic C=10f
XWFT20 FT20 VSS cparasitic C=10f
XWFT21 FT21 VSS cparasitic C=10f
XWFT22 FT22 VSS cparasitic C=10f
XWFT23 FT23 VSS cparasitic C=10f
XWFT24 FT24 VSS cparasitic C=10f
XWFT25 FT25 VSS cparasitic C=10f
XWFT26 FT26 VSS cparasitic C=10f
XWFT27 FT27 VSS cparasitic C=10f
XWFT28 FT28 VSS cparasitic C=10f
XWFT29 FT29 VSS cparasitic C=10f
XWFT30 FT30 VSS cparasitic C=10f
XWFT31 FT31 VSS cparasitic C=10f
XWFT32 FT32 VSS cparasitic C=10f
XWFT33 FT33 VSS cparasitic C=10f
XWFT34 FT34 VSS cparasitic C=10f
XWFT35 FT35 VSS cparasitic C=10f
XWFT36 FT36 VSS cparasitic C=10f
XWFT37 FT37 VSS cparasitic C=10f
XWFT38 FT38 VSS cparasitic C=10f
XWFT39 FT39 VSS cparasitic C=10f
XWFT40 FT40 VSS cparasitic C=10f
XWFT41 FT41 VSS cparasitic C=10f
XWFT42 FT42 VSS cparasitic C=10f
XWFT43 FT43 VSS cparasitic C=10f
XWFT44 FT44 VSS cparasitic C=10f
XWFT45 FT45 VSS cparasitic C=10f
XWFT46 FT46 VSS cparasitic C=10f
XWFT47 FT47 VSS cparasitic C=10f
.ends miyo_core
