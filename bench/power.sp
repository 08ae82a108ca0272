* homram active power, fast mode, 50 MHz

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/power.inc

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) i(vvdd) i(vvdda) v(vdd) v(xdut.vddp)

* The supply currents are integrated by the post script. The stimulus puts a
* PWL source with a corner every 0.2 ns on a node of its own over each access,
* so the step follows every current pulse and may grow to the 2 ns ceiling
* only where the macro is quiet.
* Start from the array's .ic state with uic. An operating point that holds
* the 512 storage nodes cost 35 s of CPU, and 120 s with mismatch, while the
* reset cycles at the start settle every other node anyway.
.tran 0.02n {stim_stop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata dout.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3)
wrdata power.txt i(vvdd) i(vvdda)

* print the periphery switch's droop over the measured accesses
let switch_drop = v(vdd) - v(xdut.vddp)
meas tran vddp_droop max switch_drop from=$&window_from to=$&window_to
let vddp_droop_mv = vddp_droop * 1000
echo "vddp_droop_mv = $&vddp_droop_mv"

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage power
.endc

.end
