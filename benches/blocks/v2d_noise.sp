model v2d_noise: noise of the voltage-to-delay converter's starve control, referred to its input, nominal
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
VOP op 0 0.6 ac 1
VON on 0 0.6
ROP op vop 1k
RON on von 1k
XCOP vop 0 cparasitic C=200f
XCON von 0 cparasitic C=200f

* PRE high and LAUNCH low: the lines rest reset, the starve mirrors carry their currents
VPRE pre_src 0 {vdd}
RPRE pre_src pre 50
VLA launch_src 0 0
RLA launch_src launch 50

Xv2d vop von ibt launch pre up dn vdd 0 v2d
Xlead0 up dn u1 d1 pre vbnh vbnl vdd 0 vdl_lead

.options rshunt=1e9
.control
set num_threads=1

* Noise at the two starve gates, divided by the gain from the differential input to them at
* 100 kHz, so noise made past their pole counts no more than it moves the gates. The band starts at
* the bin width of a 1024-point record at 20 MS/s (20 kHz) and stops at 400 MHz, because the lines
* integrate their currents over about 1.2 ns of flight.
ac lin 1 100k 100k
let gain = mag(v(xv2d.nu) - v(xv2d.nd))
noise v(xv2d.nu, xv2d.nd) vop dec 20 20k 400meg
setplot noise2
let noise_v = onoise_total/ac1.gain
print noise_v
.endc
.end
