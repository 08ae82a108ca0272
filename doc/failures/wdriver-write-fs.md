# Write driver: write failed at fs with 2 um legs

With stacked pull-downs of 2 um (enable and data nfet in each leg) and a 1 um mux nfet, neither the write of 0 nor the write of 1 completed at the fs corner (`signoff sim signoff/homram.toml slice_rw --corner fs` printed wrote0 = 0 and wrote1 = 0). The data line fell within 60 ps of WDEN, but the bitline reached 0.4 V only 0.3 ns after the wordline rose, and the cell node had fallen only to 0.75 V when the 0.49 ns wordline pulse ended, so the cell recovered. The 35 fF of bitline and data line discharges through the stack and the mux in series, and at fs the standard-cell timing gives the shortest pulse while the write path is no faster than at ss. The legs are now 4 um, which writes in 0.37 ns at fs and 0.38 ns at ss. A 2 um mux nfet with 2 um legs wrote in 0.42 ns and was not kept, because it loads every bitline and every select line.
