startup: supply ramp with the clock running, reset released late; time until the sequence, the boost and the subtractor common mode settle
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
Xv2d vop von ibt launch pre up dn vdd vss v2d
XWUP up vss cparasitic C=20f
XWDN dn vss cparasitic C=20f
XWVS vs vss cparasitic C=340f

* solver: the default reltol and KLU, as in the whole-converter runs
.option reltol=1e-3 klu

* common mode of the subtractor output and the switch's boost, for the measures only
Bcm cm 0 V=(v(vop)+v(von))/2
Bboost boost 0 V=v(xsample.g)-v(vin)

.save v(vdd) v(phs) v(launch) v(cm) v(boost)
.control
set num_threads=1
* a 100 ps maximum step: with a free step the run stopped inside the timing logic at tt
tran 500p 1650n 0 100p

* counted from the supply at 90 %
let level = v(vdd)[length(v(vdd))-1]
let half = level/2
let level90 = 0.9*level
meas tran t_supply when v(vdd)=$&level90 rise=1

* phase sequence: the first PHS fall after reset from which every period is 50 ns within 0.1 ns
* Run 28 conversions, so that a common mode still drifting near the end reads past the limit
let falls = 28
let t_fall = vector(falls)
let k = 0
while k < falls
  let edge = k + 1
  meas tran tf when v(phs)=$&half fall=$&edge td=200n
  let t_fall[k] = tf
  let k = k + 1
end
let t_sequence = t_fall[falls-1]
let k = falls - 2
while k >= 0
  if abs(t_fall[k+1] - t_fall[k] - 50n) > 0.1n
    break
  end
  let t_sequence = t_fall[k]
  let k = k - 1
end

* boost, 1 ns before each sampling edge, and the output common mode, 0.2 ns before each launch:
* each settles when it enters and stays within 2 mV of its value in the last conversion
let boost_at = vector(falls)
let cm_at = vector(falls)
let t_launch = vector(falls)
let k = 0
while k < falls
  let edge = k + 1
  let t_probe = t_fall[k] - 1n
  meas tran boost_k find v(boost) at=$&t_probe
  let boost_at[k] = boost_k
  meas tran tl when v(launch)=$&half rise=$&edge td=200n
  let t_launch[k] = tl
  let t_probe = tl - 0.2n
  meas tran cm_k find v(cm) at=$&t_probe
  let cm_at[k] = cm_k
  let k = k + 1
end
let t_boost = t_fall[falls-1]
let t_cm = t_launch[falls-1]
let k = falls - 2
while k >= 0
  if abs(boost_at[k] - boost_at[falls-1]) > 2m
    break
  end
  let t_boost = t_fall[k]
  let k = k - 1
end
let k = falls - 2
while k >= 0
  if abs(cm_at[k] - cm_at[falls-1]) > 2m
    break
  end
  let t_cm = t_launch[k]
  let k = k - 1
end

* The last three conversions must agree within 2 mV, else the level judged against is no final value
let cm_last3_spread_mv = 1000*(max(cm_at[falls-3], max(cm_at[falls-2], cm_at[falls-1])) - min(cm_at[falls-3], min(cm_at[falls-2], cm_at[falls-1])))
let boost_last3_spread_mv = 1000*(max(boost_at[falls-3], max(boost_at[falls-2], boost_at[falls-1])) - min(boost_at[falls-3], min(boost_at[falls-2], boost_at[falls-1])))

* the boost must also be there: gate above the input by 0.65 VDD (unboosted it is VDD - VIN)
let boost_final_v = boost_at[falls-1]
let cm_final_mv = 1000*cm_at[falls-1]
let sequence_ns = (t_sequence - t_supply)*1e9
let boost_ns = (t_boost - t_supply)*1e9
let cm_ns = (t_cm - t_supply)*1e9
let ready_ns = max(max(sequence_ns, boost_ns), cm_ns)
if boost_final_v < 0.65*level
  let ready_ns = 1e4
end
if cm_last3_spread_mv > 2
  let ready_ns = 1e4
end
if boost_last3_spread_mv > 2
  let ready_ns = 1e4
end
print sequence_ns boost_ns cm_ns boost_final_v cm_final_mv cm_last3_spread_mv boost_last3_spread_mv
print ready_ns
.endc
.end
