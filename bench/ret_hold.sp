* homram bitcell hold static noise margin in retention

* V_RET_MIN, the lowest retention level of the datasheet
.param v_ret_min = 0.70

* bias for retention
vwl wl 0 0
vbl bl 0 0
vblb blb 0 0
vvddar vddar 0 {v_ret_min}

* place the cell
x1 bl blb wl vddar 0 bitcell

* Force one storage node at a time through a 1 ohm resistor, the other
* resistor being 1e13 ohm, and record both nodes at the cell so the drop in
* the resistor does not matter. alter swaps the two resistors between the
* sweeps, so both half curves come from this one instance and its mismatch.
* The forced node runs 10 % past each rail of the retention level so the
* stable points lie inside the sweep.
vsweep sweep 0 dc 0
eforce force 0 sweep 0 {v_ret_min}
rforceq force x1.q 1
rforceqb force x1.qb 1e13

.save v(x1.q) v(x1.qb) v(vddar)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep q, record qb
dc vsweep -0.1 1.1 0.002
wrdata ret_hold_q.txt v(x1.q) v(x1.qb) v(vddar)

* sweep qb, record q
alter rforceq 1e13
alter rforceqb 1
dc vsweep -0.1 1.1 0.002
wrdata ret_hold_qb.txt v(x1.q) v(x1.qb) v(vddar)

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage ret_hold
.endc

.end
