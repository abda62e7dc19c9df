bootsw_stress: on-resistance over the input range and the largest terminal-pair voltage
* VIN steps 0.2 to 1.0 V in 0.1 V per conversion, then 1.1 V, then back to 0.2 V

VDD vdd 0 {vdd}
VPH ph_src 0 PULSE(0 {vdd} 0.4n 100p 100p 9.3n 50n)
RPH ph_src ph 50
VIN vin_src 0 PWL(0 0.2 25n 0.2 27n 0.3 75n 0.3 77n 0.4 125n 0.4 127n 0.5 175n 0.5 177n 0.6
+ 225n 0.6 227n 0.7 275n 0.7 277n 0.8 325n 0.8 327n 0.9 375n 0.9 377n 1.0 425n 1.0 427n 1.1
+ 525n 1.1 527n 0.2)
RVIN vin_src vin 50

Xboot vin vs ph vdd 0 bootsw

* VS load: Cs+ 330 fF, seven Cc of 200 fF, wiring
XCS vs 0 cap_cmim w=14.8u l=14.8u m=1
XCC vs 0 cap_cmim w=30.4u l=30.4u m=1
XPV vs 0 cparasitic C=50f

* test current late in each track for the on-resistance, after the step has settled at ss_cold
ITEST vs 0 PULSE(0 100u 6n 200p 200p 3.2n 50n)

.save v(vin) v(vs) v(ph) v(vdd) v(xboot.g) v(xboot.cb) v(xboot.ct) v(xboot.z) v(xboot.x) v(xboot.phb) v(xboot.phi) v(xboot.vddl)
.control
set num_threads=1
tran 0.1n 600n

* each device's gate, drain and source against each other (pull-ups and M9's gate on VDDL)
let g = v(xboot.g)
let cb = v(xboot.cb)
let ct = v(xboot.ct)
let z = v(xboot.z)
let x = v(xboot.x)
let phb = v(xboot.phb)
let phi = v(xboot.phi)
let vin = v(vin)
let vs = v(vs)
let vd = v(vdd)
let vl = v(xboot.vddl)
let zero = 0*vd
let m1 = max(max(vecmax(abs(vin-g)), vecmax(abs(g-vs))), vecmax(abs(vin-vs)))
let m2 = max(max(vecmax(abs(vin-g)), vecmax(abs(g-cb))), vecmax(abs(vin-cb)))
let m3 = max(max(vecmax(abs(cb-phb)), vecmax(abs(phb-zero))), vecmax(abs(cb-zero)))
let m4 = max(max(vecmax(abs(ct-g)), vecmax(abs(g-vl))), vecmax(abs(ct-vl)))
let m5 = max(max(vecmax(abs(g-z)), vecmax(abs(z-ct))), vecmax(abs(g-ct)))
let m6 = max(max(vecmax(abs(z-phi)), vecmax(abs(phi-cb))), vecmax(abs(z-cb)))
let m7 = max(max(vecmax(abs(z-g)), vecmax(abs(g-cb))), vecmax(abs(z-cb)))
let m8 = max(max(vecmax(abs(z-phi)), vecmax(abs(phi-vl))), vecmax(abs(z-vl)))
let m9 = max(max(vecmax(abs(g-vl)), vecmax(abs(vl-x))), vecmax(abs(g-x)))
let m10 = max(max(vecmax(abs(x-phb)), vecmax(abs(phb-zero))), vecmax(abs(x-zero)))
let m11 = max(max(vecmax(abs(x-phb)), vecmax(abs(phb-vl))), vecmax(abs(x-vl)))
let m12 = max(max(vecmax(abs(phb-phi)), vecmax(abs(phi-vl))), vecmax(abs(phb-vl)))
let m13 = max(max(vecmax(abs(phb-phi)), vecmax(abs(phi-zero))), vecmax(abs(phb-zero)))
let vmax_pair_v = max(max(max(max(m1, m2), max(m3, m4)), max(max(m5, m6), max(m7, m8))), max(max(m9, m10), max(max(m11, m12), m13)))
print m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13

* bulk terminals apart: junctions, and the switch gate over its own inverted channel
let b_nmos = max(max(vecmax(g), vecmax(cb)), max(vecmax(z), vecmax(x)))
let b_pmos = max(max(vecmax(abs(ct-g)), vecmax(abs(ct-z))), vecmax(abs(ct-vl)))
let vmax_bulk_v = max(b_nmos, b_pmos)
print vmax_pair_v vmax_bulk_v

* on-resistance from the drop under the test current, 5.9 and 9.3 ns into each track, on a 0.1 ns grid
let dgrid = v(vin) - v(vs)
linearize dgrid
let ron_max_ohm = 0
let ron_min_ohm = 1e9
let k = 0
while k < 9
  let ron = (dgrid[k*500 + 93] - dgrid[k*500 + 59])/100u
  if ron > ron_max_ohm
    let ron_max_ohm = ron
  end
  if ron < ron_min_ohm
    let ron_min_ohm = ron
  end
  let k = k + 1
end
print ron_max_ohm ron_min_ohm
.endc
.end
