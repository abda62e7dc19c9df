model flash: coarse thresholds, DAC taps and the sampled input, nominal
.include ../../spice/cmp.spice
.include ../../spice/flash.spice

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

* input through 50 ohm: a warm-up, then 10 mV below and above each of the seven taps
* VIN moves at 30 ns into each conversion, while the comparators sit on the taps. At ss_cold the
* offset at T14 reached 5 mV, past a bracket of +-5 mV.
VIN vin_src 0 PWL(0 0.29 80n 0.290 80.1n 0.310 130n 0.310 130.1n 0.390 180n 0.390 180.1n 0.410 230n
+ 0.410 230.1n 0.490 280n 0.490 280.1n 0.510 330n 0.510 330.1n 0.590 380n 0.590 380.1n 0.610 430n
+ 0.610 430.1n 0.690 480n 0.690 480.1n 0.710 530n 0.710 530.1n 0.790 580n 0.790 580.1n 0.810 630n
+ 0.810 630.1n 0.890 680n 0.890 680.1n 0.910)
RVIN vin_src vin 50
Xsample vin vs phs vdd 0 bootsw
XWVS vs 0 cparasitic C=40f

* the other loads on VS: Cs+ of the subtractor and the DAC, disabled
XCS vs 0 cap_cmim w=14.8u l=14.8u m=1
VEN en_src 0 0
REN en_src en 50
Xdac ct0 ct1 ct2 ct3 ct4 ct5 ct6 en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd 0 dac_sel

Xflash vs t2 t4 t6 t8 t10 t12 t14 ct0 ct1 ct2 ct3 ct4 ct5 ct6 phs phe phr stb vcm vbn vdd 0 flash

* encoder input load on the thermometer lines
XWCT0 ct0 0 cparasitic C=10f
XWCT1 ct1 0 cparasitic C=10f
XWCT2 ct2 0 cparasitic C=10f
XWCT3 ct3 0 cparasitic C=10f
XWCT4 ct4 0 cparasitic C=10f
XWCT5 ct5 0 cparasitic C=10f
XWCT6 ct6 0 cparasitic C=10f

* phases through 50 ohm, 100 ps edges
VPE phe_src 0 PULSE(0 {vdd} 0 100p 100p 9.275n 50n)
VPS phs_src 0 PULSE(0 {vdd} 0.4n 100p 100p 9.3n 50n)
VPR phr_src 0 PULSE(0 {vdd} 10.2n 100p 100p 39.6n 50n)
VST stb_src 0 PULSE(0 {vdd} 15.625n 100p 100p 34.175n 50n)
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
RST stb_src stb 50

.save v(vin_src) v(vs) v(phe) v(stb) v(t1) v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) v(t15)
.save v(ct0) v(ct1) v(ct2) v(ct3) v(ct4) v(ct5) v(ct6)
.save v(xflash.xcmp0.op) v(xflash.xcmp0.on) v(xflash.xcmp1.op) v(xflash.xcmp1.on)
.save v(xflash.xcmp2.op) v(xflash.xcmp2.on) v(xflash.xcmp3.op) v(xflash.xcmp3.on)
.save v(xflash.xcmp4.op) v(xflash.xcmp4.on) v(xflash.xcmp5.op) v(xflash.xcmp5.on)
.save v(xflash.xcmp6.op) v(xflash.xcmp6.on)
.control
set num_threads=1
set filetype=binary
tran 0.2n 750n
write flash.raw
.endc
.end
