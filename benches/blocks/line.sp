model line: edge leads along the whole vernier line at zero input, nominal
.include ../../spice/vdl.spice

* supplies, references and bias
VDD vdd 0 {vdd}
VRP refp_src 0 1.0
VRN refn_src 0 0.2
RRP refp_src refp 10
RRN refn_src refn 10
IB vdd ibias 10u
RIB vdd ibias 10meg
XBIAS ibias refp refn vcm vbn vbp iv2d vdd 0 bias
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
Xreplica vbp t7 t8 t9 t10 vbns vbnf vbnl vbnh vdd 0 vdl_bias

* trim at code 16
VT0 trim_low 0 0
VT4 trim_high 0 {vdd}
RT0 trim_low trim0 50
RT1 trim_low trim1 50
RT2 trim_low trim2 50
RT3 trim_low trim3 50
RT4 trim_high trim4 50
Xtrim iv2d trim0 trim1 trim2 trim3 trim4 ibt vdd 0 v2d_bias

* zero residue at the subtractor's output common mode through its output resistance
.param input_cm=0.6
VOP op 0 {input_cm}
VON on 0 {input_cm}
ROP op vop 1k
RON on von 1k
XCOP vop 0 cparasitic C=200f
XCON von 0 cparasitic C=200f

* PRE and the launch edge through 50 ohm, 100 ps edges
* PRE is high at the operating point, because the latches of the lines converge only reset.
* LAUNCH follows the end of PRE by 3.1 ns as in the converter: 0.1 ns later, the lead at
* zero input came out 4 steps longer.
VPRE pre_src 0 PULSE({vdd} 0 0.5n 100p 100p 30n 60n)
RPRE pre_src pre 50
VLA launch_src 0 PULSE(0 {vdd} 3.6n 100p 100p 30n 60n)
RLA launch_src launch 50

Xv2d vop von ibt launch pre up dn vdd 0 v2d

* the lead stages and the vernier, with the encoder's load
Xvdl up dn pre vbns vbnf vbnl vbnh ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31 ft32 ft33 ft34 ft35 ft36 ft37 ft38 ft39 ft40 ft41 ft42 ft43 ft44 ft45 ft46 ft47 vdd 0 vdl
XWFT0 ft0 0 cparasitic C=10f
XWFT1 ft1 0 cparasitic C=10f
XWFT2 ft2 0 cparasitic C=10f
XWFT3 ft3 0 cparasitic C=10f
XWFT4 ft4 0 cparasitic C=10f
XWFT5 ft5 0 cparasitic C=10f
XWFT6 ft6 0 cparasitic C=10f
XWFT7 ft7 0 cparasitic C=10f
XWFT8 ft8 0 cparasitic C=10f
XWFT9 ft9 0 cparasitic C=10f
XWFT10 ft10 0 cparasitic C=10f
XWFT11 ft11 0 cparasitic C=10f
XWFT12 ft12 0 cparasitic C=10f
XWFT13 ft13 0 cparasitic C=10f
XWFT14 ft14 0 cparasitic C=10f
XWFT15 ft15 0 cparasitic C=10f
XWFT16 ft16 0 cparasitic C=10f
XWFT17 ft17 0 cparasitic C=10f
XWFT18 ft18 0 cparasitic C=10f
XWFT19 ft19 0 cparasitic C=10f
XWFT20 ft20 0 cparasitic C=10f
XWFT21 ft21 0 cparasitic C=10f
XWFT22 ft22 0 cparasitic C=10f
XWFT23 ft23 0 cparasitic C=10f
XWFT24 ft24 0 cparasitic C=10f
XWFT25 ft25 0 cparasitic C=10f
XWFT26 ft26 0 cparasitic C=10f
XWFT27 ft27 0 cparasitic C=10f
XWFT28 ft28 0 cparasitic C=10f
XWFT29 ft29 0 cparasitic C=10f
XWFT30 ft30 0 cparasitic C=10f
XWFT31 ft31 0 cparasitic C=10f
XWFT32 ft32 0 cparasitic C=10f
XWFT33 ft33 0 cparasitic C=10f
XWFT34 ft34 0 cparasitic C=10f
XWFT35 ft35 0 cparasitic C=10f
XWFT36 ft36 0 cparasitic C=10f
XWFT37 ft37 0 cparasitic C=10f
XWFT38 ft38 0 cparasitic C=10f
XWFT39 ft39 0 cparasitic C=10f
XWFT40 ft40 0 cparasitic C=10f
XWFT41 ft41 0 cparasitic C=10f
XWFT42 ft42 0 cparasitic C=10f
XWFT43 ft43 0 cparasitic C=10f
XWFT44 ft44 0 cparasitic C=10f
XWFT45 ft45 0 cparasitic C=10f
XWFT46 ft46 0 cparasitic C=10f
XWFT47 ft47 0 cparasitic C=10f

