# layout: the inputs coupled to the bias and load nets

In the first front end the channel router packed every net onto the lowest free track, so VON
ran next to IBT for most of the row and each pair finger's gate column stood beside its drain
column. The extraction gave 15.8 fF from IBT to VON, 2.9 fF from VOP to LP and 3.4 fF from VON
to LN.

VOP and VON now have the two top tracks to themselves above two empty ones (row::apart and
row::spare in layout/rowcell.tcl). Every other finger of the pair and of the followers is
mirrored, so that a gate column lies beside its own source column or another gate column, and
the IBT port column moved away from the inputs to the tails. The couplings from VOP and VON to
IBT are now 0.81 and 0.56 fF, and to LP and LN at most 1.44 fF. The price is 25.6 fF from VOP to
VON, where the gate columns of the interleaved fingers meet.
