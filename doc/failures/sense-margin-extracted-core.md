# Sense margin: split decks stopped on an .ic of the extracted core

Once the extracted core replaced the schematic one in the macro, `signoff sim signoff/homram.toml sense_margin --corner tt` stopped in both macro reads with an ".ic syntax error". The reads start from the array's state, whose .ic lines name the cells of column 3 of each slice as the extraction names them (`xr15_q`, `xr15_qb`). The command bench inlined the macro's levels itself and took the schematic core from netlist/core.spice, whose cells are named `xr15.q`, and its cell list lacked core, so $SIGNOFF_NETLIST did not carry the extraction either.

The bench's cell list now includes core, and the split decks inline the project's levels through `homram.deck.inline`, which leaves out any level whose subcircuit $SIGNOFF_NETLIST already defines, as signoff does for its own decks. The same command then met the row at tt with 292.06 and 324.79 mV, and the CI run of commit e8fd2a4 met it at every corner.
