model residue: subtractor gain and offset at zero residue, with the V2D as its load, nominal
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

* input through 50 ohm and the bootstrapped switch: 0.6 V for residues of +50 and -50 mV,
* then at the taps (0.55 and 0.65 V) for two conversions of zero residue
VIN vin_src 0 PWL(0 0.6 190n 0.6 191n 0.55 240n 0.55 241n 0.65)
RVIN vin_src vin 50
XBOOT vin vs phs vdd 0 bootsw

* coarse code forced: 3 (tap 0.55 V) in even conversions, 4 (tap 0.65 V) in odd ones
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
VCT012 ct012_src 0 {vdd}
RCT012 ct012_src ct012 50
VCT3 ct3_src 0 PULSE(0 {vdd} 50.5n 100p 100p 49.9n 100n)
RCT3 ct3_src ct3 50
XDAC ct012 ct012 ct012 ct3 0 0 0 en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd 0 dac_sel

* phases through 50 ohm, 100 ps edges
VPE phe_src 0 PULSE(0 {vdd} 0 100p 100p 9.275n 50n)
VPS phs_src 0 PULSE(0 {vdd} 0.4n 100p 100p 9.3n 50n)
VPR phr_src 0 PULSE(0 {vdd} 10.2n 100p 100p 39.6n 50n)
VEN en_src 0 PULSE(0 {vdd} 18.75n 100p 100p 28.025n 50n)
VPRE pre_src 0 PULSE(0 {vdd} 25n 100p 100p 9.3n 50n)
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
REN en_src en 50
RPRE pre_src pre 50

XSUB vs vcm outp outn phe phs phr vbn vbp vdd 0 sub

* load: the V2D through its bias at trim code 16, reset by PRE; LAUNCH stays low
XTRIM iv2d 0 0 0 0 vdd ibt vdd 0 v2d_bias
XV2D outp outn ibt launch pre up dn vdd 0 v2d
VLA launch_src 0 0
RLA launch_src launch 50
XWUP up 0 cparasitic C=20f
XWDN dn 0 cparasitic C=20f

.save v(outp) v(outn) v(vs)

.control
set num_threads=1
* The figures are settled levels, so the step is ten times that of the settling bench.
tran 0.2n 300n

* conversions 2 (code 3, +50 mV) and 3 (code 4, -50 mV), then 4 and 5 with VIN at the tap;
* VS as the sample is taken and just before EN falls
let vd = v(outp)-v(outn)
meas tran vd_pos find vd at=146.5n
meas tran vs_pos_sample find v(vs) at=109.375n
meas tran vs_pos_dac find v(vs) at=146.5n
meas tran vd_neg find vd at=196.5n
meas tran vs_neg_sample find v(vs) at=159.375n
meas tran vs_neg_dac find v(vs) at=196.5n
meas tran vd_zero3 find vd at=246.5n
meas tran vs_zero3_sample find v(vs) at=209.375n
meas tran vs_zero3_dac find v(vs) at=246.5n
meas tran vd_zero4 find vd at=296.5n
meas tran vs_zero4_sample find v(vs) at=259.375n
meas tran vs_zero4_dac find v(vs) at=296.5n

.endc
.end
