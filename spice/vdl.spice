* vdl: vernier delay line and delay comparators

* one stage: the cell, its comparator and the wire
.subckt vdl_stage AI BI AO BO PRE VBNA VBNB Q VDD VSS
Xcell AI BI AO BO PRE VBNA VBNB VDD VSS vdl_cell
Xcmp AO BO PRE Q VDD VSS dcmp

* wire estimates, the extracted values of the same stage drawn in the V2D (stage 3 of
* layout/v2d.tcl): 2.14 fF on each output, 0.69 fF on each starved node
XWA AO VSS cparasitic C=2.14f
XWB BO VSS cparasitic C=2.14f
* ngspice names the cell's inner nets xcell.ax and xcell.bx here, so the estimates stay out
* of the cell, whose drawn copy in the V2D carries extracted ones
XWAX xcell.ax VSS cparasitic C=0.69f
XWBX xcell.bx VSS cparasitic C=0.69f
.ends vdl_stage

* lead stage: the same, its comparator a dummy load
.subckt vdl_lead AI BI AO BO PRE VBNA VBNB VDD VSS
Xstage AI BI AO BO PRE VBNA VBNB open VDD VSS vdl_stage
.ends vdl_lead

.subckt vdl UP DN PRE VBNS VBNF VBNL VBNH FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS

* lead: UP on the fast side, starved at three vernier steps apart; nine stages, because
* three steps of current give about 2.6 steps of delay
Xlead0 UP DN u1 d1 PRE VBNH VBNL VDD VSS vdl_lead
Xlead1 u1 d1 u2 d2 PRE VBNH VBNL VDD VSS vdl_lead
Xlead2 u2 d2 u3 d3 PRE VBNH VBNL VDD VSS vdl_lead
Xlead3 u3 d3 u4 d4 PRE VBNH VBNL VDD VSS vdl_lead
Xlead4 u4 d4 u5 d5 PRE VBNH VBNL VDD VSS vdl_lead
Xlead5 u5 d5 u6 d6 PRE VBNH VBNL VDD VSS vdl_lead
Xlead6 u6 d6 u7 d7 PRE VBNH VBNL VDD VSS vdl_lead
Xlead7 u7 d7 u8 d8 PRE VBNH VBNL VDD VSS vdl_lead
Xlead8 u8 d8 u9 d9 PRE VBNH VBNL VDD VSS vdl_lead

