* homram economy read access

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/access_economy.inc

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3)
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

* measure CLK pin to each DOUT pin
* Word 63 reads 0101 in tacc_read0, which raises DOUT0 and DOUT2 and drops
* DOUT1 and DOUT3 after a read of 1010, and 1010 in tacc_read1.
foreach bit 0 2
  let arm = tacc_read0_edge - 1e-9
  meas tran tacc_read0_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_read0_edge rise=1
  let arm = tacc_read1_edge - 1e-9
  meas tran tacc_read1_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_read1_edge fall=1
end
foreach bit 1 3
  let arm = tacc_read0_edge - 1e-9
  meas tran tacc_read0_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_read0_edge fall=1
  let arm = tacc_read1_edge - 1e-9
  meas tran tacc_read1_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_read1_edge rise=1
end

* check each DOUT pin before the next edge
* Count the wrong levels one at a time: a low level can be slightly negative,
* and compose would read "1.62 -6e-08" as one subtraction.
let wrong = 0
foreach bit 0 1 2 3
  meas tran level_read0_b$bit find v(dout$bit) at=$&tacc_read0_sample
  let wrong = wrong + (abs(level_read0_b$bit - tacc_read0_bit$bit * vsupply) gt 0.2 * vsupply)
  meas tran level_read1_b$bit find v(dout$bit) at=$&tacc_read1_sample
  let wrong = wrong + (abs(level_read1_b$bit - tacc_read1_bit$bit * vsupply) gt 0.2 * vsupply)
end

* worst read of each bit, and worst bit of each read
let worst = 0
let tacc_read0_ns = 0
let tacc_read1_ns = 0
foreach bit 0 1 2 3
  let bit_ns = 0
  let ns = tacc_read0_b$bit * 1e9
  let tacc_read0_ns = (ns gt tacc_read0_ns) * ns + (ns le tacc_read0_ns) * tacc_read0_ns
  let bit_ns = (ns gt bit_ns) * ns + (ns le bit_ns) * bit_ns
  let ns = tacc_read1_b$bit * 1e9
  let tacc_read1_ns = (ns gt tacc_read1_ns) * ns + (ns le tacc_read1_ns) * tacc_read1_ns
  let bit_ns = (ns gt bit_ns) * ns + (ns le bit_ns) * bit_ns
  let worst = (bit_ns gt worst) * bit_ns + (bit_ns le worst) * worst
  echo "tacc_bit{$bit}_ns = $&bit_ns"
end
echo "tacc_read0_ns = $&tacc_read0_ns"
echo "tacc_read1_ns = $&tacc_read1_ns"
echo "wrong_reads = $&wrong"

* A read that ends at the wrong level has no access time.
if wrong = 0
  echo "tacc_ns = $&worst"
else
  echo "error: DOUT at the wrong level in $&wrong of the 8 measured bits"
end

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage access_economy
.endc

.end
