* homram power-down current

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/pd_current.inc

.save i(vvdd) i(vvdda)

* A settled transient: reset, one read, PD registered and CLK stopped low,
* then the macro is left to settle and the current is averaged over the
* last stretch. Nothing switches after the PD edge, so the step can grow.
*
* Start from the array's .ic state with uic. An operating point that holds
* the 512 storage nodes cost 35 s of CPU, and 120 s with mismatch, while the
* reset cycles at the start settle every other node anyway.
.tran 0.1n {stim_stop} 0 5n uic

.control
run

* average over the last two stretches
meas tran ivdd avg i(vvdd) from=$&window_from to=$&window_to
meas tran ivdda avg i(vvdda) from=$&window_from to=$&window_to
let earlier = 2 * window_from - window_to
meas tran ivdd_earlier avg i(vvdd) from=$&earlier to=$&window_from
meas tran ivdda_earlier avg i(vvdda) from=$&earlier to=$&window_from

let ipd_na = -(ivdd + ivdda) * 1e9
let ipd_earlier_na = -(ivdd_earlier + ivdda_earlier) * 1e9
echo "ipd_earlier_na = $&ipd_earlier_na"
echo "ipd_na = $&ipd_na"

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage pd_current
.endc

.end
