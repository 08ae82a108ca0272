* homram economy read access

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/access_economy.inc

.save v(clk) v(dout3)
.csparam vsupply={vdd}

.tran 0.02n {stim_stop} 0 0.05n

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
compose levels values $&level_read0 $&level_read1
compose expected values $&tacc_read0_bit3 $&tacc_read1_bit3
let wrong = length(levels) * mean(abs(levels - expected * vsupply) gt 0.2 * vsupply)

let tacc_read0_ns = tacc_read0 * 1e9
let tacc_read1_ns = tacc_read1 * 1e9
compose times values $&tacc_read0_ns $&tacc_read1_ns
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
