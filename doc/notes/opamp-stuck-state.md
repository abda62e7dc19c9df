# Op-amp: stuck state with the outputs low in unity-gain reset

In reset, each input is tied to an output. With CMC held near VB, the
operating point converged to outputs at 0 V. The inputs were also at 0 V,
so the pair was off. The loads pulled X1 to VDD, which turned the second
stage off. This is a real second DC state, and a power-up can end in it.

Two changes remove it. First, a 1.5 µA pull-down (W/L 0.5/2 at VB) on each
first-stage output turns the second stage on whenever the pair is off.
Second, the load current comes from CMC through an NMOS and PMOS mirror.
A low output common mode drives CMC low, which turns the loads off, so
the pull-downs win and the outputs rise.

The switched-capacitor CMFB has no DC path on CMC, so a transient still
starts from an arbitrary CMC. The residue benches therefore run several
conversions before they measure.
