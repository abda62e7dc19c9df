# Subtractor: residue drifts with the common-mode reference

With the reset fixed, the output still crept by up to 1 mV/ns during the
amplify phase, and the residue at tt read 10 mV instead of 99 mV. Cs- was
tied to VCM. VCM comes from a resistive divider with a decoupling
capacitor, and the switched loads on it (the reset, the CMFB refresh and
the output cascode gates) moved it by up to 50 mV. It then relaxed during
the amplify phase. Any step of the Cs- plate is read as residue with a gain
of 2.

Cs- only needs the same voltage in both phases, so it now holds VSS. The
creep is gone, and the residue error is below 1 mV at all three corners.
