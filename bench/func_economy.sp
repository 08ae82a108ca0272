* homram function test, economy mode, 25 MHz

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/func_economy.inc

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3)

* DOUT is judged by level 0.5 ns before the edge after each read, so the
* step is left to the truncation-error control with a 2 ns ceiling. A 0.5 ns
* ceiling cost 1.7 times the CPU time for the same errors and reads.
* Start from the inverse checkerboard by .ic with uic, so that every
* checkerboard write must flip its cells and no operating point is solved.
.tran 0.1n {stim_stop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata dout.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3)

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage func_economy
.endc

.end
