# core_rw: loads on the schematic

The first `signoff run signoff/core.toml` passed DRC, LVS and the planted fault, but failed core_function with "colmux, precharge has no layout yet; met on the schematic". The testbench loads the data lines with the three sibling columns' mux legs and the data-line precharge, and those leaf cells had schematics only, so the row counted as a schematic result although the core itself was extracted.

The layout script now also writes the mux leg and the precharge as cells of their own, from the same procedures that draw them in the column, with the substrate tap and supply pad that the column otherwise provides. Both are DRC clean and match their schematics, and core.toml gives them their layouts, so every transistor in core_rw comes from an extraction (`signoff sim signoff/core.toml core_rw --corner tt` reports "Extracted netlists"). The macro's configuration still simulates the other fifteen columns from their schematics.
