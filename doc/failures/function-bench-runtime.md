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

## Reads that depend on the solver tolerance

The record above has `reltol=2e-3` return other words in 4 of 8 reads of a 21-cycle cut. That cut (reset, writes of words 0 to 7 in address order, serpentine reads of rows 0 and 1, from the sequence of commit 80fa451) was rebuilt and run by hand at tt on the present macro, from an operating point as then. The default tolerances read all 8 words right, and `reltol=2e-3` read 18 bits wrong in 5 of the 8 reads, so the record still stands.

Both runs saved every node and were compared node by node. The operating points differ from the start, because the cells and latches are bistable and each run resolves them its own way, so the comparison started after the reset. Sampled 1 ns before each edge and 8 ns after it, the first nodes to differ by more than 0.9 V are stack nodes isolated between two off transistors (`xchain.set_1`, `wlen_1`, `colenb_1` and `wdenb_2` at 118 ns, and internal nodes of the sequencer's and the load flip-flops' standard cells, which carry no junction area). Only the integration error moves such a node, and none of them decides anything. The first logic decision to differ is the sense amplifier of slice 0 in the read of word 1 at 270 ns. With the default tolerances its latch resolves OR low at 272.03 ns, the right way. With `reltol=2e-3` it resolves OL low at 271.77 ns.

The cause is the time step, not a race in the circuit. With `reltol=2e-3` the solver stepped from 271.31 to 271.57, 271.87 and 272.17 ns, so the wordline's rise, SAE's rise and the latch's regeneration fell within one or two trapezoidal steps of about 0.3 ns, and the latch resolved on the integration error rather than on the data-line split. The default took 0.07 to 0.12 ns steps there. The same cut with a corner of a source on a node of its own every 0.2 ns from 0.8 to 3.6 ns after each edge read every word right with `reltol=2e-3` too. A reference run with `reltol=1e-4` and corners every 0.2 ns from 0.5 to 4 ns after each edge read the same words as the default. The split at sense enable at tt is 292 mV or more after the offset (the sense-margin row), so no circuit change was made.

The reference run also dates the DOUT edges of the cut 92 to 211 ps earlier than the default (136 ps on average over 28 edges). The access benches, which force a corner every 0.2 ns across each measured read, lie 81 to 97 ps later than the reference on the same cut. The access figures therefore err on the slow side by about 4 % at tt.

## Solver options tried for this budget

Each option was run by hand at tt on a 21-cycle cut of the present function sequence (reset, writes of rows 0 to 7 of column address 3, their reads) started from the inverse checkerboard by `.ic` with `uic`, and its DOUT edges were compared with a reference run at `reltol=1e-4` with fine steps across every access. The runs went in batches of three to seven at a time on eight cores, and CPU seconds compare only within a batch. Batches 1 and 4 ran the default beside the options.

| Batch | Option | CPU (s) | Reads | DOUT edges against the reference, mean |
|---|---|---|---|---|
| 1 | default | 101 | right | 134 ps late |
| 1 | `trtol=15` | 77 | 4 bits wrong in 2 reads | |
| 1 | `chgtol=1e-13` | 63 | 12 bits wrong in 4 reads | |
| 1 | `abstol=1e-10` | 100 | right | 134 ps late |
| 1 | `vntol=1e-5` | 97 | right | 134 ps late |
| 2 | `gmin=1e-10`, `rshunt=1e9`, `itl4=10` | 99 to 101 | right | |
| 3 | `trtol=10` | 91 | right | 155 ps late |
| 3 | `chgtol=3e-14` | 82 | right | 254 ps late |
| 4 | default | 123 | right | 134 ps late |
| 4 | `chgtol=1e-13` with a corner every 0.275 ns from 1 to 3.2 ns after each access edge | 104 | right | 172 ps late |
| 4 | `chgtol=1e-13` with a corner every 0.55 ns over the same span | 90 | right | 217 ps late |

The combination of `chgtol=1e-13` with fine steps across every sense window saved 16 to 26 % and read every word of both cuts right, so it was put to the acceptance test: access_fast and access_economy at tt with the same option. access_economy read 2.165 ns against 2.106 ns with the default (2.8 %), and in access_fast the economy read of word 58, which has no fine steps of its own, returned the wrong bit 3, so the first fast read after it saw no DOUT edge. The option failed the test and is not used. `abstol` and `vntol` save less than the spread between runs, and the rest lose reads or move DOUT by more. The function benches keep the default tolerances.

