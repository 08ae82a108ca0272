* homram fast read access

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/access_fast.inc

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
* Word 63 reads 0101 in tacc_steady0 and tacc_first0, which raises DOUT0 and
* DOUT2 and drops DOUT1 and DOUT3 after a read of 1010, and 1010 in
* tacc_steady1 and tacc_first1, the other way round.
foreach bit 0 2
  let arm = tacc_steady0_edge - 1e-9
  meas tran tacc_steady0_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_steady0_edge rise=1
  let arm = tacc_steady1_edge - 1e-9
  meas tran tacc_steady1_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_steady1_edge fall=1
  let arm = tacc_first1_edge - 1e-9
  meas tran tacc_first1_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_first1_edge fall=1
  let arm = tacc_first0_edge - 1e-9
  meas tran tacc_first0_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_first0_edge rise=1
end
foreach bit 1 3
  let arm = tacc_steady0_edge - 1e-9
  meas tran tacc_steady0_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_steady0_edge fall=1
  let arm = tacc_steady1_edge - 1e-9
  meas tran tacc_steady1_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_steady1_edge rise=1
  let arm = tacc_first1_edge - 1e-9
  meas tran tacc_first1_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_first1_edge rise=1
  let arm = tacc_first0_edge - 1e-9
  meas tran tacc_first0_b$bit trig v(clk) val=$&vhalf td=$&arm rise=1 targ v(dout$bit) val=$&vhalf td=$&tacc_first0_edge fall=1
end

* check each DOUT pin before the next edge
* Count the wrong levels one at a time: a low level can be slightly negative,
* and compose would read "1.62 -6e-08" as one subtraction.
let wrong = 0
foreach bit 0 1 2 3
  meas tran level_steady0_b$bit find v(dout$bit) at=$&tacc_steady0_sample
  let wrong = wrong + (abs(level_steady0_b$bit - tacc_steady0_bit$bit * vsupply) gt 0.2 * vsupply)
  meas tran level_steady1_b$bit find v(dout$bit) at=$&tacc_steady1_sample
  let wrong = wrong + (abs(level_steady1_b$bit - tacc_steady1_bit$bit * vsupply) gt 0.2 * vsupply)
  meas tran level_first1_b$bit find v(dout$bit) at=$&tacc_first1_sample
  let wrong = wrong + (abs(level_first1_b$bit - tacc_first1_bit$bit * vsupply) gt 0.2 * vsupply)
  meas tran level_first0_b$bit find v(dout$bit) at=$&tacc_first0_sample
  let wrong = wrong + (abs(level_first0_b$bit - tacc_first0_bit$bit * vsupply) gt 0.2 * vsupply)
end

* worst read of each bit, and worst bit of each read
let worst = 0
let tacc_steady0_ns = 0
let tacc_steady1_ns = 0
let tacc_first1_ns = 0
let tacc_first0_ns = 0
foreach bit 0 1 2 3
  let bit_ns = 0
  let ns = tacc_steady0_b$bit * 1e9
  let tacc_steady0_ns = (ns gt tacc_steady0_ns) * ns + (ns le tacc_steady0_ns) * tacc_steady0_ns
  let bit_ns = (ns gt bit_ns) * ns + (ns le bit_ns) * bit_ns
  let ns = tacc_steady1_b$bit * 1e9
  let tacc_steady1_ns = (ns gt tacc_steady1_ns) * ns + (ns le tacc_steady1_ns) * tacc_steady1_ns
  let bit_ns = (ns gt bit_ns) * ns + (ns le bit_ns) * bit_ns
  let ns = tacc_first1_b$bit * 1e9
  let tacc_first1_ns = (ns gt tacc_first1_ns) * ns + (ns le tacc_first1_ns) * tacc_first1_ns
  let bit_ns = (ns gt bit_ns) * ns + (ns le bit_ns) * bit_ns
  let ns = tacc_first0_b$bit * 1e9
  let tacc_first0_ns = (ns gt tacc_first0_ns) * ns + (ns le tacc_first0_ns) * tacc_first0_ns
  let bit_ns = (ns gt bit_ns) * ns + (ns le bit_ns) * bit_ns
  let worst = (bit_ns gt worst) * bit_ns + (bit_ns le worst) * worst
  echo "tacc_bit{$bit}_ns = $&bit_ns"
end
echo "tacc_steady0_ns = $&tacc_steady0_ns"
echo "tacc_steady1_ns = $&tacc_steady1_ns"
echo "tacc_first1_ns = $&tacc_first1_ns"
echo "tacc_first0_ns = $&tacc_first0_ns"
echo "wrong_reads = $&wrong"

* A read that ends at the wrong level has no access time.
if wrong = 0
  echo "tacc_ns = $&worst"
else
  echo "error: DOUT at the wrong level in $&wrong of the 16 measured bits"
end

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage access_fast
.endc

.end
