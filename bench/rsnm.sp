* homram bitcell read static noise margin

* bias for a read
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vvdda vdda 0 {vdda}

* place the cell
x1 bl blb wl vdda 0 bitcell

* Force one storage node at a time through a 1 ohm resistor, the other
* resistor being 1e13 ohm, and record both nodes at the cell so the drop in
* the resistor does not matter. alter swaps the two resistors between the
* sweeps, so both half curves come from this one instance and its mismatch.
* The forced node runs 10 % past each rail so the stable points lie inside
* the sweep.
vsweep sweep 0 dc 0
eforce force 0 sweep 0 {vdd}
rforceq force x1.q 1
rforceqb force x1.qb 1e13

.save v(x1.q) v(x1.qb)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep q, record qb
dc vsweep -0.1 1.1 0.002
wrdata rsnm_q.txt v(x1.q) v(x1.qb)

* sweep qb, record q
alter rforceq 1e13
alter rforceqb 1
dc vsweep -0.1 1.1 0.002
wrdata rsnm_qb.txt v(x1.q) v(x1.qb)

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage rsnm
.endc

.end
