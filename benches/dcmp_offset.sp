dcmp_offset: edge lead at which a delay comparator inside the line changes its decision
.include ../spice/vdl.spice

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
Xreplica vbp t7 t8 t9 t10 vbns vbnf vbnl vbnh vdd 0 vdl_bias

* PRE, and the UP and DN edges through 50 ohm, 100 ps edges
* PRE is high at the operating point, because the latches of the line converge only reset.
VPRE pre_src 0 PULSE({vdd} 0 0.05n 100p 100p 10n 20n)
RPRE pre_src pre 50
VUP up_src 0 PULSE(0 {vdd} 0.15n 100p 100p 10n 20n)
RUP up_src up 50
VDN dn_src 0 PULSE(0 {vdd} 0.15n 100p 100p 10n 20n)
RDN dn_src dn 50

* three vernier stages: the comparator under test sits in the middle one
Xprev up dn u1 d1 pre vbns vbnf ft0 vdd 0 vdl_stage
Xtest u1 d1 u2 d2 pre vbns vbnf ft1 vdd 0 vdl_stage
Xnext u2 d2 u3 d3 pre vbns vbnf ft2 vdd 0 vdl_stage

* encoder input load on the comparator outputs
XWFT0 ft0 0 cparasitic C=10f
XWFT1 ft1 0 cparasitic C=10f
XWFT2 ft2 0 cparasitic C=10f

.save v(vdd) v(u2) v(d2) v(xtest.xcmp.x) v(xtest.xcmp.y)
.options rshunt=1e9
.control
set num_threads=1
option noopiter

* measure the lead at the comparator with both edges launched together
tran 10p 1.2n
meas tran supply find v(vdd) at=0.9n
let half = supply/2
meas tran tu when v(u2)=$&half rise=1
meas tran td when v(d2)=$&half rise=1

* bisect the DN launch time over 40 ps either side of zero lead at the comparator
* Each tran starts a new plot, so the search keeps its state in variables. The decision is
* read on the latch nodes (X above Y: UP arrived first), because at ss_cold a close race
* takes longer than the frame to reach Q. A side never reached keeps its starting lead, so a
* comparator that never changes has no offset inside the window, and the run gives none.
set level = $&half
set supply = $&supply
let edge = tu - td - 40p
set low = $&edge
let edge = tu - td + 40p
set high = $&edge
set lead_low = -40e-12
set lead_high = 40e-12
repeat 8
  let middle = (($low) + ($high))/2
  let launch = 0.15n + middle
  set middle = $&middle
  alter @vdn[pulse] = [ 0 $supply $&launch 100p 100p 10n 20n ]
  tran 10p 1.2n
  meas tran tu when v(u2)=$level rise=1
  meas tran td when v(d2)=$level rise=1
  meas tran x_end find v(xtest.xcmp.x) at=1.15n
  meas tran y_end find v(xtest.xcmp.y) at=1.15n
  let lead = td - tu
  if x_end > y_end
    set high = $middle
    set lead_high = $&lead
  else
    set low = $middle
    set lead_low = $&lead
  end
end

* take the offset halfway between the leads of the last two decisions
let offset_ps = 1e12*(($lead_low) + ($lead_high))/2
let bracket_ps = 1e12*(($lead_high) - ($lead_low))
let lead_low_ps = 1e12*($lead_low)
let lead_high_ps = 1e12*($lead_high)
let inside = 1
if lead_low_ps < -39.9
  let inside = 0
end
if lead_high_ps > 39.9
  let inside = 0
end
if inside > 0
  print offset_ps bracket_ps
else
  echo "dcmp_offset: the decision did not change inside +-40 ps of zero lead"
end
.endc
.end
