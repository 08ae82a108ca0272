# Delay chain: economy precharge started late

The first PREB control was NOR(ACT, IDLEPRE), then NOR with the decode tap, then a three-inverter taper into the 150 fF PREB line. In economy mode PREB fell 0.74 ns after ACLK at ss (`signoff sim signoff/homram.toml chain_timing --corner ss`, the write_economy cycle), which left a precharge window of 0.56 ns before PREB rose at the decode tap. The restore of a 0 V bitline needs about 0.9 ns at ss. The delay came from the series pull-up of the second NOR and the extra taper stage.

PREB is now one OAI21 (PREB = TDEC or not (ACT or IDLEPRE), fed by the inverted decode tap) and a two-inverter taper with a 1.5/3 um first stage and a 5/8 um driver. At ss PREB now falls 0.51 ns after ACLK, and the window is 0.85 ns with the decode tap at 1.34 ns. That is still 0.05 ns short of the quoted 0.9 ns restore, so the restore must be checked against the real precharge cell.
