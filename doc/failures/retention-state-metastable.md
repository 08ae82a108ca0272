# Retention state: the solved cell lost its state at fs

The retention bench solves the clamp and the array in a small DC deck (one bitcell, a current-controlled source for the other 255, the array switch held off) and starts the macro from that state. Its first run at all five corners (`signoff sim -j 4 signoff/homram.toml retention --corner ss,ff,sf,fs` on the working tree of the retention mode) ended at fs with the cell's nodes both at 0.436 V and VDDAR at 0.579 V, drawing 5.1 uA. The other corners solved as expected.

Cause: the deck set `.nodeset` on the cell's high node at VDDA (1.62 V), well above the 0.80 V that the clamp holds at fs and 85 C. From there Newton converged to the cell's metastable point, which is also a solution of the DC equations.

Fix: the nodesets start VDDAR and the high node at half VDDA, between the rails and below every corner's V_RET. Run by hand at the five corners, the deck then gave 1.142, 0.893, 1.256, 0.853 and 0.803 V (tt, ss, ff, sf, fs), the same levels that a sweep of clamp sizes had given. The bench also refuses a state whose high node is not above half VDDAR or whose low node is not below it, so a metastable solution fails the run rather than starting the macro from it.
