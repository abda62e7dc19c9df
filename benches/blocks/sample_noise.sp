model sample_noise: noise of the sampled node in track, nominal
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

* input at the bottom of its range through 50 ohm
* At an operating point the boost capacitor holds no charge, so the switch conducts on its
* unboosted gate; 0.2 V keeps it on. The integrated noise of the RC network is set by the capacitance.
VIN vin_src 0 0.2 ac 1
RVIN vin_src vin 50
Xsample vin vs phs vdd 0 bootsw
XWVS vs 0 cparasitic C=40f

* the other loads on VS: Cs+ of the subtractor and the DAC, disabled
XCS vs 0 cap_cmim w=14.8u l=14.8u m=1
VEN en_src 0 0
REN en_src en 50
Xdac ct0 ct1 ct2 ct3 ct4 ct5 ct6 en t1 t3 t5 t7 t9 t11 t13 t15 vs vdd 0 dac_sel

Xflash vs t2 t4 t6 t8 t10 t12 t14 ct0 ct1 ct2 ct3 ct4 ct5 ct6 phs phe phr stb vcm vbn vdd 0 flash

* track: PHE and PHS high, PHR and the strobe low
VPE phe_src 0 {vdd}
VPS phs_src 0 {vdd}
VPR phr_src 0 0
VST stb_src 0 0
RPE phe_src phe 50
RPS phs_src phs 50
RPR phr_src phr 50
RST stb_src stb 50

.control
set num_threads=1
noise v(vs) vin dec 20 20k 100g
setplot noise2
let noise_v = onoise_total
print noise_v
.endc
.end
