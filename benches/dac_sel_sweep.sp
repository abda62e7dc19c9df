dac_sel_sweep: on-resistance of each DAC switch at its own tap voltage, and switching time
* Each tap is held by its own source, so the selected switch's current is that source's alone.

VDD vdd 0 {vdd}
VT1 t1 0 0.25
VT3 t3 0 0.35
VT5 t5 0 0.45
VT7 t7 0 0.55
VT9 t9 0 0.65
VT11 t11 0 0.75
VT13 t13 0 0.85
VT15 t15 0 0.95
VDAC vdac_src 0 0.25
RDAC vdac_src vdac 1m

* code and enable through 50 ohm
VC0 ct0_src 0 0
VC1 ct1_src 0 0
VC2 ct2_src 0 0
VC3 ct3_src 0 0
VC4 ct4_src 0 0
VC5 ct5_src 0 0
VC6 ct6_src 0 0
VEN en_src 0 PULSE({vdd} 0 2n 100p 100p 5n 20n)
RC0 ct0_src ct0 50
RC1 ct1_src ct1 50
RC2 ct2_src ct2 50
RC3 ct3_src ct3 50
RC4 ct4_src ct4 50
RC5 ct5_src ct5 50
RC6 ct6_src ct6 50
REN en_src en 50

Xdut ct0 ct1 ct2 ct3 ct4 ct5 ct6 en t1 t3 t5 t7 t9 t11 t13 t15 vdac vdd 0 dac_sel

.control
set num_threads=1
op
set r_max = 0

* select each tap by its thermometer code, then +-1 mV across the switch
* Every op makes a new plot, so vectors are rebuilt from shell variables after each one.
foreach tap 1 3 5 7 9 11 13 15
  foreach j 0 1 2 3 4 5 6
    let level = v(vdd)*(($tap - 1)/2 gt $j)
    alter vc{$j} dc = $&level
  end
  let v_high = 0.2 + 0.05*$tap + 0.001
  alter vdac dc = $&v_high
  op
  let v_low = 0.2 + 0.05*$tap - 0.001
  let i_high = i(vt{$tap})
  set i_high = $&i_high
  alter vdac dc = $&v_low
  op
  let r = abs(0.002/($i_high - i(vt{$tap})))
  echo r_sw{$tap}_ohm = $&r
  if r > $r_max
    set r_max = $&r
  end
end
echo r_sw_max_ohm = $r_max

* gate timing from EN for code 4 (T9, the widest pair), T7 deselected
foreach j 0 1 2 3 4 5 6
  let level = v(vdd)*(4 gt $j)
  alter vc{$j} dc = $&level
end
tran 10p 12n
let half = 0.5*v(vdd)[0]
meas tran t_en_fall when v(en)=half fall=1
meas tran t_en_rise when v(en)=half rise=1
meas tran t_s4_fall when v(xdut.s4)=half fall=1
meas tran t_s4_rise when v(xdut.s4)=half rise=1
meas tran t_sb4_rise when v(xdut.sb4)=half rise=1
meas tran t_sb4_fall when v(xdut.sb4)=half fall=1
let sw_off_ns = 1e9*max(t_s4_fall - t_en_fall, t_sb4_rise - t_en_fall)
let sw_on_ns = 1e9*max(t_s4_rise - t_en_rise, t_sb4_fall - t_en_rise)
print sw_on_ns sw_off_ns
.endc
.end
