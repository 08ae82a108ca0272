# Function benches: run time over the budget

The simulation budget allows about 8 CPU minutes for each whole-macro function run. The first func_fast run at tt (`signoff sim signoff/homram.toml func_fast --corner tt`, 213 cycles, 0.5 ns step ceiling) took 23 minutes. A 15-cycle access deck run by hand with `rusage all` showed why: about 450 Newton iterations a cycle at 8 to 14 ms each for the roughly 3,000 transistors of the macro, its sequencer and the bench cells, and about 5 iterations for every accepted time point.

Raising the step ceiling to 2 ns cut the iterations of that deck by 2.6 times with the same errors and reads, and the function benches now use it. A step ceiling of 2 ns or none at all gave the same count.

A 21-cycle deck cut from the start of func_fast (reset, 8 checkerboard writes, 8 reads) was then run by hand at tt with `rusage all` to see where the time goes. It took 109 s of CPU. An access cycle takes about 85 time points, a reset or idle cycle about 40, and 6.4 Newton iterations go to each accepted point, with 15 % of the points rejected. Most points fall in the first 4 ns after the CLK edge (57 %) and around the CLK fall, where the inputs change (25 %), so the length of the cycle costs little and a shorter economy period would save about 1 %. Device evaluation is 73 % of the time. These variants were run on the same deck:

| Variant | CPU (s) | DOUT edges against the default |
|---|---|---|
| default (trap, `klu bypass=1`, 2 ns ceiling) | 109 | |
| `method=gear` | 160 | not compared |
| `bypass=0` | 137 | not compared |
| `itl4=25` | 105 | same |
| 300 ps input edges in place of 100 ps | 105 | same within 78 ps |
| `reltol=2e-3` | 77 | wrong: 4 of 8 reads returned another word |

None of them is usable, so the function benches keep the default method and tolerances. With the reset-during-read case added, `signoff sim signoff/homram.toml func_fast --corner tt` runs 223 cycles in 18.5 CPU minutes with 0 errors in 111 reads. The budget is still missed by about two times. The next step is a lighter netlist (the sequencer and the bench cells) or a cheaper device model, never a coarser check of DOUT.

The sequence was then cut to 192 cycles that keep every case: the checkerboard is written down each column address, so that back-to-back writes to a column carry opposite data without extra cycles; the serpentine read-back starts with another row of the column just written; the mode changes and power-downs fall among the row-number writes of the aliasing case; and the reset-during-read case reads row 0 and the four words of row 15 afterwards. `signoff sim signoff/homram.toml func_fast func_economy --corner tt -j 2` then took 840.8 s (func_fast) and 896.0 s (func_economy) of CPU, with 0 errors in 90 reads each and a peak of 2189 MB. At ss the same command took 960.2 s and 1003.5 s, also with 0 errors in 90 reads each.

Two more solver options were run by hand on the first 85 cycles of func_fast at tt (`rusage all`, 379 s of analysis, 6989 accepted and 1325 rejected time points, 44723 Newton iterations): `.option newtrunc` and `.option rshunt=1e12` left the iterations and time points the same within 0.2 %. The macro holds about 3,000 transistors (2,000 in the bank, 609 in the synthesised sequencer, 170 in the bench's buffers and load flip-flops), and every one is evaluated at each of about 5.4 Newton iterations of each of about 98 time points an access cycle.

In the CI run of commit 2638dfb the same function decks took 11.1 to 14.8 CPU minutes a run (func_fast at fs to func_economy at ff), 129.3 minutes for the ten, where the CI runs of commits e8fd2a4 and f0c4c65 had taken 174.1 and 160.3 minutes with the same figures and the same eight simulations at once. The whole sign-off then came to 198.8 CPU minutes with the model, logic, flow and fault runs. The decks did not change between those runs, so the difference is the machine's own spread of CPU time, and the budget, met by 1.2 minutes in that run, is not yet held.

In the final CI run, of commit 568a4cd, the same decks took 11.7 to 15.7 CPU minutes a run, 136.6 minutes for the ten, and the whole sign-off 210.1 minutes, with four function runs over the cap. The budget is missed again, by less than the machine's spread between runs.
