# Write driver: write failed at fs on the drawn data lines

The drawn slice carries 12.7 fF of wire on DL and 12.5 fF on DLB, where the schematic slice had estimated 6.5 fF, and the shielded bitlines carry about 7 fF, 1.5 fF more than the lone critical column had drawn. With the 4 um stacks of the write driver, `signoff sim signoff/core.toml core_rw --corner fs` wrote neither a 0 nor a 1 (cell_errors = 4, errors = 8) once its data-line load came from the drawn slice. Every write held the old data, and the reads that followed failed with it. The bench runs at fs with the shortest wordline pulse of the five corners (0.59 ns at the core's pins), and at fs the cell's slow load pfet finishes the flip only if the bitline is low early in that pulse.

Copies of the fs deck were run with one change each. With 10 fF a data line, a 2 um mux nfet or 6 um stacks both wrote (errors = 0). With 15 fF a data line, stacks of 6 um and of 8 um both wrote, and 5 um wrote at 10 fF. The stacks are now 6 um. The mux stays at 1 um, because a wider mux nfet loads all 16 bitlines and every select line, where the driver is drawn once a slice.
