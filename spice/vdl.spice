* vdl: vernier delay line and delay comparators
.subckt vdl UP DN VBN VBP FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS

* lead stages: the cell's slow A path carries DN, so UP gains delta a stage
* each with the dcmp input inverters as dummy loads
Xlead0 DN UP d1 u1 VBN VBP VDD VSS vdl_cell
XMdpu0 du0 u1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu0 du0 u1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd0 dd0 d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd0 dd0 d1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead1 d1 u1 d2 u2 VBN VBP VDD VSS vdl_cell
XMdpu1 du1 u2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu1 du1 u2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd1 dd1 d2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd1 dd1 d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead2 d2 u2 d3 u3 VBN VBP VDD VSS vdl_cell
XMdpu2 du2 u3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu2 du2 u3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd2 dd2 d3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd2 dd2 d3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead3 d3 u3 d4 u4 VBN VBP VDD VSS vdl_cell
XMdpu3 du3 u4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu3 du3 u4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd3 dd3 d4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd3 dd3 d4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead4 d4 u4 d5 u5 VBN VBP VDD VSS vdl_cell
XMdpu4 du4 u5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu4 du4 u5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd4 dd4 d5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd4 dd4 d5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead5 d5 u5 d6 u6 VBN VBP VDD VSS vdl_cell
XMdpu5 du5 u6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu5 du5 u6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd5 dd5 d6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd5 dd5 d6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead6 d6 u6 d7 u7 VBN VBP VDD VSS vdl_cell
XMdpu6 du6 u7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu6 du6 u7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd6 dd6 d7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd6 dd6 d7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead7 d7 u7 d8 u8 VBN VBP VDD VSS vdl_cell
XMdpu7 du7 u8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu7 du7 u8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd7 dd7 d8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd7 dd7 d8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead8 d8 u8 d9 u9 VBN VBP VDD VSS vdl_cell
XMdpu8 du8 u9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu8 du8 u9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd8 dd8 d9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd8 dd8 d9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead9 d9 u9 d10 u10 VBN VBP VDD VSS vdl_cell
XMdpu9 du9 u10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu9 du9 u10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd9 dd9 d10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd9 dd9 d10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead10 d10 u10 d11 u11 VBN VBP VDD VSS vdl_cell
XMdpu10 du10 u11 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu10 du10 u11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd10 dd10 d11 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd10 dd10 d11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead11 d11 u11 d12 u12 VBN VBP VDD VSS vdl_cell
XMdpu11 du11 u12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu11 du11 u12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd11 dd11 d12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd11 dd11 d12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead12 d12 u12 d13 u13 VBN VBP VDD VSS vdl_cell
XMdpu12 du12 u13 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu12 du12 u13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd12 dd12 d13 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd12 dd12 d13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead13 d13 u13 d14 u14 VBN VBP VDD VSS vdl_cell
XMdpu13 du13 u14 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu13 du13 u14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd13 dd13 d14 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd13 dd13 d14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead14 d14 u14 d15 u15 VBN VBP VDD VSS vdl_cell
XMdpu14 du14 u15 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu14 du14 u15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd14 dd14 d15 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd14 dd14 d15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead15 d15 u15 d16 u16 VBN VBP VDD VSS vdl_cell
XMdpu15 du15 u16 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu15 du15 u16 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd15 dd15 d16 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd15 dd15 d16 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead16 d16 u16 d17 u17 VBN VBP VDD VSS vdl_cell
XMdpu16 du16 u17 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu16 du16 u17 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd16 dd16 d17 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd16 dd16 d17 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead17 d17 u17 d18 u18 VBN VBP VDD VSS vdl_cell
XMdpu17 du17 u18 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu17 du17 u18 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd17 dd17 d18 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd17 dd17 d18 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead18 d18 u18 d19 u19 VBN VBP VDD VSS vdl_cell
XMdpu18 du18 u19 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu18 du18 u19 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd18 dd18 d19 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd18 dd18 d19 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead19 d19 u19 d20 u20 VBN VBP VDD VSS vdl_cell
XMdpu19 du19 u20 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu19 du19 u20 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd19 dd19 d20 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd19 dd19 d20 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead20 d20 u20 d21 u21 VBN VBP VDD VSS vdl_cell
XMdpu20 du20 u21 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu20 du20 u21 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd20 dd20 d21 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd20 dd20 d21 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead21 d21 u21 d22 u22 VBN VBP VDD VSS vdl_cell
XMdpu21 du21 u22 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu21 du21 u22 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd21 dd21 d22 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd21 dd21 d22 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead22 d22 u22 d23 u23 VBN VBP VDD VSS vdl_cell
XMdpu22 du22 u23 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu22 du22 u23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd22 dd22 d23 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd22 dd22 d23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlead23 d23 u23 d24 u24 VBN VBP VDD VSS vdl_cell
XMdpu23 du23 u24 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnu23 du23 u24 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpd23 dd23 d24 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdnd23 dd23 d24 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* half a step less lead, so F = 24 sits mid-code at zero residue
* (the first comparator stage gains about a step from the change of path)
XMhalf dh u24 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* comparator stages: UP takes the slow path and loses delta a stage
Xstage0 u24 d24 u25 d25 VBN VBP VDD VSS vdl_cell
Xcmp0 u25 d25 FT0 VDD VSS dcmp
Xstage1 u25 d25 u26 d26 VBN VBP VDD VSS vdl_cell
Xcmp1 u26 d26 FT1 VDD VSS dcmp
Xstage2 u26 d26 u27 d27 VBN VBP VDD VSS vdl_cell
Xcmp2 u27 d27 FT2 VDD VSS dcmp
Xstage3 u27 d27 u28 d28 VBN VBP VDD VSS vdl_cell
Xcmp3 u28 d28 FT3 VDD VSS dcmp
Xstage4 u28 d28 u29 d29 VBN VBP VDD VSS vdl_cell
Xcmp4 u29 d29 FT4 VDD VSS dcmp
Xstage5 u29 d29 u30 d30 VBN VBP VDD VSS vdl_cell
Xcmp5 u30 d30 FT5 VDD VSS dcmp
Xstage6 u30 d30 u31 d31 VBN VBP VDD VSS vdl_cell
Xcmp6 u31 d31 FT6 VDD VSS dcmp
Xstage7 u31 d31 u32 d32 VBN VBP VDD VSS vdl_cell
Xcmp7 u32 d32 FT7 VDD VSS dcmp
Xstage8 u32 d32 u33 d33 VBN VBP VDD VSS vdl_cell
Xcmp8 u33 d33 FT8 VDD VSS dcmp
Xstage9 u33 d33 u34 d34 VBN VBP VDD VSS vdl_cell
Xcmp9 u34 d34 FT9 VDD VSS dcmp
Xstage10 u34 d34 u35 d35 VBN VBP VDD VSS vdl_cell
Xcmp10 u35 d35 FT10 VDD VSS dcmp
Xstage11 u35 d35 u36 d36 VBN VBP VDD VSS vdl_cell
Xcmp11 u36 d36 FT11 VDD VSS dcmp
Xstage12 u36 d36 u37 d37 VBN VBP VDD VSS vdl_cell
Xcmp12 u37 d37 FT12 VDD VSS dcmp
Xstage13 u37 d37 u38 d38 VBN VBP VDD VSS vdl_cell
Xcmp13 u38 d38 FT13 VDD VSS dcmp
Xstage14 u38 d38 u39 d39 VBN VBP VDD VSS vdl_cell
Xcmp14 u39 d39 FT14 VDD VSS dcmp
Xstage15 u39 d39 u40 d40 VBN VBP VDD VSS vdl_cell
Xcmp15 u40 d40 FT15 VDD VSS dcmp
Xstage16 u40 d40 u41 d41 VBN VBP VDD VSS vdl_cell
Xcmp16 u41 d41 FT16 VDD VSS dcmp
Xstage17 u41 d41 u42 d42 VBN VBP VDD VSS vdl_cell
Xcmp17 u42 d42 FT17 VDD VSS dcmp
Xstage18 u42 d42 u43 d43 VBN VBP VDD VSS vdl_cell
Xcmp18 u43 d43 FT18 VDD VSS dcmp
Xstage19 u43 d43 u44 d44 VBN VBP VDD VSS vdl_cell
Xcmp19 u44 d44 FT19 VDD VSS dcmp
Xstage20 u44 d44 u45 d45 VBN VBP VDD VSS vdl_cell
Xcmp20 u45 d45 FT20 VDD VSS dcmp
Xstage21 u45 d45 u46 d46 VBN VBP VDD VSS vdl_cell
Xcmp21 u46 d46 FT21 VDD VSS dcmp
Xstage22 u46 d46 u47 d47 VBN VBP VDD VSS vdl_cell
Xcmp22 u47 d47 FT22 VDD VSS dcmp
Xstage23 u47 d47 u48 d48 VBN VBP VDD VSS vdl_cell
Xcmp23 u48 d48 FT23 VDD VSS dcmp
Xstage24 u48 d48 u49 d49 VBN VBP VDD VSS vdl_cell
Xcmp24 u49 d49 FT24 VDD VSS dcmp
Xstage25 u49 d49 u50 d50 VBN VBP VDD VSS vdl_cell
Xcmp25 u50 d50 FT25 VDD VSS dcmp
Xstage26 u50 d50 u51 d51 VBN VBP VDD VSS vdl_cell
Xcmp26 u51 d51 FT26 VDD VSS dcmp
Xstage27 u51 d51 u52 d52 VBN VBP VDD VSS vdl_cell
Xcmp27 u52 d52 FT27 VDD VSS dcmp
Xstage28 u52 d52 u53 d53 VBN VBP VDD VSS vdl_cell
Xcmp28 u53 d53 FT28 VDD VSS dcmp
Xstage29 u53 d53 u54 d54 VBN VBP VDD VSS vdl_cell
Xcmp29 u54 d54 FT29 VDD VSS dcmp
Xstage30 u54 d54 u55 d55 VBN VBP VDD VSS vdl_cell
Xcmp30 u55 d55 FT30 VDD VSS dcmp
Xstage31 u55 d55 u56 d56 VBN VBP VDD VSS vdl_cell
Xcmp31 u56 d56 FT31 VDD VSS dcmp
Xstage32 u56 d56 u57 d57 VBN VBP VDD VSS vdl_cell
Xcmp32 u57 d57 FT32 VDD VSS dcmp
Xstage33 u57 d57 u58 d58 VBN VBP VDD VSS vdl_cell
Xcmp33 u58 d58 FT33 VDD VSS dcmp
Xstage34 u58 d58 u59 d59 VBN VBP VDD VSS vdl_cell
Xcmp34 u59 d59 FT34 VDD VSS dcmp
Xstage35 u59 d59 u60 d60 VBN VBP VDD VSS vdl_cell
Xcmp35 u60 d60 FT35 VDD VSS dcmp
Xstage36 u60 d60 u61 d61 VBN VBP VDD VSS vdl_cell
Xcmp36 u61 d61 FT36 VDD VSS dcmp
Xstage37 u61 d61 u62 d62 VBN VBP VDD VSS vdl_cell
Xcmp37 u62 d62 FT37 VDD VSS dcmp
Xstage38 u62 d62 u63 d63 VBN VBP VDD VSS vdl_cell
Xcmp38 u63 d63 FT38 VDD VSS dcmp
Xstage39 u63 d63 u64 d64 VBN VBP VDD VSS vdl_cell
Xcmp39 u64 d64 FT39 VDD VSS dcmp
Xstage40 u64 d64 u65 d65 VBN VBP VDD VSS vdl_cell
Xcmp40 u65 d65 FT40 VDD VSS dcmp
Xstage41 u65 d65 u66 d66 VBN VBP VDD VSS vdl_cell
Xcmp41 u66 d66 FT41 VDD VSS dcmp
Xstage42 u66 d66 u67 d67 VBN VBP VDD VSS vdl_cell
Xcmp42 u67 d67 FT42 VDD VSS dcmp
Xstage43 u67 d67 u68 d68 VBN VBP VDD VSS vdl_cell
Xcmp43 u68 d68 FT43 VDD VSS dcmp
Xstage44 u68 d68 u69 d69 VBN VBP VDD VSS vdl_cell
Xcmp44 u69 d69 FT44 VDD VSS dcmp
Xstage45 u69 d69 u70 d70 VBN VBP VDD VSS vdl_cell
Xcmp45 u70 d70 FT45 VDD VSS dcmp
Xstage46 u70 d70 u71 d71 VBN VBP VDD VSS vdl_cell
Xcmp46 u71 d71 FT46 VDD VSS dcmp
Xstage47 u71 d71 u72 d72 VBN VBP VDD VSS vdl_cell
Xcmp47 u72 d72 FT47 VDD VSS dcmp

