opamp_lg: differential and common-mode loop gain of the subtractor's op-amp in its amplify configuration, coarse codes 3 and 4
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

* input at the selected tap, 0.65 V in odd conversions (code 4) and 0.55 V in even ones
* (code 3): zero residue, so the transient ends where the operating point sits. Both change
* after EN falls, and the ac runs take the first level.
VIN vin_src 0 PULSE(0.65 0.55 49n 100p 100p 49.9n 100n)
RVIN vin_src vin 50
XBOOT vin vs phs vdd 0 bootsw

* DAC source of the amplify phase: CT3 high selects the 0.65 V tap (code 4), low the 0.55 V tap
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
VCT ct_src 0 {vdd}
RCT ct_src ct 50
VCT3 ct3_src 0 PULSE({vdd} 0 49n 100p 100p 49.9n 100n)
RCT3 ct3_src ct3 50
XDAC ct ct ct ct3 0 0 0 en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd 0 dac_sel

* phases through 50 ohm, 100 ps edges; each starts at its amplify-phase level, which the
* operating points of the ac runs take, so the first conversion is a warm-up. PHR and EN fall
* apart from PHE's rise, as in the converter. Every edge comes 1 ns late: an edge at t = 0
* stopped the transient at its first step ('timestep too small' at VBN) at some corners.
VPE phe_src 0 PULSE(0 {vdd} 1n 100p 100p 9.275n 50n)
VPS phs_src 0 PULSE(0 {vdd} 1.4n 100p 100p 9.3n 50n)
VPR phr_src 0 PULSE({vdd} 0 50.9n 100p 100p 10.2n 50n)
VEN en_src 0 PULSE({vdd} 0 47.875n 100p 100p 21.775n 50n)
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
REN en_src en 50

* subtractor as in sub, with the differential break at the op-amp inputs and the common-mode
* break at CMC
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

* differential break: series voltage and shunt current injection at the same point (the
* op-amp's own input pins load it), so the loop stays closed and the pair's real input impedance
* is in the measurement
VZP ainn sump dc 0 ac 0
VZN ainp sumn dc 0 ac 0
IZP 0 ainn dc 0 ac 0
IZN 0 ainp dc 0 ac 0

* common-mode break: shorted (R 1m) in the transient; in its ac run 1 MH keeps the DC and 1 F
* injects. Keep the choke near 1 MH: at 1 GH the L/dt terms swamp the matrix at an edge's
* breakpoint and the transient stops with 'timestep too small' at ff_hot.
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

* CMC's gates, replicated on the node that loses them at the common-mode break; the 1e15 ohm
* feed becomes 1m in that ac run only, so the transient sees the gates once. They are the
* op-amp's M11, M16 and M17 and must follow their sizes in xschem/opamp.sch.
XGC 0 gc 0 0 sg13_lv_nmos w=3.3u l=1u ng=2 m=1
XGS1 0 gc 0 0 sg13_lv_nmos w=24u l=1u ng=12 m=1
XGS2 0 gc 0 0 sg13_lv_nmos w=24u l=1u ng=12 m=1
RGC cmc gc 1e15

* a starting guess for every operating point: the outputs low are a second DC state of this bench
.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(ainp)=0.6 v(ainn)=0.6

.save v(sump) v(sumn) v(ainp) v(ainn) v(cmc) v(acmc) v(outp) v(outn) v(vbn) v(vcm) v(vdd) i(vzp) i(vzn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* 10 Gohm on every node: with the 1 Tohm of the sign-off options the operating point at ss and
* -40 C failed for some netlists, on the floating nodes of the switched capacitors and the
* sampling switch. It is far above the 30 Mohm of the summing nodes at 10 kHz, the lowest
* frequency read.
option rshunt=1e10

op
let vdd_level = v(vdd)
set vdd_level = $&vdd_level

* five conversions with the real switched-capacitor CMFB from VSHIFT's own level; CMC and the
* output common mode late in the amplify phases of the fourth (code 3) and fifth (code 4).
* Moving CMC to VBN first left no operating point at ss_cold. A 100 ps maximum step reads the
* same margins within 0.01 deg as 20 ps (ff, 1.32 V, -40 C) in half the time; the edges are
* breakpoints. The print step stays 20 ps, which sets the first step: with 100 ps the first step
* failed at VBN at ff, 1.08 V, -40 C.
tran 20p 238.5n 0 100p
let cm_tran = (v(outp)+v(outn))/2
meas tran cmc_code3 find v(cmc) at=188n
meas tran cm_code3 find cm_tran at=188n
meas tran cmc_code4 find v(cmc) at=238n
meas tran cm_code4 find cm_tran at=238n
let cm_tran_code4_mv = 1000*cm_code4
let cm_tran_code3_mv = 1000*cm_code3
print cm_tran_code3_mv cm_tran_code4_mv
let shift_code4 = cmc_code4 - cm_code4
let shift_code3 = cmc_code3 - cm_code3
set shift_code4 = $&shift_code4
set shift_code3 = $&shift_code3

foreach code 4 3
  * the code's tap on the DAC, VIN on it, and CMC held at its own shift
  if $code = 4
    alter vshift dc = $shift_code4
  else
    alter @vct3[pulse] = [ 0 0 49n 100p 100p 49.9n 100n ]
    alter @vin[pulse] = [ 0.55 0.55 49n 100p 100p 49.9n 100n ]
    alter vshift dc = $shift_code3
  end
  op
  let out_cm_mv = 1000*(v(outp)+v(outn))/2
  echo code $code
  print out_cm_mv

  * differential loop, series voltage injection: Tv = -v(return) / v(op-amp input)
  alter vzp ac = 0.5
  alter vzn ac = -0.5
  ac dec 40 10k 10g
  let tv = -(v(sump)-v(sumn))/(v(ainn)-v(ainp))
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata opamp_lg_tv_code$code tv_re tv_im
  alter vzp ac = 0
  alter vzn ac = 0

  * shunt current injection: Ti = i(into the return side) / i(into the op-amp input)
  alter izp ac = 0.5
  alter izn ac = -0.5
  ac dec 40 10k 10g
  let ireturn = i(vzp)-i(vzn)
  let ti = ireturn/(1-ireturn)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata opamp_lg_ti_code$code ti_re ti_im
  alter izp ac = 0
  alter izn ac = 0

  * common-mode loop: CMC gate driven, differential loop closed
  alter rcm 1e15
  alter ccm 1
  alter vinc ac = 1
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
  alter rcm 1m
  alter ccm 1e-30
  alter vinc ac = 0
  alter rgc 1e15
end

.endc
.end
