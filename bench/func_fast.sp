* homram function test, fast mode, 50 MHz

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/func_fast.inc

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3)

* DOUT is judged by level 0.5 ns before the edge after each read, so a
* 0.5 ns maximum step is enough and keeps this long run short.
.tran 0.1n {stim_stop} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata dout.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3)
.endc

.end
