v2d_offset: input-referred offset of the voltage-to-delay converter in fine LSB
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

* trim at code 16, the default before trim
VT0 trim_low 0 0
VT4 trim_high 0 {vdd}
RT0 trim_low trim0 50
RT1 trim_low trim1 50
RT2 trim_low trim2 50
RT3 trim_low trim3 50
RT4 trim_high trim4 50
Xtrim iv2d trim0 trim1 trim2 trim3 trim4 ibt vdd 0 v2d_bias

* residue at 0.6 V common mode through the subtractor's output resistance; the control
* section steps the differential part
VOP op 0 0.6
VON on 0 0.6
ROP op vop 1k
RON on von 1k
XCOP vop 0 cparasitic C=200f
XCON von 0 cparasitic C=200f

* PRE and the launch edge through 50 ohm, 100 ps edges
* PRE is high at the operating point, because the latches of the lines converge only reset.
* It ends 3.1 ns before LAUNCH, as in the converter, so that its coupling has settled.
VPRE pre_src 0 PULSE({vdd} 0 0.05n 100p 100p 20n 40n)
RPRE pre_src pre 50
VLA launch_src 0 PULSE(0 {vdd} 3.15n 100p 100p 20n 40n)
RLA launch_src launch 50

Xv2d vop von ibt launch pre up dn vdd 0 v2d

* its load in the converter: the first lead stage
Xlead0 up dn u1 d1 pre vbnh vbnl vdd 0 vdl_lead

.save v(vdd) v(up) v(dn)
.options rshunt=1e9
.control
set num_threads=1
option noopiter

* measure the lead of UP over DN at zero and at +50 mV of differential input
* Each tran starts a new plot, so the results pass on in variables.
* Run 3 ns past LAUNCH: at ss_cold a sample's DN edge came after 1.65 ns
tran 20p 6.15n
meas tran supply find v(vdd) at=1n
let half = supply/2
set level = $&half
meas tran up_zero when v(up)=$&half rise=1 from=3.0n
meas tran dn_zero when v(dn)=$&half rise=1 from=3.0n
let lead = dn_zero - up_zero
set lead_zero = $&lead
set v2d_delay = $&up_zero

alter @vop[dc] = 0.625
alter @von[dc] = 0.575
tran 20p 6.15n
meas tran up_high when v(up)=$level rise=1 from=3.0n
meas tran dn_high when v(dn)=$level rise=1 from=3.0n

* refer the lead at zero to the input through the delay gain, in fine LSB (6.25 mV of residue)
let lead_zero_ps = 1e12*($lead_zero)
let kd_ps_per_mv = (1e12*(dn_high - up_high) - lead_zero_ps)/50
let offset_lsb = lead_zero_ps/(6.25*kd_ps_per_mv)
let v2d_ns = 1e9*$v2d_delay - 3.15
print offset_lsb lead_zero_ps kd_ps_per_mv v2d_ns
.endc
.end
