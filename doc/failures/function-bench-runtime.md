# Function benches: run time over the budget

The simulation budget allows about 10 CPU minutes for each whole-macro function run. The first func_fast run at tt (`signoff sim signoff/homram.toml func_fast --corner tt`, 213 cycles, 0.5 ns step ceiling) took 23 minutes. A 15-cycle access deck run by hand with `rusage all` showed why: about 450 Newton iterations a cycle at 8 to 14 ms each for the roughly 3,000 transistors of the macro, its sequencer and the bench cells, and about 5 iterations for every accepted time point.

Raising the step ceiling to 2 ns cut the iterations of that deck by 2.6 times with the same errors and reads, and the function benches now use it. A step ceiling of 2 ns or none at all gave the same count, and `method=gear` or looser `vntol` and `abstol` saved under 10 %. The access benches keep a 0.05 ns ceiling, because a 2 ns ceiling moved the access time by 70 ps (3.6 %).

In the first whole CI run the function runs still took 17 to 27 minutes each, and the whole `signoff run` took 54 minutes on eight cores. The budget is still missed. The next step is fewer cycles per run or a lighter sequencer netlist, never a coarser check of DOUT.
