# CMFB: output common mode 10 to 50 mV above VCM (open)

In the amplify phase the output common mode reads 610 mV at ss_cold,
628 mV at tt and 648 mV at ff_hot, five conversions after power-up. After
seven conversions it still reads 610/621/642 mV. The row needs 600 ± 10 mV.

There are three causes. First, with the CMFB load mirror at W = 4 µm, the
first stage balanced only with CMC 15 to 20 mV below VB, and the
switched-capacitor loop settles where CMC - VB equals the output error.
M11 is now 3.3 µm, which puts the balance 2 to 6 mV above VB. Second, Cb
leaves the outputs at the end of PHS, 0.4 ns after the reset switches
open. CMC is then frozen partway through their kick. Third, CMC floats
during the amplify phase, and the CMC gates (about 350 fF) outweigh the
sense capacitors. When CMC moves to its balance after the kick, the output
common mode moves 3 to 5 times as far.

Ca is now 100 fF and Cb is 200 fF (was 50/50 fF). With this and the M11
change, the common mode fell from 662/702 mV to 628/648 mV at tt/ff_hot.

Two other changes did not work. Refreshing Cb during the amplify phase
gave 605 to 615 mV, but the track-phase common mode rose to 0.9 to 1.1 V,
the NMOS reset switches opened, and the residue error reached 25 mV.
Moving most of the sink current from CMC to VB cut the gate load, but the
common-mode phase margin fell to 20 to 40°.
