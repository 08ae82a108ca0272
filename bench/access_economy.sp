* homram economy read access

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/access_economy.inc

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
let arm = tacc_read0_edge - 1e-9
meas tran tacc_read0 trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout3) val=$&vhalf td=$&tacc_read0_edge fall=1
let arm = tacc_read1_edge - 1e-9
meas tran tacc_read1 trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout3) val=$&vhalf td=$&tacc_read1_edge rise=1

* check DOUT3 before the next edge
meas tran level_read0 find v(dout3) at=$&tacc_read0_sample
meas tran level_read1 find v(dout3) at=$&tacc_read1_sample

* count the wrong levels one read at a time; a low level can be slightly
* negative, and compose would read "1.62 -6e-08" as one subtraction
let wrong = 0
let wrong = wrong + (abs(level_read0 - tacc_read0_bit3 * vsupply) gt 0.2 * vsupply)
let wrong = wrong + (abs(level_read1 - tacc_read1_bit3 * vsupply) gt 0.2 * vsupply)

let tacc_read0_ns = tacc_read0 * 1e9
let tacc_read1_ns = tacc_read1 * 1e9
let times = vector(2)
let times[0] = tacc_read0_ns
let times[1] = tacc_read1_ns
let worst = vecmax(times)
echo "tacc_read0_ns = $&tacc_read0_ns"
echo "tacc_read1_ns = $&tacc_read1_ns"
echo "wrong_reads = $&wrong"

* A read that ends at the wrong level has no access time.
if wrong = 0
  echo "tacc_ns = $&worst"
else
  echo "error: DOUT3 at the wrong level after $&wrong of the measured reads"
end

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage access_economy
.endc

.end
