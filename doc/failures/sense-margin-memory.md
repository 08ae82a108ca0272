# Sense margin bench: runs killed for memory

The sense_margin bench simulated the whole macro with the kit's mismatch switched on, together with 32 extra sense amplifiers with their SAE buffers and DOUT flip-flops. Each such run held about 3.5 GB and took 24 minutes, because every device instance gets its own model card and the offset ramp kept the macro running for 675 ns. In the first whole `signoff run` (eight runs at a time on a 24 GB machine) the kernel's out-of-memory killer ended 6 of the 10 runs (tt, ss, and the first samples at sf and fs), so the row printed no figure at those corners. The second sample at sf stopped because one offset instance was still undecided at one ramp step, where its output was read at the SAE fall.

The bench is now a command bench (`python3 -m homram.sense`) that runs three decks in turn through the header and cell netlist of its corner and sample. Two short macro reads of word 63, one for a 0 and one for a 1, each start from their own array state and stop 6 ns after the read's edge. The offset deck holds only the 32 sense amplifiers, each behind the data lines of a slice (selected mux leg, three unselected legs, data-line precharge, write driver and wire), and finds each instance's offset by a bisection of ten steps between -80 and +80 mV. Each step presets every instance to 0, applies its probe and reads the decision 1.6 ns after SAE falls, when the output latch has settled, so no instance is left undecided by the timing of the read. An output between the rail bands is still an error.

The macro reads start from their .ic state with uic, because an operating point that holds the 512 storage nodes took about 120 s of CPU with mismatch (gmin stepping), which is longer than the read itself. `signoff sim signoff/homram.toml sense_margin --corner sf --samples 2 -j 1` met the row in both samples, including sample 2 that stopped before:

| Sample | Split, 0 read (mV) | Split, 1 read (mV) | Offset mean (mV) | Offset sigma (mV) | Margin (mV) | CPU (s) | Peak memory (GB) |
|---|---|---|---|---|---|---|---|
| 1 | 317.9 | 298.5 | -4.11 | 11.81 | 247.1 | 120 | 2.19 |
| 2 | 384.7 | 331.3 | 0.32 | 11.95 | 283.2 | 113 | 2.19 |

Each run spends about 28 s of CPU on each macro read and 60 s on the offset deck. The macro reads hold 2.19 GB and the offset deck 1.51 GB.