* wire between neighbouring stages, about 20 um
XCu1 u1 VSS cparasitic C=1f
XCd1 d1 VSS cparasitic C=1f
XCu2 u2 VSS cparasitic C=1f
XCd2 d2 VSS cparasitic C=1f
XCu3 u3 VSS cparasitic C=1f
XCd3 d3 VSS cparasitic C=1f
XCu4 u4 VSS cparasitic C=1f
XCd4 d4 VSS cparasitic C=1f
XCu5 u5 VSS cparasitic C=1f
XCd5 d5 VSS cparasitic C=1f
XCu6 u6 VSS cparasitic C=1f
XCd6 d6 VSS cparasitic C=1f
XCu7 u7 VSS cparasitic C=1f
XCd7 d7 VSS cparasitic C=1f
XCu8 u8 VSS cparasitic C=1f
XCd8 d8 VSS cparasitic C=1f
XCu9 u9 VSS cparasitic C=1f
XCd9 d9 VSS cparasitic C=1f
XCu10 u10 VSS cparasitic C=1f
XCd10 d10 VSS cparasitic C=1f
XCu11 u11 VSS cparasitic C=1f
XCd11 d11 VSS cparasitic C=1f
XCu12 u12 VSS cparasitic C=1f
XCd12 d12 VSS cparasitic C=1f
XCu13 u13 VSS cparasitic C=1f
XCd13 d13 VSS cparasitic C=1f
XCu14 u14 VSS cparasitic C=1f
XCd14 d14 VSS cparasitic C=1f
XCu15 u15 VSS cparasitic C=1f
XCd15 d15 VSS cparasitic C=1f
XCu16 u16 VSS cparasitic C=1f
XCd16 d16 VSS cparasitic C=1f
XCu17 u17 VSS cparasitic C=1f
XCd17 d17 VSS cparasitic C=1f
XCu18 u18 VSS cparasitic C=1f
XCd18 d18 VSS cparasitic C=1f
XCu19 u19 VSS cparasitic C=1f
XCd19 d19 VSS cparasitic C=1f
XCu20 u20 VSS cparasitic C=1f
XCd20 d20 VSS cparasitic C=1f
XCu21 u21 VSS cparasitic C=1f
XCd21 d21 VSS cparasitic C=1f
XCu22 u22 VSS cparasitic C=1f
XCd22 d22 VSS cparasitic C=1f
XCu23 u23 VSS cparasitic C=1f
XCd23 d23 VSS cparasitic C=1f
XCu24 u24 VSS cparasitic C=1f
XCd24 d24 VSS cparasitic C=1f
XCu25 u25 VSS cparasitic C=1f
XCd25 d25 VSS cparasitic C=1f
XCu26 u26 VSS cparasitic C=1f
XCd26 d26 VSS cparasitic C=1f
XCu27 u27 VSS cparasitic C=1f
XCd27 d27 VSS cparasitic C=1f
XCu28 u28 VSS cparasitic C=1f
XCd28 d28 VSS cparasitic C=1f
XCu29 u29 VSS cparasitic C=1f
XCd29 d29 VSS cparasitic C=1f
XCu30 u30 VSS cparasitic C=1f
XCd30 d30 VSS cparasitic C=1f
XCu31 u31 VSS cparasitic C=1f
XCd31 d31 VSS cparasitic C=1f
XCu32 u32 VSS cparasitic C=1f
XCd32 d32 VSS cparasitic C=1f
XCu33 u33 VSS cparasitic C=1f
XCd33 d33 VSS cparasitic C=1f
XCu34 u34 VSS cparasitic C=1f
XCd34 d34 VSS cparasitic C=1f
XCu35 u35 VSS cparasitic C=1f
XCd35 d35 VSS cparasitic C=1f
XCu36 u36 VSS cparasitic C=1f
XCd36 d36 VSS cparasitic C=1f
XCu37 u37 VSS cparasitic C=1f
XCd37 d37 VSS cparasitic C=1f
XCu38 u38 VSS cparasitic C=1f
XCd38 d38 VSS cparasitic C=1f
XCu39 u39 VSS cparasitic C=1f
XCd39 d39 VSS cparasitic C=1f
XCu40 u40 VSS cparasitic C=1f
XCd40 d40 VSS cparasitic C=1f
XCu41 u41 VSS cparasitic C=1f
XCd41 d41 VSS cparasitic C=1f
XCu42 u42 VSS cparasitic C=1f
XCd42 d42 VSS cparasitic C=1f
XCu43 u43 VSS cparasitic C=1f
XCd43 d43 VSS cparasitic C=1f
XCu44 u44 VSS cparasitic C=1f
XCd44 d44 VSS cparasitic C=1f
XCu45 u45 VSS cparasitic C=1f
XCd45 d45 VSS cparasitic C=1f
XCu46 u46 VSS cparasitic C=1f
XCd46 d46 VSS cparasitic C=1f
XCu47 u47 VSS cparasitic C=1f
XCd47 d47 VSS cparasitic C=1f
XCu48 u48 VSS cparasitic C=1f
XCd48 d48 VSS cparasitic C=1f
XCu49 u49 VSS cparasitic C=1f
XCd49 d49 VSS cparasitic C=1f
XCu50 u50 VSS cparasitic C=1f
XCd50 d50 VSS cparasitic C=1f
XCu51 u51 VSS cparasitic C=1f
XCd51 d51 VSS cparasitic C=1f
XCu52 u52 VSS cparasitic C=1f
XCd52 d52 VSS cparasitic C=1f
XCu53 u53 VSS cparasitic C=1f
XCd53 d53 VSS cparasitic C=1f
XCu54 u54 VSS cparasitic C=1f
XCd54 d54 VSS cparasitic C=1f
XCu55 u55 VSS cparasitic C=1f
XCd55 d55 VSS cparasitic C=1f
XCu56 u56 VSS cparasitic C=1f
XCd56 d56 VSS cparasitic C=1f
XCu57 u57 VSS cparasitic C=1f
XCd57 d57 VSS cparasitic C=1f
XCu58 u58 VSS cparasitic C=1f
XCd58 d58 VSS cparasitic C=1f
XCu59 u59 VSS cparasitic C=1f
XCd59 d59 VSS cparasitic C=1f
XCu60 u60 VSS cparasitic C=1f
XCd60 d60 VSS cparasitic C=1f
XCu61 u61 VSS cparasitic C=1f
XCd61 d61 VSS cparasitic C=1f
XCu62 u62 VSS cparasitic C=1f
XCd62 d62 VSS cparasitic C=1f
XCu63 u63 VSS cparasitic C=1f
XCd63 d63 VSS cparasitic C=1f
XCu64 u64 VSS cparasitic C=1f
XCd64 d64 VSS cparasitic C=1f
XCu65 u65 VSS cparasitic C=1f
XCd65 d65 VSS cparasitic C=1f
XCu66 u66 VSS cparasitic C=1f
XCd66 d66 VSS cparasitic C=1f
XCu67 u67 VSS cparasitic C=1f
XCd67 d67 VSS cparasitic C=1f
XCu68 u68 VSS cparasitic C=1f
XCd68 d68 VSS cparasitic C=1f
XCu69 u69 VSS cparasitic C=1f
XCd69 d69 VSS cparasitic C=1f
XCu70 u70 VSS cparasitic C=1f
XCd70 d70 VSS cparasitic C=1f
XCu71 u71 VSS cparasitic C=1f
XCd71 d71 VSS cparasitic C=1f
XCu72 u72 VSS cparasitic C=1f
XCd72 d72 VSS cparasitic C=1f
.ends vdl
