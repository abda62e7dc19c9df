cmp_offset: input offset of one coarse comparator, found by a binary search over conversions
.include ../spice/cmp.spice

* supplies and references
VDD vdd 0 {vdd}
VRP refp_src 0 1.0
VRN refn_src 0 0.2
RRP refp_src refp 10
RRN refn_src refn 10
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* VBN as in bias: diode W/L 2/1 fed by 10 uA
IB vdd vbn 10u
RIB vdd vbn 10meg
XBD vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* VCMC as in bias: divider from the references, decoupled
XRC1 refp vcmc 0 rppd w=1u l=20u m=1 b=0
XRC2 vcmc refn 0 rppd w=1u l=20u m=1 b=0
XCC vcmc 0 cap_cmim w=30u l=30u m=1

* phases through 50 ohm, 100 ps edges
VPE phe_src 0 PULSE(0 {vdd} 0 100p 100p 9.275n 50n)
VPS phs_src 0 PULSE(0 {vdd} 0.4n 100p 100p 9.3n 50n)
VPR phr_src 0 PULSE(0 {vdd} 10.2n 100p 100p 39.6n 50n)
VST stb_src 0 PULSE(0 {vdd} 15.625n 100p 100p 34.175n 50n)
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
RST stb_src stb 50

* binary search: after each decision VIN moves by a step that halves every conversion
VWIN win 0 PULSE(0 1 20n 100p 100p 4.8n 50n)
BSTEP 0 est I=1p*16m*pow(2, -floor(time/50n))/4.9n*v(win)*(v(q) > 0.5*{vdd} ? -1 : 1)
CEST est 0 1p
REST est 0 1e12
BVIN vin_src 0 V=0.6+v(est)
RVIN vin_src vin 50

* sampling switch, VS load: Cs+ and the other six Cc
Xboot vin vs phs vdd 0 bootsw
XCS vs 0 cap_cmim w=14.8u l=14.8u m=1
XCO vs 0 cap_cmim w=20u l=20u m=1
XPV vs 0 cparasitic C=30f

Xdut vs t8 q qb phs phe phr stb vcmc vbn vdd 0 cmp
* the next stage: a latch input of the logic
XLQ qn q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XLN qn q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.save v(vin) v(t8) v(q) v(est)
* floating plates of the sampling caps need a path for the operating point
.option rshunt=1e12
.control
set num_threads=1
tran 0.2n 490n
meas tran vin_end find v(vin) at=488n
meas tran tap_end find v(t8) at=488n
let offset_mv = 1000*(vin_end - tap_end)
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv
.endc
.end
