sub_settle: subtractor output error 15 ns after the DAC switches, residues of +50 and -50 mV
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

* input through 50 ohm and the bootstrapped switch
VIN vin_src 0 0.6
RIN vin_src vin 50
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
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
REN en_src en 50

XSUB vs vcm outp outn phe phs phr vbn vbp vdd 0 sub

* V2D input pair stand-in
XV2DP 0 outp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XV2DN 0 outn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

.save v(outp) v(outn) v(vs) v(vin)

.control
set num_threads=1
tran 20p 300n

* conversions 5 (code 3) and 6 (code 4), after the common mode has settled from power-up
let vd = v(outp)-v(outn)
meas tran vd_pos_15 find vd at=233.75n
meas tran vd_pos find vd at=237.5n
meas tran vs_pos_sample find v(vs) at=209.375n
meas tran vs_pos_dac find v(vs) at=237.5n
meas tran vd_neg_15 find vd at=283.75n
meas tran vd_neg find vd at=287.5n
meas tran vs_neg_sample find v(vs) at=259.375n
meas tran vs_neg_dac find v(vs) at=287.5n
let vcm_out = (v(outp)+v(outn))/2
meas tran cm_out find vcm_out at=287.5n
meas tran vd_reset find vd at=259.3n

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
let cm_out_mv = 1000*cm_out
let reset_left_mv = 1000*vd_reset
* each residue follows one of the other sign, so memory of the last conversion shows here
let gain_err_pos_mv = 1000*abs(vd_pos-2*(vs_pos_sample-vs_pos_dac))
let gain_err_neg_mv = 1000*abs(vd_neg-2*(vs_neg_sample-vs_neg_dac))
let gain_err_mv = gain_err_pos_mv
if gain_err_neg_mv > gain_err_pos_mv
  let gain_err_mv = gain_err_neg_mv
end
print gain_err_mv gain_err_pos_mv gain_err_neg_mv
print err_mv vd_mv vd_ideal_mv err_pos_mv err_neg_mv vd_pos_mv vd_neg_mv cm_out_mv reset_left_mv
.endc
.end
