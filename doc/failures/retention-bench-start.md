# Retention bench: the start from the solved state

## An operating point over the budget

The retention bench first started the macro with an operating point that held the rails, the drained lines, the storage nodes and the sequencer's registers by `.ic`. A run took 190 CPU seconds at sf, over the 3 CPU minutes that a retention run may take. `rusage all` on that deck at sf showed 103 s in the transient and about 94 s in the operating point, spent in dynamic gmin stepping, because the unpowered periphery holds many nodes that only leakage defines.

Fix: the deck starts with `uic`. Every node that it does not set sits at VSS, as the unpowered periphery does in retention, or follows a set node within picoseconds.

## Supplies stepped up at the first time point

With `uic` and only the rails, lines, cells, registers, pins and switch controls set, the run at sf failed its settling check (VDDAR moved 1.35 mV across the window). VDDP rose to 1.1 V and VDDAR by 0.13 V within 100 ps of the start, then decayed over microseconds.

Cause: `uic` leaves the supply nodes at 0 V, so VDD and VDDA stepped up at the first time point. The step coupled into VDDP through the drain junction of the 2000 um periphery switch, whose n-well is on VDD, and into VDDAR through the array switch and the clamp.

Fix: the deck also sets the supply nodes (VDD, VDDA and the bench supply) to their values. The run at sf then started settled (VDDAR within 0.01 mV of its solved level at 1 us, VDDP at 1 uV) and took 117 CPU seconds, with every row met.
