# Column mux: writes failed at fs in the drawn array

With the 6 um write driver and 1 um mux nfets, `signoff sim signoff/array.toml array_rw --corner fs` gave errors = 64, one failure for every write that had to flip a cell and for the read after it. In a copy of the fs deck cut to the first write, WL crossed half VDD at 3.09 ns and held for 0.59 ns, but WDEN reached half VDD only 0.21 ns after WL and SELB0 0.23 ns after it. Until then the open cell pulled the floating BLB from 1.62 V to 0.8 V through its access transistor. DL was low by 3.45 ns, and BL followed through the 1 um mux nfet about 60 ps later. When WL closed, the cell stood at q = 0.82 V and qb = 0.31 V and recovered.

Copies of that deck were run with one change each. A 1 um cross-coupled pfet pair on DL and DLB held DLB at 1.3 V but left BLB at 0.75 V behind the mux pfet, and the cell still recovered (q = 0.88 V). A two-inverter WDEN buffer in each driver sharpened the edge but delayed it by more than it gained. One 8 um enable nfet shared by both data legs came close (q = 0.76 V, qb = 0.49 V). Mux nfets of 1.5 um flipped the cell barely, 2 um flipped it with q = 0.59 V and qb = 0.46 V at the end of the pulse, and 3 um gained little more because SEL then rose later.

The mux nfets are now 2 um, in the schematic and in the drawn leg, whose select tracks moved up by 1 um to make room. `signoff sim signoff/array.toml array_rw` then gave errors = 0 at all five corners, with dl_split_min_mv = 283 at fs, and `signoff sim signoff/core.toml core_rw --corner fs` gave errors = 0.
