model v2d_lead: lead of the voltage-to-delay converter at zero input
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

* zero residue at 0.6 V through the subtractor's output resistance
VOP op 0 0.6
VON on 0 0.6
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

* its load in the converter: the first two lead stages
Xlead0 up dn u1 d1 pre vbnh vbnl vdd 0 vdl_lead
Xlead1 u1 d1 u2 d2 pre vbnh vbnl vdd 0 vdl_lead

.save v(vdd) v(launch) v(up) v(dn)
.options rshunt=1e9
.control
set num_threads=1
option noopiter

* a 5 ps step: the V2D's starved edges move with a coarser one
tran 5p 6n
meas tran supply find v(vdd) at=0.1n
let half = supply/2
meas tran t_up when v(up)=$&half rise=1
meas tran t_dn when v(dn)=$&half rise=1
let v2d_lead_ps = 1e12*(t_dn - t_up)
print v2d_lead_ps
.endc
.end
