sub_settle: subtractor settling, offset at zero residue and output common mode, with the V2D as its load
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

* input through 50 ohm and the bootstrapped switch: 0.6 V for residues of +50 and -50 mV,
* then at the taps (0.55 and 0.65 V) for two conversions of zero residue
VIN vin_src 0 PWL(0 0.6 290n 0.6 291n 0.55 340n 0.55 341n 0.65)
RVIN vin_src vin 50
XBOOT vin vs phs vdd 0 bootsw

* coarse code forced: 3 (tap 0.55 V) in odd conversions, 4 (tap 0.65 V) in even ones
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

* load: the V2D through its bias at trim code 16, reset by PRE
* LAUNCH stays low, so the value at 46.5 ns is the settled residue and not the launch kick.
XTRIM iv2d 0 0 0 0 vdd ibt vdd 0 v2d_bias
XV2D outp outn ibt launch pre up dn vdd 0 v2d
VLA launch_src 0 0
RLA launch_src launch 50
XWUP up 0 cparasitic C=20f
XWDN dn 0 cparasitic C=20f

.save v(outp) v(outn) v(vs) v(vin) v(vcm)

.control
set num_threads=1
tran 20p 400n

* conversions 5 (code 3, +50 mV) and 6 (code 4, -50 mV), after the common mode has settled from
* power-up: 15 ns after the DAC switches against the value at 46.5 ns, just before EN falls
let vd = v(outp)-v(outn)
let vcm_out = (v(outp)+v(outn))/2
meas tran vd_pos_15 find vd at=233.75n
meas tran vd_pos find vd at=246.5n
meas tran vs_pos_sample find v(vs) at=209.375n
meas tran vs_pos_dac find v(vs) at=246.5n
meas tran vd_neg_15 find vd at=283.75n
meas tran vd_neg find vd at=296.5n
meas tran vs_neg_sample find v(vs) at=259.375n
meas tran vs_neg_dac find v(vs) at=296.5n
meas tran vd_reset find vd at=259.3n

* conversions 7 (code 3) and 8 (code 4) with VIN at the selected tap
meas tran vd_zero3 find vd at=346.5n
meas tran vs_zero3_sample find v(vs) at=309.375n
meas tran vs_zero3_dac find v(vs) at=346.5n
meas tran vd_zero4 find vd at=396.5n
meas tran vs_zero4_sample find v(vs) at=359.375n
meas tran vs_zero4_dac find v(vs) at=396.5n

* output common mode, amplify and track phases of the last conversion
meas tran cm_amp find vcm_out at=396.5n
meas tran cm_track find vcm_out at=359n
meas tran vocm find v(vcm) at=396.5n

* settling error: the larger of the two residues
let err_pos_mv = 1000*abs(vd_pos_15-vd_pos)
let err_neg_mv = 1000*abs(vd_neg_15-vd_neg)
let err_mv = err_pos_mv
let vd_mv = 1000*vd_pos
let vd_ideal_mv = 2000*(vs_pos_sample-vs_pos_dac)
if err_neg_mv > err_pos_mv
  let err_mv = err_neg_mv
  let vd_mv = 1000*vd_neg
  let vd_ideal_mv = 2000*(vs_neg_sample-vs_neg_dac)
end
let vd_pos_mv = 1000*vd_pos
let vd_neg_mv = 1000*vd_neg
let reset_left_mv = 1000*vd_reset

* gain error: each residue follows one of the other sign, so memory of the last conversion shows here
let gain_err_pos_mv = 1000*abs(vd_pos-2*(vs_pos_sample-vs_pos_dac))
let gain_err_neg_mv = 1000*abs(vd_neg-2*(vs_neg_sample-vs_neg_dac))
let gain_err_mv = gain_err_pos_mv
if gain_err_neg_mv > gain_err_pos_mv
  let gain_err_mv = gain_err_neg_mv
end

* offset at zero residue, referred to the output: the output less twice the residue VS saw
let zero3_mv = 1000*(vd_zero3-2*(vs_zero3_sample-vs_zero3_dac))
let zero4_mv = 1000*(vd_zero4-2*(vs_zero4_sample-vs_zero4_dac))
let zero_offset_mv = zero3_mv
if abs(zero4_mv) > abs(zero3_mv)
  let zero_offset_mv = zero4_mv
end

* output common mode against VOCM
let cm_out_mv = 1000*cm_amp
let cm_err_mv = 1000*(cm_amp-vocm)
let cm_track_err_mv = 1000*(cm_track-vocm)

print gain_err_mv gain_err_pos_mv gain_err_neg_mv
print err_mv vd_mv vd_ideal_mv err_pos_mv err_neg_mv vd_pos_mv vd_neg_mv reset_left_mv
print zero_offset_mv zero3_mv zero4_mv
print cm_out_mv cm_err_mv cm_track_err_mv
.endc
.end
