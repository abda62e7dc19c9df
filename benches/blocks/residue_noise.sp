model residue_noise: output noise of the subtractor in its amplify configuration, nominal
.include ../../spice/sub.spice

* supplies, references and bias
VDD vdd 0 {vdd}
VRP refp_src 0 1.0
VRN refn_src 0 0.2
RRP refp_src refp 10
RRN refn_src refn 10
IB vdd ibias 10u
RIB vdd ibias 10meg
XBIAS ibias refp refn vcm vbn vbp iv2d vdd 0 bias

* input at the 0.55 V tap through 50 ohm; the switch is open in amplify
VIN vin_src 0 0.55 ac 1
RVIN vin_src vin 50
XBOOT vin vs phs vdd 0 bootsw

* coarse code 3: the DAC drives VS from the 0.55 V tap
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
VCT ct_src 0 {vdd}
RCT ct_src ct 50
XDAC ct ct ct 0 0 0 0 en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd 0 dac_sel

* amplify: EN and PHR high, PHE and PHS low
VPE phe_src 0 0
VPS phs_src 0 0
VPR phr_src 0 {vdd}
VEN en_src 0 {vdd}
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
REN en_src en 50

XSUB vs vcm outp outn phe phs phr vbn vbp vdd 0 sub

* load: the V2D through its bias at trim code 16, reset
XTRIM iv2d 0 0 0 0 vdd ibt vdd 0 v2d_bias
XV2D outp outn ibt launch pre up dn vdd 0 v2d
VLA launch_src 0 0
RLA launch_src launch 50
VPRE pre_src 0 {vdd}
RPRE pre_src pre 50
XWUP up 0 cparasitic C=20f
XWDN dn 0 cparasitic C=20f

* DC levels of the nodes that only capacitors reach, through 1 MH: the summing nodes at the
* outputs, and CMC where the residue bench found it settled in amplify (cmc_level)
LFP outp xsub.sump 1Meg
LFN outn xsub.sumn 1Meg
LCM xsub.cmc cmc_hold 1Meg
VCM cmc_hold 0 {cmc_level}

.nodeset v(outp)=0.6 v(outn)=0.6 v(xsub.sump)=0.6 v(xsub.sumn)=0.6
.control
set num_threads=1

* The charge frozen at the sample is not in this figure, only what the amplify phase adds.
noise v(outp, outn) vin dec 20 20k 10g
setplot noise2
let noise_v = onoise_total
print noise_v
.endc
.end
