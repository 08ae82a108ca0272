# Write driver: data-dependent data-line load

The first write driver had the data nfet on top of each stack, next to the data line, and the enable nfet at the bottom. A capacitance probe on the slice with D low measured 19.1 fF on DL and 15.8 fF on DLB, because the data nfet that D turns on joins the inner node of its stack to the line. The enable nfet is now on top. It is off outside writes, so both lines carry the same load whatever D holds.