* vernier: UP on the slow path, DN gains delta a stage
Xstage0 u9 d9 u10 d10 PRE VBNS VBNF FT0 VDD VSS vdl_stage
Xstage1 u10 d10 u11 d11 PRE VBNS VBNF FT1 VDD VSS vdl_stage
Xstage2 u11 d11 u12 d12 PRE VBNS VBNF FT2 VDD VSS vdl_stage
Xstage3 u12 d12 u13 d13 PRE VBNS VBNF FT3 VDD VSS vdl_stage
Xstage4 u13 d13 u14 d14 PRE VBNS VBNF FT4 VDD VSS vdl_stage
Xstage5 u14 d14 u15 d15 PRE VBNS VBNF FT5 VDD VSS vdl_stage
Xstage6 u15 d15 u16 d16 PRE VBNS VBNF FT6 VDD VSS vdl_stage
Xstage7 u16 d16 u17 d17 PRE VBNS VBNF FT7 VDD VSS vdl_stage
Xstage8 u17 d17 u18 d18 PRE VBNS VBNF FT8 VDD VSS vdl_stage
Xstage9 u18 d18 u19 d19 PRE VBNS VBNF FT9 VDD VSS vdl_stage
Xstage10 u19 d19 u20 d20 PRE VBNS VBNF FT10 VDD VSS vdl_stage
Xstage11 u20 d20 u21 d21 PRE VBNS VBNF FT11 VDD VSS vdl_stage
Xstage12 u21 d21 u22 d22 PRE VBNS VBNF FT12 VDD VSS vdl_stage
Xstage13 u22 d22 u23 d23 PRE VBNS VBNF FT13 VDD VSS vdl_stage
Xstage14 u23 d23 u24 d24 PRE VBNS VBNF FT14 VDD VSS vdl_stage
Xstage15 u24 d24 u25 d25 PRE VBNS VBNF FT15 VDD VSS vdl_stage
Xstage16 u25 d25 u26 d26 PRE VBNS VBNF FT16 VDD VSS vdl_stage
Xstage17 u26 d26 u27 d27 PRE VBNS VBNF FT17 VDD VSS vdl_stage
Xstage18 u27 d27 u28 d28 PRE VBNS VBNF FT18 VDD VSS vdl_stage
Xstage19 u28 d28 u29 d29 PRE VBNS VBNF FT19 VDD VSS vdl_stage
Xstage20 u29 d29 u30 d30 PRE VBNS VBNF FT20 VDD VSS vdl_stage
Xstage21 u30 d30 u31 d31 PRE VBNS VBNF FT21 VDD VSS vdl_stage
Xstage22 u31 d31 u32 d32 PRE VBNS VBNF FT22 VDD VSS vdl_stage
Xstage23 u32 d32 u33 d33 PRE VBNS VBNF FT23 VDD VSS vdl_stage
Xstage24 u33 d33 u34 d34 PRE VBNS VBNF FT24 VDD VSS vdl_stage
Xstage25 u34 d34 u35 d35 PRE VBNS VBNF FT25 VDD VSS vdl_stage
Xstage26 u35 d35 u36 d36 PRE VBNS VBNF FT26 VDD VSS vdl_stage
Xstage27 u36 d36 u37 d37 PRE VBNS VBNF FT27 VDD VSS vdl_stage
Xstage28 u37 d37 u38 d38 PRE VBNS VBNF FT28 VDD VSS vdl_stage
Xstage29 u38 d38 u39 d39 PRE VBNS VBNF FT29 VDD VSS vdl_stage
Xstage30 u39 d39 u40 d40 PRE VBNS VBNF FT30 VDD VSS vdl_stage
Xstage31 u40 d40 u41 d41 PRE VBNS VBNF FT31 VDD VSS vdl_stage
Xstage32 u41 d41 u42 d42 PRE VBNS VBNF FT32 VDD VSS vdl_stage
Xstage33 u42 d42 u43 d43 PRE VBNS VBNF FT33 VDD VSS vdl_stage
Xstage34 u43 d43 u44 d44 PRE VBNS VBNF FT34 VDD VSS vdl_stage
Xstage35 u44 d44 u45 d45 PRE VBNS VBNF FT35 VDD VSS vdl_stage
Xstage36 u45 d45 u46 d46 PRE VBNS VBNF FT36 VDD VSS vdl_stage
Xstage37 u46 d46 u47 d47 PRE VBNS VBNF FT37 VDD VSS vdl_stage
Xstage38 u47 d47 u48 d48 PRE VBNS VBNF FT38 VDD VSS vdl_stage
Xstage39 u48 d48 u49 d49 PRE VBNS VBNF FT39 VDD VSS vdl_stage
Xstage40 u49 d49 u50 d50 PRE VBNS VBNF FT40 VDD VSS vdl_stage
Xstage41 u50 d50 u51 d51 PRE VBNS VBNF FT41 VDD VSS vdl_stage
Xstage42 u51 d51 u52 d52 PRE VBNS VBNF FT42 VDD VSS vdl_stage
Xstage43 u52 d52 u53 d53 PRE VBNS VBNF FT43 VDD VSS vdl_stage
Xstage44 u53 d53 u54 d54 PRE VBNS VBNF FT44 VDD VSS vdl_stage
Xstage45 u54 d54 u55 d55 PRE VBNS VBNF FT45 VDD VSS vdl_stage
Xstage46 u55 d55 u56 d56 PRE VBNS VBNF FT46 VDD VSS vdl_stage
Xstage47 u56 d56 u57 d57 PRE VBNS VBNF FT47 VDD VSS vdl_stage
.ends vdl
