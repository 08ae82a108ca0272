# Sense margin bench: runs killed for memory

The sense_margin bench simulates the whole macro with the kit's mismatch switched on, together with 32 extra sense amplifiers. Each such run holds about 3.5 GB, because every device instance gets its own model card. In the first whole `signoff run` (eight runs at a time on a 24 GB machine) the kernel's out-of-memory killer ended 6 of the 10 runs (tt, ss, and the first samples at sf and fs), so the row printed no figure at those corners. The runs that finished gave margins of 153.5 and 276.5 mV at ff and 182.4 mV at fs, and the second sample at sf stopped because one offset instance was still undecided at one ramp step.

The fix is still open. The bench must hold less memory (the 32 offset amplifiers and the macro read in separate lighter decks are not allowed by the row, so the macro's own devices are the place to look), or the runs must be spread so that no more than five mismatch runs of the macro overlap. The undecided instance needs a later sample point or a longer SAE pulse at sf.
