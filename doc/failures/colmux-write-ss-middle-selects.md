# Column mux: writes through selects 1 and 2 failed at ss

Once the write driver's stacks were widened from 4 to 6 um, `signoff sim signoff/array.toml array_rw --corner ss` gave errors = 32. Every write through select 1 or 2 that had to flip a cell failed, while selects 0 and 3 passed. The same layout with 4 um stacks had passed at ss.

Every write at ss was close to failing. In a copy of the ss deck cut to the first three writes, the select 0 write left the cell at q = 0.29 V and qb = 0.44 V when WL closed and only then resolved. The wider stacks put 48 um of gate on WDEN, which reached half VDD 0.23 ns after WL. SEL1 and SEL2 each run between two other select tracks at the minimum metal spacing and couple 13.6 fF into each neighbour over the array, where SEL0 and SEL3 have a single such neighbour. That puts about 33 fF of wire on a middle select against about 25 fF on an outer one, and SEL1 and SEL2 crossed half VDD 20 ps later than SEL0. The select 1 and 2 writes then ended with the cell near its trip point, and it fell back.

The 2 um mux nfets (see "Column mux: writes failed at fs in the drawn array") bring BL down before WL closes at ss too. The cut ss deck wrote all three cells, each well past its trip point when WL closed, and `signoff sim signoff/array.toml array_rw --corner ss` gave errors = 0 with dl_split_min_mv = 158. The close select tracks still load the middle selects more than the outer ones.
