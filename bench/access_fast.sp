* homram fast read access

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/access_fast.inc

.save v(clk) v(dout3)
.csparam vsupply={vdd}

.tran 0.02n {stim_stop} 0 0.05n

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
compose levels values $&level_steady0 $&level_steady1 $&level_first1 $&level_first0
compose expected values $&tacc_steady0_bit3 $&tacc_steady1_bit3 $&tacc_first1_bit3 $&tacc_first0_bit3
let wrong = length(levels) * mean(abs(levels - expected * vsupply) gt 0.2 * vsupply)

let tacc_steady0_ns = tacc_steady0 * 1e9
let tacc_steady1_ns = tacc_steady1 * 1e9
let tacc_first1_ns = tacc_first1 * 1e9
let tacc_first0_ns = tacc_first0 * 1e9
compose times values $&tacc_steady0_ns $&tacc_steady1_ns $&tacc_first1_ns $&tacc_first0_ns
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
