# Sense margin bench: runs killed for memory

The sense_margin bench simulates the whole macro with the kit's mismatch switched on, together with 32 extra sense amplifiers. Each such run holds about 3.5 GB, because every device instance gets its own model card. In the first whole `signoff run` (eight runs at a time on a 24 GB machine) the kernel's out-of-memory killer ended 6 of the 10 runs (tt, ss, and the first samples at sf and fs), so the row printed no figure at those corners. The runs that finished gave margins of 153.5 and 276.5 mV at ff and 182.4 mV at fs, and the second sample at sf stopped because one offset instance was still undecided at one ramp step.

A whole-macro run without mismatch (access_fast at tt) was seen to hold 2.2 GB, so most of the memory goes with the macro's device instances rather than with the mismatch draw. The fix is still open: the runs must hold less memory, or no more than five mismatch runs of the macro may overlap. The undecided instance needs a later sample point or a longer SAE pulse at sf.
