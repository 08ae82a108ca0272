# core_rw: phases taken at the wrong point

The first core_rw applied the chain's shortest phases (ff) at stand-ins for the chain outputs and then passed WLEN through the bank's buffer, NAND3 and inverter to the wordline. SAE has no such stages, so the wordline rose only 0.07 ns before SAE at tt, and at ss, sf and fs SAE fired before the wordline had opened. The data-line split at SAE was 5 to 10 mV there, and three of the six reads returned 1 (`signoff sim signoff/core.toml core_rw --corner ss,ff,sf,fs`).

The phases are now applied at the core's own pins. Every control, the wordlines included, reaches the core through the same two buffer stages, and the bench prints the wordline-to-SAE delay and the write pulse as they arrive (0.40 ns and 0.60 ns at tt, against 0.379 ns and 0.544 ns at the sources).
