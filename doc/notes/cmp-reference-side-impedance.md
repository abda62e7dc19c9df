# cmp: systematic offset from unequal plate impedance

After the preamp-side switches were widened the comparator showed +1.0 mV of systematic offset at tt
and +2.0 mV at ff_hot (no mismatch). When PHE opens, the injected charge divides between the floating
node and the switch's far side according to the impedances each way. The sampled plate's other side
reached VS through the input switch, while the reference plate's other side sat directly on VCMC, so
the two nodes took different shares. An always-on copy of the input switch now joins the reference
plate to VCMC, and the systematic offset at tt and ss_cold is within the search resolution (0.03 mV).
These runs still had the latch hysteresis described in the cmp latch note, which can hide a small
offset; ff_hot is covered in the VCMC recovery note.