Three stimulus changes were tried on the same cut: the inputs changing 1, 2, 18 or 19 ns after the edge in place of at the clock's fall (113, 111, 231 and 232 s against 101 s and 215 s in their batches), CLK high for 3 ns (95 s against 101 s), and a clock without breakpoints from a smooth source (47 s, but the solver stepped over clock edges, CLK rose up to 1 ns late in the record and the reads were wrong). None was kept.

## 160 and 165 cycles from the inverse checkerboard, and the cases put back

At commit 8d44c62 both benches started from the inverse checkerboard by `.ic` with `uic`, so every checkerboard write must flip all four cells of its word and no operating point is solved. The aliasing case was shared out, row numbers going into the even rows of column address 0 in func_fast and into the odd rows in func_economy, with column numbers across row 0 in func_economy. Transition cases were also run in one bench only, and that did not keep every case, although this record, the review's row V1 and the budget row said so. The read cut by a reset, the economy power-down and mode changes, and a rewrite that flips its cells after the cut write were lost (doc/failures/function-cases-lost.md). They are back: func_fast holds 166 cycles (76 reads, 74 before) and func_economy 170 (78 reads, 77 before).

What was timed, and what was not:

- func_fast's cut to 160 cycles was run by hand at tt, two at a time on eight cores beside a clean copy of commit 13d53af: 828 s of CPU against 977 s (13210 time points against 15702), with 0 errors in 74 reads.
- func_economy's cut to 165 cycles was not timed side by side with the 192-cycle sequence. The earlier version of this record gave it 916 s "at tt and at ss" without the corner or the commit of that figure, and no run folder of it is kept, so the figure is withdrawn. In the CI runs its five runs took 69.00 CPU minutes on 192 cycles (commit 568a4cd) and 77.85 on 165 (commit 32a3ab0), while decks that did not change took 23 to 29 % more in the second, so no saving of func_economy is shown.
- The model bench's "about 24 % less" in the README and the budget row named no run. Of its parts, only the chain deck was timed side by side (below). Its five CI runs took 18.53 CPU minutes (commit 568a4cd), 18.79 (commit 500352e) and 18.76 (commit 32a3ab0), the offset deck's tighter tolerance included.

The cases put back were timed side by side with the sequences of commit 8d44c62: `signoff sim signoff/homram.toml func_fast func_economy --corner tt -j 2` on commit 546d542 and on a clone of 8d44c62, four runs at once on eight cores.

| Bench | Cycles | Reads | Time points | CPU (s) | Errors |
|---|---|---|---|---|---|
| func_fast, 8d44c62 | 160 | 74 | 13210 | 962 | 0 |
| func_fast, 546d542 | 166 | 76 | 13607 | 1016 | 0 |
| func_economy, 8d44c62 | 165 | 77 | 15282 | 1039 | 0 |
| func_economy, 546d542 | 170 | 78 | 15575 | 1121 | 0 |

The cases cost 5.6 % more CPU in func_fast and 7.8 % more in func_economy, against 3.0 and 1.9 % more time points. On commit 546d542 func_fast also read every word right at ff (1248 s, two runs at once, with inner nodes saved for row V12 of the review), and func_economy at tt in a run of its own beside it (1118 s).

## Fine steps of the access benches

The access, economy and wake benches force a corner every 0.2 ns from 0.2 ns before each measured edge. The span now ends 4 ns after the edge, past the latest DOUT edge (3.3 ns after it at ss), in place of 6 ns; the power bench keeps 6 ns, because it integrates the supply current over the whole access. Run by hand with `signoff sim`, access_fast, access_economy and wake read 2.105, 2.106 and 4.101 ns at tt, as before. At ss access_fast read 3.131 ns against 3.114 ns, all of it in the first fast read after an economy access (3.113 to 3.131 ns), whose corners now fall at other times around its DOUT edge; access_economy read 3.133 ns and wake 5.133 ns, as before. The move, 0.55 %, is within the 136 ps by which the default tolerances date DOUT late on the reference run of the cut above.

## Where the time points go

In a `signoff sim` run of the 160-cycle func_fast at tt (800 s of CPU, 13210 time points; the record does not name its commit), the time points fall at about 52 a cycle over the 4.5 ns from CLK's rise to the end of the access (decode, wordline, sense, DOUT, precharge), 19 over CLK's fall with the inputs changing, and 10 over the quiet rest of the 20 ns cycle. Only the quiet rest depends on the step ceiling. The first 40 cycles of func_fast at tt and of func_economy at ss were run with ceilings of 2, 5 and 10 ns, three at a time among six on eight cores: func_fast took 222, 219 and 223 s, func_economy 242, 233 and 228 s. The 2 ns ceiling stays.

