startup: supply ramp with the clock running, reset released late
.include ../spice/phases.spice
.include ../spice/sub.spice
.include ../build/rtl/adc_timing.spice

* supply ramps over 100 ns; references and bias follow it
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vground vss 0 0
Vrefp refp_source 0 pwl(0 0 100n 1.0)
Rrefp refp_source refp 10
Vrefn refn_source 0 pwl(0 0 100n 0.2)
Rrefn refn_source refn 10
Ibias 0 ibias pwl(0 0 100n 10u)
Ribias ibias 0 10meg

* input, clock from the start, reset released at 200 ns
Vin vin_source 0 0.6
Rin vin_source vin 50
Vclk clk_source 0 pulse(0 {vdd} 3.125n 100p 100p 3.025n 6.25n)
Rclk clk_source clk 50
Vreset reset_source 0 pwl(0 0 200n 0 200.1n {vdd})
Rreset reset_source rst_n 50
Vmode mode_source 0 0
Rmode mode_source mode 50

* the blocks that must start: phases, bias, sampling switch, residue amplifier and its load
Xphases clk rst_n mode phe phs phr stb en pre launch capc capf vdd vss phases
Xbias ibias refp refn vcm vbn vbp iv2d vdd vss bias
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
Xsample vin vs phs vdd vss bootsw
Xsub vs vcm vop von phe phs phr vbn vbp vdd vss sub
Xtrim iv2d vss vss vss vss vdd ibt vdd vss v2d_bias
Xv2d vop von ibt launch up dn vdd vss v2d
XWUP up vss cparasitic C=20f
XWDN dn vss cparasitic C=20f
XWVS vs vss cparasitic C=340f

* solver: the default reltol and KLU, as in the whole-converter runs
.option reltol=1e-3 klu

* common mode of the subtractor output, for the measures only
Bcm cm 0 V=(v(vop)+v(von))/2
Bboost boost 0 V=v(xsample.g)-v(vin)

.control
tran 500p 700n
* sequence running: the second sampling edge after reset
meas tran t_sequence when v(phs)={vdd/2} fall=2 td=200n
* switch boosted: gate above the input by 0.8 VDD
meas tran t_boost when v(boost)={0.8*vdd} rise=1 td=200n
* common mode settled: at the launch of the fifth and ninth conversions after reset
* (tracks start at 203.125 ns, one every 50 ns) it has moved by less than 10 mV
meas tran cm_fifth find v(cm) at=440.125n
meas tran cm_ninth find v(cm) at=640.125n
let cm_drift = abs(cm_ninth - cm_fifth)
let t_cm = 440.125e-9
let ready = t_sequence
if t_boost > ready
  let ready = t_boost
end
if t_cm > ready
  let ready = t_cm
end
if cm_drift > 0.01
  let ready = 1e-5
end
let ready_ns = ready*1e9
print ready_ns
print cm_drift
.endc
.end
