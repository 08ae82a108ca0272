* homram fast read access

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/access_fast.inc

.save v(clk) v(dout3)
.csparam vsupply={vdd}

* The stimulus puts a PWL source with a corner every 0.2 ns on a node of its
* own around each measured read, so the step stays fine there and may grow to
* the 2 ns ceiling between the reads.
* Start from the array's .ic state with uic. An operating point that holds
* the 512 storage nodes cost 35 s of CPU, and 120 s with mismatch, while the
* reset cycles at the start settle every other node anyway.
.tran 0.02n {stim_stop} 0 2n uic

.control
run
let vhalf = vsupply / 2

* measure CLK pin to DOUT3 pin
let arm = tacc_steady0_edge - 1e-9
meas tran tacc_steady0 trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout3) val=$&vhalf td=$&tacc_steady0_edge fall=1
let arm = tacc_steady1_edge - 1e-9
meas tran tacc_steady1 trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout3) val=$&vhalf td=$&tacc_steady1_edge rise=1
let arm = tacc_first1_edge - 1e-9
meas tran tacc_first1 trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout3) val=$&vhalf td=$&tacc_first1_edge rise=1
let arm = tacc_first0_edge - 1e-9
meas tran tacc_first0 trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout3) val=$&vhalf td=$&tacc_first0_edge fall=1

* check DOUT3 before the next edge
meas tran level_steady0 find v(dout3) at=$&tacc_steady0_sample
meas tran level_steady1 find v(dout3) at=$&tacc_steady1_sample
meas tran level_first1 find v(dout3) at=$&tacc_first1_sample
meas tran level_first0 find v(dout3) at=$&tacc_first0_sample

* count the wrong levels one read at a time; a low level can be slightly
* negative, and compose would read "1.62 -6e-08" as one subtraction
let wrong = 0
let wrong = wrong + (abs(level_steady0 - tacc_steady0_bit3 * vsupply) gt 0.2 * vsupply)
let wrong = wrong + (abs(level_steady1 - tacc_steady1_bit3 * vsupply) gt 0.2 * vsupply)
let wrong = wrong + (abs(level_first1 - tacc_first1_bit3 * vsupply) gt 0.2 * vsupply)
let wrong = wrong + (abs(level_first0 - tacc_first0_bit3 * vsupply) gt 0.2 * vsupply)

let tacc_steady0_ns = tacc_steady0 * 1e9
let tacc_steady1_ns = tacc_steady1 * 1e9
let tacc_first1_ns = tacc_first1 * 1e9
let tacc_first0_ns = tacc_first0 * 1e9
let times = vector(4)
let times[0] = tacc_steady0_ns
let times[1] = tacc_steady1_ns
let times[2] = tacc_first1_ns
let times[3] = tacc_first0_ns
let worst = vecmax(times)
echo "tacc_steady0_ns = $&tacc_steady0_ns"
echo "tacc_steady1_ns = $&tacc_steady1_ns"
echo "tacc_first1_ns = $&tacc_first1_ns"
echo "tacc_first0_ns = $&tacc_first0_ns"
echo "wrong_reads = $&wrong"

* A read that ends at the wrong level has no access time.
if wrong = 0
  echo "tacc_ns = $&worst"
else
  echo "error: DOUT3 at the wrong level after $&wrong of the measured reads"
end

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage access_fast
.endc

.end
