* homram wake from power-down

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/wake.inc

.save v(clk) v(pd) v(dout3)
.csparam vsupply={vdd}

* The stimulus puts a PWL source with a corner every 0.2 ns on a node of its
* own from just before PD release to the end of the read, so the step stays
* fine there and may grow to the 2 ns ceiling before it.
* Start from the array's .ic state with uic. An operating point that holds
* the 512 storage nodes cost 35 s of CPU, and 120 s with mismatch, while the
* reset cycles at the start settle every other node anyway.
.tran 0.02n {stim_stop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run

* record CLK, PD and DOUT3
wrdata wake.txt v(clk) v(pd) v(dout3)

let vhalf = vsupply / 2

* measure PD pin release to DOUT3 pin
let arm = wake_release - 1e-9
meas tran twake trig v(pd) val=$&vhalf td=$&arm fall=1 targ v(dout3) val=$&vhalf td=$&wake_release fall=1

* check DOUT3 held high before release and low after the read
meas tran level_before find v(dout3) at=$&wake_release
meas tran level_after find v(dout3) at=$&wake_sample
let held = level_before gt 0.8 * vsupply
let read = level_after lt 0.2 * vsupply
let right = held * read

let twake_ns = twake * 1e9
if right
  echo "twake_ns = $&twake_ns"
else
  echo "error: DOUT3 was $&level_before V at release and $&level_after V after the read"
end

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage wake
.endc

.end
