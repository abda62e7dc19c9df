cmp_offset: input offsets of the coarse comparators at T2, T8 and T14, each found by a binary search over conversions
.include ../spice/cmp.spice

* supplies, references and bias
VDD vdd 0 {vdd}
VRP refp_src 0 1.0
VRN refn_src 0 0.2
RRP refp_src refp 10
RRN refn_src refn 10
* wiring to the ladder's ends; without it one mismatch sample stopped with 'timestep too small' at refp
XWRP refp 0 cparasitic C=200f
XWRN refn 0 cparasitic C=200f
IB vdd ibias 10u
RIB vdd ibias 10meg
XBIAS ibias refp refn vcm vbn vbp iv2d vdd 0 bias
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* phases through 50 ohm, 100 ps edges
VPE phe_src 0 PULSE(0 {vdd} 0 100p 100p 9.275n 50n)
VPS phs_src 0 PULSE(0 {vdd} 0.4n 100p 100p 9.3n 50n)
VPR phr_src 0 PULSE(0 {vdd} 10.2n 100p 100p 39.6n 50n)
VST stb_src 0 PULSE(0 {vdd} 15.625n 100p 100p 34.175n 50n)
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
RST stb_src stb 50

* search window: after each decision VIN moves by a step that halves every conversion
VWIN win 0 PULSE(0 1 20n 100p 100p 4.8n 50n)

* comparator at T2: its own input, sampling switch and VS load (Cs+ and the other six Cc)
BSTEP2 0 est2 I=1p*16m*pow(2, -floor(time/50n))/4.9n*v(win)*(v(q2) > 0.5*{vdd} ? -1 : 1)
CEST2 est2 0 1p
REST2 est2 0 1e12
BVIN2 vin2_src 0 V=0.3+v(est2)
RVIN2 vin2_src vin2 50
Xboot2 vin2 vs2 phs vdd 0 bootsw
XCS2 vs2 0 cap_cmim w=14.8u l=14.8u m=1
XCO2 vs2 0 cap_cmim w=28.2u l=28.2u m=1
XPV2 vs2 0 cparasitic C=30f
Xcmp2 vs2 t2 q2 qb2 phs phe phr stb vcm vbn vdd 0 cmp
* the next stage: a latch input of the logic
XLQ2 qn2 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XLN2 qn2 q2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* comparator at T8: its own input, sampling switch and VS load (Cs+ and the other six Cc)
BSTEP8 0 est8 I=1p*16m*pow(2, -floor(time/50n))/4.9n*v(win)*(v(q8) > 0.5*{vdd} ? -1 : 1)
CEST8 est8 0 1p
REST8 est8 0 1e12
BVIN8 vin8_src 0 V=0.6+v(est8)
RVIN8 vin8_src vin8 50
Xboot8 vin8 vs8 phs vdd 0 bootsw
XCS8 vs8 0 cap_cmim w=14.8u l=14.8u m=1
XCO8 vs8 0 cap_cmim w=28.2u l=28.2u m=1
XPV8 vs8 0 cparasitic C=30f
Xcmp8 vs8 t8 q8 qb8 phs phe phr stb vcm vbn vdd 0 cmp
* the next stage: a latch input of the logic
XLQ8 qn8 q8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XLN8 qn8 q8 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* comparator at T14: its own input, sampling switch and VS load (Cs+ and the other six Cc)
BSTEP14 0 est14 I=1p*16m*pow(2, -floor(time/50n))/4.9n*v(win)*(v(q14) > 0.5*{vdd} ? -1 : 1)
CEST14 est14 0 1p
REST14 est14 0 1e12
BVIN14 vin14_src 0 V=0.9+v(est14)
RVIN14 vin14_src vin14 50
Xboot14 vin14 vs14 phs vdd 0 bootsw
XCS14 vs14 0 cap_cmim w=14.8u l=14.8u m=1
XCO14 vs14 0 cap_cmim w=28.2u l=28.2u m=1
XPV14 vs14 0 cparasitic C=30f
Xcmp14 vs14 t14 q14 qb14 phs phe phr stb vcm vbn vdd 0 cmp
* the next stage: a latch input of the logic
XLQ14 qn14 q14 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XLN14 qn14 q14 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.save v(vin2) v(vin8) v(vin14) v(t2) v(t8) v(t14) v(q2) v(q8) v(q14)
* floating plates of the sampling caps need a path for the operating point
.option rshunt=1e12
.control
set num_threads=1
tran 0.2n 490n

* offset: VIN where the search ends, less the tap
meas tran vin2_end find v(vin2) at=488n
meas tran tap2_end find v(t2) at=488n
meas tran vin8_end find v(vin8) at=488n
meas tran tap8_end find v(t8) at=488n
meas tran vin14_end find v(vin14) at=488n
meas tran tap14_end find v(t14) at=488n
let offset_mv = 1000*(vin8_end - tap8_end)
let offset_t2_mv = 1000*(vin2_end - tap2_end)
let offset_t14_mv = 1000*(vin14_end - tap14_end)
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_t2_mv offset_t14_mv offset_abs_mv
.endc
.end
