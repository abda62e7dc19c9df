opamp_lg: differential and common-mode loop gain of the subtractor's op-amp in its amplify and reset configurations

* supplies, references and bias
VDD vdd 0 {vdd}
VRP refp_src 0 1.0
VRN refn_src 0 0.2
RRP refp_src refp 10
RRN refn_src refn 10
IB vdd ibias 10u
RIB vdd ibias 10meg
XBIAS ibias refp refn vcm vbn vbp iv2d vdd 0 bias

* DAC source of the amplify phase: code 3 selects the 0.55 V tap
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
VCT0 ct0 0 {vdd}
VCT1 ct1 0 {vdd}
VCT2 ct2 0 {vdd}
VEN en 0 {vdd}
XDAC ct0 ct1 ct2 0 0 0 0 en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd 0 dac_sel

* amplify phase: reset open, Cb refreshing
VPHE phe 0 0
VPHS phs 0 0
VPHR phr 0 {vdd}

* feedback network as in the subtractor
XCSP1 sump vs cap_cmim w=10.45u l=10.45u m=1
XCSP2 sump vs cap_cmim w=10.45u l=10.45u m=1
XCSN1 sumn csb cap_cmim w=10.45u l=10.45u m=1
XCSN2 sumn csb cap_cmim w=10.45u l=10.45u m=1
XRSB csb 0 0 rppd w=4u l=2u m=1 b=0
XCFP sump outp cap_cmim w=10.45u l=10.45u m=1
XCFN sumn outn cap_cmim w=10.45u l=10.45u m=1
XMRP sump phe outp 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMRN sumn phe outn 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMD sump phe sumn 0 sg13_lv_nmos w=4.5u l=0.5u ng=2 m=1
XPSP sump 0 cparasitic C=15f
XPSN sumn 0 cparasitic C=15f
XPOP outp 0 cparasitic C=30f
XPON outn 0 cparasitic C=30f
XPVS vs 0 cparasitic C=10f
XAMP ainp ainn outp outn acmc vbn vbp vcm vdd 0 opamp
XCMFB outp outn vcm cmc phs phr vbn vdd 0 cmfb

* V2D input pair stand-in, with wiring
XV2DP 0 outp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XV2DN 0 outn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* the amplifier's input and CMC gates, replicated on the nodes that lose them at the break
XGP 0 sump 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XGN 0 sumn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XGC 0 cmc 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
XGS1 0 cmc 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1
XGS2 0 cmc 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1

* break instruments: 1 GH closes each loop at DC only, 1 F injects
LDP outp sump 1G
LDN outn sumn 1G
LIP sump ainn 1G
LIN sumn ainp 1G
RIP sump ainn 1e15
RIN sumn ainp 1e15
CIP ainn injp 1
CIN ainp injn 1
VINP injp 0 dc 0 ac 0.5
VINN injn 0 dc 0 ac -0.5
LCM cmc acmc 1G
RCM cmc acmc 1m
CCM acmc injc 1e-30
VINC injc 0 dc 0 ac 0

* DC state the switched-capacitor CMFB settles to (CMC = VB + output CM - VOCM), bounded, fed through 1 GH
ECMDC cmdc 0 vol='v(vbn)+0.3*tanh(((v(outp)+v(outn))/2-v(vcm))/0.3)'
LCMDC cmdc cmc 1G

* a starting guess for every operating point: the outputs low are a second DC state of this bench
.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(ainp)=0.6 v(ainn)=0.6
.save v(sump) v(sumn) v(ainp) v(ainn) v(cmc) v(acmc) v(outp) v(outn) v(vdd)
.control
set num_threads=1
op
let out_cm_mv = 1000*(v(outp)+v(outn))/2
print out_cm_mv

* differential loop: inputs driven, common-mode loop closed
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
ac dec 40 10k 10g
let lgc = -v(cmc)/v(acmc)
let lgc_db = db(lgc)
let lgc_deg = 180/pi*cph(lgc)
meas ac cm_dc_loop_gain_db find lgc_db at=10k
meas ac cm_ugf_hz when lgc_db=0
meas ac lgc_deg_ugf find lgc_deg at=cm_ugf_hz
let cm_pm_deg = 180+lgc_deg_ugf
print cm_pm_deg

* reset configuration: divider switches on, Cb on the outputs; differential loop again
op
let vdd_level = v(vdd)
alter @vphe[dc] = vdd_level
alter @vphs[dc] = vdd_level
alter vphr dc = 0
alter vinc ac=0
alter rcm 1m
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
