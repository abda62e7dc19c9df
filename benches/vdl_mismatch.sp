vdl_mismatch: vernier step of single stages of the line under mismatch
.include ../spice/vdl.spice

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

* PRE and the launch edge through 50 ohm, 100 ps edges
* PRE is high at the operating point, because the latches of the line converge only reset.
VPRE pre_src 0 PULSE({vdd} 0 0.05n 100p 100p 10n 20n)
RPRE pre_src pre 50
VLA launch_src 0 PULSE(0 {vdd} 0.15n 100p 100p 10n 20n)
RLA launch_src launch 50

* vernier stages as in the line; the first one only shapes the edges
Xstage0 launch launch u1 d1 pre vbns vbnf ft0 vdd 0 vdl_stage
Xstage1 u1 d1 u2 d2 pre vbns vbnf ft1 vdd 0 vdl_stage
Xstage2 u2 d2 u3 d3 pre vbns vbnf ft2 vdd 0 vdl_stage
Xstage3 u3 d3 u4 d4 pre vbns vbnf ft3 vdd 0 vdl_stage
Xstage4 u4 d4 u5 d5 pre vbns vbnf ft4 vdd 0 vdl_stage
Xstage5 u5 d5 u6 d6 pre vbns vbnf ft5 vdd 0 vdl_stage

* encoder input load on the comparator outputs
XWFT0 ft0 0 cparasitic C=10f
XWFT1 ft1 0 cparasitic C=10f
XWFT2 ft2 0 cparasitic C=10f
XWFT3 ft3 0 cparasitic C=10f
XWFT4 ft4 0 cparasitic C=10f
XWFT5 ft5 0 cparasitic C=10f

.save v(vdd) v(u1) v(d1) v(u2) v(d2) v(u3) v(d3) v(u4) v(d4) v(u5) v(d5)
.options rshunt=1e9
.control
set num_threads=1
option noopiter
tran 10p 1.6n

* measure edge times at half supply, at the inputs of stages 1 to 4 and the output of stage 4
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran tu1 when v(u1)=$&half rise=1
meas tran td1 when v(d1)=$&half rise=1
meas tran tu2 when v(u2)=$&half rise=1
meas tran td2 when v(d2)=$&half rise=1
meas tran tu3 when v(u3)=$&half rise=1
meas tran td3 when v(d3)=$&half rise=1
meas tran tu4 when v(u4)=$&half rise=1
meas tran td4 when v(d4)=$&half rise=1
meas tran tu5 when v(u5)=$&half rise=1
meas tran td5 when v(d5)=$&half rise=1

* take each stage's step as its slow path delay less its fast path delay
let delta1_ps = 1e12*((tu2 - tu1) - (td2 - td1))
let delta_ps = 1e12*((tu3 - tu2) - (td3 - td2))
let delta3_ps = 1e12*((tu4 - tu3) - (td4 - td3))
let delta4_ps = 1e12*((tu5 - tu4) - (td5 - td4))
let delta_line_ps = 1e12*((tu5 - tu1) - (td5 - td1))/4

* estimate the part that differs from stage to stage: half the difference of two
* neighbouring steps has the same spread as one stage's own part
let delta_local_ps = (delta_ps - delta3_ps)/sqrt(2)
let stage_ps = 1e12*(tu3 - tu2)
print delta_ps delta_local_ps delta_line_ps delta1_ps delta3_ps delta4_ps stage_ps
.endc
.end
