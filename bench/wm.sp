* homram bitcell write margin by wordline sweep

* The cell starts with q high. The first ramp writes q low through BL, the
* bitlines then swap and the second ramp writes qb low through BLB, so both
* sides come from this one instance. Each ramp rises slowly enough for the
* flip to follow it and runs on to 1.2 vdd, so a cell that needs more than
* vdd on the wordline still flips and reports a negative margin.

* place the cell holding q high
vvdda vdda 0 {vdda}
x1 bl blb wl vdda 0 bitcell
.ic v(x1.q)={vdda} v(x1.qb)=0

* ramp the wordline twice
vwl wl 0 pwl(0 0 10n 0 610n {1.2*vdd} 620n 0 650n 0 1250n {1.2*vdd} 1260n 0)

* swap the bitlines between ramps
vbl bl 0 pwl(0 0 630n 0 635n {vdd})
vblb blb 0 pwl(0 {vdd} 630n {vdd} 635n 0)

.save v(wl) v(bl) v(blb) v(x1.q) v(x1.qb)

* A 0.5 ns maximum step keeps the wordline within 2 mV between points.
.tran 0.5n 1270n 0 0.5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata wm.txt v(wl) v(bl) v(blb) v(x1.q) v(x1.qb)

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage wm
.endc

.end
