* homram active power, fast mode, 50 MHz

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/power.inc

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) i(vvdd) i(vvdda)

* The supply currents are integrated by the post script, so the step stays
* fine enough to follow each access's current pulse.
.tran 0.02n {stim_stop} 0 0.05n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata dout.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3)
wrdata power.txt i(vvdd) i(vvdda)

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage power
.endc

.end
