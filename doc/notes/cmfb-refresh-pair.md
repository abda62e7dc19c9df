# CMFB: a second refresh pair for the amplify phase (not kept)

The subtractor's output common mode reads 621 mV at tt, 609 mV at ss_cold and 641 mV at ff_hot in the
amplify phase (sub_settle, just before the launch), against 600 mV; in the track phase it is within
3 mV. The one refresh pair sits on the outputs during track only, so in the amplify phase CMC floats
and holds only what the sense capacitors and the CMC gates shared after the reset switches' kick.

A second refresh pair, on the outputs during the amplify phase and refreshed from VOCM and VB during
track, brought the amplify-phase common mode to 602 to 610 mV over the three corners. It was not
kept, because the common-mode loop lost its margin at ss_cold: 52.3 deg with 50 fF pairs and 100 fF
sense capacitors, and 49.7 deg with 50 fF sense capacitors, against 55 deg. A 100 fF pair also cut
the margin at ff_hot to 52.7 deg. The second pair also lowered the common mode at the start of the
reset, which slowed the reset at ss_cold (its switches have under 0.5 V of gate drive there) and
left 5.5 mV of the last residue, 3 mV at zero residue; 6 um reset switches (was 4 um) cured that
but left 5 mV at ff_hot.

The amplify-phase common mode is still 9 to 41 mV high. A fix needs the common-mode loop's margin
first, for example a faster path from CMC to the first stage in place of the mirror.
