opamp_lg: differential and common-mode loop gain of the subtractor's op-amp in its amplify and reset configurations
.include ../spice/sub.spice

* supplies, references and bias
VDD vdd 0 {vdd}
VRP refp_src 0 1.0
VRN refn_src 0 0.2
RRP refp_src refp 10
RRN refn_src refn 10
IB vdd ibias 10u
RIB vdd ibias 10meg
XBIAS ibias refp refn vcm vbn vbp iv2d vdd 0 bias

* input at the 0.55 V tap: zero residue, so the transient ends where the operating point sits
VIN vin_src 0 0.55
RVIN vin_src vin 50
XBOOT vin vs phs vdd 0 bootsw

* DAC source of the amplify phase: code 3 selects the 0.55 V tap
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
VCT ct_src 0 {vdd}
RCT ct_src ct 50
XDAC ct ct ct 0 0 0 0 en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd 0 dac_sel

* phases through 50 ohm, 100 ps edges; each starts at its amplify-phase level, which the
* operating points of the ac runs take, so the first conversion is a warm-up. PHR and EN fall
* apart from PHE's rise, as in the converter.
VPE phe_src 0 PULSE(0 {vdd} 0 100p 100p 9.275n 50n)
VPS phs_src 0 PULSE(0 {vdd} 0.4n 100p 100p 9.3n 50n)
VPR phr_src 0 PULSE({vdd} 0 49.9n 100p 100p 10.2n 50n)
VEN en_src 0 PULSE({vdd} 0 46.875n 100p 100p 21.775n 50n)
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
REN en_src en 50

* subtractor as in sub, opened at the op-amp inputs and at CMC
XNET vs sump sumn outp outn phe 0 sub_net
XAMP ainp ainn outp outn acmc vbn vbp vcm vdd 0 opamp
XCMFB outp outn vcm cmc phs phr vbn vdd 0 cmfb

* load: the V2D through its bias, launch and reset idle
XTRIM iv2d 0 0 0 0 vdd ibt vdd 0 v2d_bias
XV2D outp outn ibt launch pre up dn vdd 0 v2d
VLA launch_src 0 0
RLA launch_src launch 50
VPRE pre_src 0 0
RPRE pre_src pre 50
XWUP up 0 cparasitic C=20f
XWDN dn 0 cparasitic C=20f

* breaks: shorted (R 1m) in the transient; in the ac runs 1 MH keeps the DC and 1 F injects.
* Keep the chokes near 1 MH: at 1 GH the L/dt terms swamp the matrix at an edge's breakpoint
* and the transient stops with 'timestep too small' at ff_hot.
LIP sump ainn 1Meg
LIN sumn ainp 1Meg
RIP sump ainn 1m
RIN sumn ainp 1m
CIP ainn injp 1e-30
CIN ainp injn 1e-30
VINP injp 0 dc 0 ac 0
VINN injn 0 dc 0 ac 0
LCM cmc acmc 1Meg
RCM cmc acmc 1m
CCM acmc injc 1e-30
VINC injc 0 dc 0 ac 0

* DC levels of the floating nodes, through 1 MH: the summing nodes at the outputs, as the
* reset leaves them, and CMC at the output common mode plus the shift the transient found, so the
* operating point keeps the transient's output common mode. A CMC held fixed instead leaves the
* output common mode at a rail, or in the state with the outputs low.
LDP outp sump 1Meg
LDN outn sumn 1Meg
LOP outp ocm 1Meg
LON outn ocm 1Meg
VSHIFT hold ocm -0.17
LHOLD hold cmc 1Meg

* the amplifier's input and CMC gates, replicated on the nodes that lose them at the break;
* their 1e15 ohm feeds become 1m in the ac runs only, so the transient sees the gates once
XGP 0 gp 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XGN 0 gn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XGC 0 gc 0 0 sg13_lv_nmos w=3.3u l=1u ng=2 m=1
XGS1 0 gc 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1
XGS2 0 gc 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1
RGP sump gp 1e15
RGN sumn gn 1e15
RGC cmc gc 1e15

* a starting guess for every operating point: the outputs low are a second DC state of this bench
.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(ainp)=0.6 v(ainn)=0.6

.save v(sump) v(sumn) v(ainp) v(ainn) v(cmc) v(acmc) v(outp) v(outn) v(vbn) v(vcm) v(vdd)
.control
set num_threads=1

* start from VSHIFT's own level; the five conversions bring CMC to its working point.
* Moving CMC to VBN first left no operating point at ss_cold.
op
let vdd_level = v(vdd)
set vdd_level = $&vdd_level

* five conversions with the real switched-capacitor CMFB; CMC late in the fifth amplify phase
tran 20p 237.5n
meas tran cmc_amp find v(cmc) at=237n
let cm_tran = (v(outp)+v(outn))/2
meas tran cm_tran_v find cm_tran at=237n
let cm_tran_mv = 1000*cm_tran_v
let shift = cmc_amp - cm_tran_v
print cm_tran_mv
alter vshift dc = $&shift
alter rgp 1m
alter rgn 1m

* differential loop: inputs driven, common-mode loop closed
alter rip 1e15
alter rin 1e15
alter cip 1
alter cin 1
alter vinp ac=0.5
alter vinn ac=-0.5
op
let out_cm_mv = 1000*(v(outp)+v(outn))/2
print out_cm_mv
ac dec 40 10k 10g
let lg = -(v(sump)-v(sumn))/(v(ainn)-v(ainp))
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
meas ac dc_loop_gain_db find lg_db at=10k
meas ac ugf_hz when lg_db=0
meas ac lg_deg_ugf find lg_deg at=ugf_hz
let pm_deg = 180+lg_deg_ugf
print pm_deg

* common-mode loop: CMC gate driven, differential loop closed
alter cip 1e-30
alter cin 1e-30
alter rip 1m
alter rin 1m
alter vinp ac=0
alter vinn ac=0
alter rcm 1e15
alter ccm 1
alter vinc ac=1
alter rgc 1m
ac dec 40 10k 10g
let lgc = -v(cmc)/v(acmc)
let lgc_db = db(lgc)
let lgc_deg = 180/pi*cph(lgc)
meas ac cm_dc_loop_gain_db find lgc_db at=10k
meas ac cm_ugf_hz when lgc_db=0
meas ac lgc_deg_ugf find lgc_deg at=cm_ugf_hz
let cm_pm_deg = 180+lgc_deg_ugf
print cm_pm_deg

* reset configuration: reset switches on, Cb on the outputs; differential loop again
alter @vpe[pulse] = [ $vdd_level $vdd_level 0 100p 100p 9.275n 50n ]
alter @vps[pulse] = [ $vdd_level $vdd_level 0 100p 100p 9.3n 50n ]
alter @vpr[pulse] = [ 0 0 0 100p 100p 10.1n 50n ]
alter vinc ac=0
alter rcm 1m
alter rgc 1e15
alter ccm 1e-30
alter cip 1
alter cin 1
alter rip 1e15
alter rin 1e15
alter vinp ac=0.5
alter vinn ac=-0.5
ac dec 40 10k 10g
let lgr = -(v(sump)-v(sumn))/(v(ainn)-v(ainp))
let lgr_db = db(lgr)
let lgr_deg = 180/pi*cph(lgr)
meas ac reset_dc_loop_gain_db find lgr_db at=10k
meas ac reset_ugf_hz when lgr_db=0
meas ac lgr_deg_ugf find lgr_deg at=reset_ugf_hz
let reset_pm_deg = 180+lgr_deg_ugf
print reset_pm_deg
.endc
.end
