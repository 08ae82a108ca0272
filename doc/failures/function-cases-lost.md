# Function benches: cases lost by the shorter sequences

At commit 8d44c62 the function sequences were cut from 192 to 160 cycles (func_fast) and 165 (func_economy) by running each transition case in one bench only. A cycle-by-cycle reading of homram/pattern.py before and after the cut found three cases lost or weakened, while the run-time record, the review's row V1 and the budget row said that every case was kept.

- The read cut by RSTB ran only in func_economy, on the claim that a reset ends alike in both modes because it clears the MODE register. In fast mode that clear drops IDLEPRE, and with it the bitlines' idle precharge, in the middle of the access, and the first access after the reset is a fast read on the bitlines that the cut read left. Neither ran.
- Power-down and mode changes ran only in func_fast, at its 20 ns cycle. In economy mode the bitlines float for the rest of each cycle and through a power-down, which a 20 ns cycle does not show.
- The write that the reset cut stored the checkerboard word, the same as the rewrite after it, so when the cut write completed the rewrite flipped nothing.

The cause was a merge judged by what the cases do to the sequencer, not by what they leave on the bitlines, and tests that checked the new shape of the sequences rather than the cases. One of them required the gap (a test that func_fast held no read cut by reset).

The cases are back, and no other case was dropped for them. func_fast cuts a fast read of word 63 with RSTB 0.8 ns after its edge and reads row 14 and row 15 after it (166 cycles, 76 reads). func_economy parks the macro after an economy write, changes mode both ways at consecutive edges and across an idle cycle, all at 40 ns (170 cycles, 78 reads). Both cut a write of the word's starting value, so the rewrite must flip its cells either way. tests/test_pattern.py checks each case in its bench at its mode and period, and checks that every checkerboard write flips its word whether the cut write completed or not.