.save v(vdd) v(launch) v(up) v(dn)
.save v(xvdl.u9) v(xvdl.d9) v(xvdl.u10) v(xvdl.d10) v(xvdl.u11) v(xvdl.d11) v(xvdl.u12) v(xvdl.d12) v(xvdl.u13) v(xvdl.d13)
.save v(xvdl.u14) v(xvdl.d14) v(xvdl.u15) v(xvdl.d15) v(xvdl.u16) v(xvdl.d16) v(xvdl.u17) v(xvdl.d17) v(xvdl.u18) v(xvdl.d18)
.save v(xvdl.u19) v(xvdl.d19) v(xvdl.u20) v(xvdl.d20) v(xvdl.u21) v(xvdl.d21) v(xvdl.u22) v(xvdl.d22) v(xvdl.u23) v(xvdl.d23)
.save v(xvdl.u24) v(xvdl.d24) v(xvdl.u25) v(xvdl.d25) v(xvdl.u26) v(xvdl.d26) v(xvdl.u27) v(xvdl.d27) v(xvdl.u28) v(xvdl.d28)
.save v(xvdl.u29) v(xvdl.d29) v(xvdl.u30) v(xvdl.d30) v(xvdl.u31) v(xvdl.d31) v(xvdl.u32) v(xvdl.d32) v(xvdl.u33) v(xvdl.d33)
.save v(xvdl.u34) v(xvdl.d34) v(xvdl.u35) v(xvdl.d35) v(xvdl.u36) v(xvdl.d36) v(xvdl.u37) v(xvdl.d37) v(xvdl.u38) v(xvdl.d38)
.save v(xvdl.u39) v(xvdl.d39) v(xvdl.u40) v(xvdl.d40) v(xvdl.u41) v(xvdl.d41) v(xvdl.u42) v(xvdl.d42) v(xvdl.u43) v(xvdl.d43)
.save v(xvdl.u44) v(xvdl.d44) v(xvdl.u45) v(xvdl.d45) v(xvdl.u46) v(xvdl.d46) v(xvdl.u47) v(xvdl.d47) v(xvdl.u48) v(xvdl.d48)
.save v(xvdl.u49) v(xvdl.d49) v(xvdl.u50) v(xvdl.d50) v(xvdl.u51) v(xvdl.d51) v(xvdl.u52) v(xvdl.d52) v(xvdl.u53) v(xvdl.d53)
.save v(xvdl.u54) v(xvdl.d54) v(xvdl.u55) v(xvdl.d55) v(xvdl.u56) v(xvdl.d56) v(xvdl.u57) v(xvdl.d57)
.options rshunt=1e9
.control
set num_threads=1
set filetype=binary
option noopiter

* a 10 ps step, as the V2D bench's own line deck; the last stage switches near 14 ns at tt and
* 19 ns at ss_cold
tran 10p 22n
write line.raw
.endc
.end
