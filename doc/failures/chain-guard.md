# Delay chain: late WLEN after PREB

In the first cut the row enable came from two gates behind the precharge interlock, OPEN = TDEC and PREB through a NAND2 and an inverter, then WLEN = ACT and OPEN through another NAND2 and inverter. The chain_timing bench at tt (`signoff sim signoff/homram.toml chain_timing --corner tt`) measured 0.23 ns from PREB rising to WLEN rising, against about 0.1 ns intended, and the extra time falls straight into the read access.

WLEN is now a NOR2 of OPENB and the latch's own complement ACTB, one gate after the interlock. This also closes the row one gate earlier, because ACTB rises before ACT falls. The guard is now 0.14 ns at tt, 0.21 ns at ss and 0.10 ns at ff. It still exceeds 0.1 ns at ss because the interlock waits for the 150 fF PREB line itself to cross the NAND2 threshold.