## The precharge_width fault

The precharge_width fault reruns the whole model bench at every corner, 17.39 CPU minutes in the CI run of commit 32a3ab0, and a short transistor row would cost far less. The patched copy of commit 8d44c62 (the three precharge pfets at 0.42 um) was run once with `signoff sim signoff/homram.toml access_economy wake --corner ss -j 2`. Both rows were met: access_economy read 3.001 ns with both reads right (3.133 ns unpatched in the CI run of commit 32a3ab0), and wake read 4.959 ns (5.133 ns). Both benches judge DOUT3 alone, which is read through the drawn column, and the patch does not touch its bitline precharge; only that slice's data-line precharge narrows. No short transistor row fails, so the fault keeps the model's March as its target.

## A deck shared by the short benches

A whole-macro deck set up in 8.5 s of CPU before its first time point (func_fast at tt stopped at 0.1 ns, with the simulator settings of the sign-off). The rows read each figure under its own bench's name (access_fast.tacc_ns, access_economy.tacc_ns, wake.twake_ns), so a shared deck would still run once for each of them, and the setup it could save is about 1.4 CPU minutes over the five corners. The benches stay apart.

## The model bench's block decks

The model bench runs four block decks at each corner, and the precharge_width fault runs it again at each corner. With the sequencer's deck stepped finely only around its measured edges, one model run at tt spent 54 s on the sequencer, 59 s on the slice, 7 s on the chain (21 s at the old 5 ps ceiling), 7 s on the decoder, 80 s on the offset deck and 29 s on the macro read (seven runs at once on eight cores).

- chain_timing: a 20 ps ceiling in place of 5 ps moved every edge time by less than 1 % at tt and ss (largest 0.86 %, COLEN's fall after WLEN's at tt) and took 9.2 s in place of 40.9 s run side by side. The model's agreement went from 0.86 to 1.15 % at tt and from 2.99 to 3.08 % at ss, with its access time 2.077 against 2.083 ns and 3.172 against 3.175 ns. Kept.
- slice_rw: ceilings of 10, 20 and 40 ps moved the write slack by 2.8, 9.0 and 45 %. A 20 ps ceiling with a corner every 20 ps over the restore and the first three accesses took 54 s against 77 s at tt, but at ss it moved the data-line split by 1.5 % and the DOUT glitch from 33.1 to 37.2 mV. Not kept: the slice keeps its 5 ps ceiling.
- The offset deck was found to hang on the solver's tolerance (doc/failures/sense-offset-tolerance.md). Its fix costs about 45 % more on that deck, about 8 CPU minutes over the 20 offset runs of a sign-off (model, its fault and the sense margin).

## The final CI runs of this work

In the CI run of commit 500352e (.ci/run in a fresh clone with an empty HOME, eight simulations at once on eight cores) the ten function runs took 13.4 to 18.1 CPU minutes, 159.7 in all, and the whole sign-off 249.5. In the CI run of commit 32a3ab0, which changed no deck, they took 13.1 to 17.2 minutes, 152.3 in all, and the whole sign-off 240.3 (doc/run_times.md), against 136.6 and 210.1 in the CI run of commit 568a4cd. Decks that did not change since 568a4cd took 23 to 29 % more CPU in the run of 32a3ab0 (power 3.04 against 2.35 minutes, pd_current 0.59 against 0.47, core_rw 3.99 against 3.25), so the machine ran slower, and the savings that were timed side by side above (func_fast's cut and the chain deck) are hidden by that spread. The budget is missed, and it stays under ci-time in signoff/pending.

In the CI run of commit f1646e4, with the cases put back (166 and 170 cycles), the ten function runs took 16.8 to 24.0 CPU minutes, 200.4 in all, and the whole sign-off 331.5 minutes and 58.2 minutes of wall time on eight cores. Decks that did not change since the run of 32a3ab0 took 22 to 58 % more CPU in it (access_fast 9.12 against 7.45 minutes, power 3.75 against 3.04, core_rw 5.97 against 3.99, the model 29.61 against 18.76), and the side-by-side runs above put the cost of the cases at 5.6 and 7.8 %, so most of the rise is the machine's spread. Every figure of the results was the same as in the run of 32a3ab0.
