# Slice benches: storage nodes named through the old wrapper

When the extracted core replaced the core_wires wrapper in slice_core, slice_rw and slice_write still named the cells of column 3 through the wrapper (`xa.xcore.xcore.xr15.q`, `xa.xcore.bl`). Neither name exists any more, so their .ic lines set nothing and the measures of the write had no vector to read. The crossings configuration also lacked the core, so it simulated the schematic core with no bitline wire at all, which made every write and restore look faster than in the macro.

Both benches now use the names of the flat extraction (`xa.xcore.xr15_q`, `xa.xcore.xsa_ql`) and take the column 3 bitlines at the slice (`xa.bl`). crossings/crossings.toml gives the core as a netlist that `scripts/crossings.py decks` writes from `signoff extract signoff/homram.toml core`, with each capacitor scaled by the corner's wire. At ss, `signoff sim crossings/crossings.toml slice_rw --corner ss --samples 0` and `signoff sim signoff/homram.toml slice_rw --corner ss` then gave the same restore times (0.298 ns for the bitline, 0.426 ns for the data line) and splits within 0.6 mV. slice_rw also prints the write slack now (the wordline's fall less the cell's flip, as in slice_write), which was 0.169 ns at ss.
