# slice_rw: writes lost under mismatch at fs

`make crossings` ran slice_rw with 30 fixed-seed mismatch samples at fs, and 7 of them lost a write (3 errors each: the written cell did not flip, so its read-back and the next read were wrong). The 23 samples that wrote had 0.0002 to 0.085 ns between the cell's flip and the wordline's fall. The same bench met at ss in all 30 samples, with at least 0.114 ns of slack.

Cause: slice_rw has no delay chain. Standard cells stand in for it, and they end the wordline a fixed gate delay after the sense tap, 0.45 to 0.52 ns after it opens at fs. That is the 0.49 ns pulse that the first-cut review read at fs. A write in the macro gets its wordline from the delay chain, which holds it for 0.91 to 0.99 ns at fs under mismatch. slice_write writes the same cell through the chain's own pulse, wordline driver, write driver and column select, and every one of its 30 samples wrote both values with at least 0.552 ns of slack at fs and 0.803 ns at ss.

Fix: none in the macro. Its wordline pulse is not widened, because the pulse that a write in the macro gets leaves more than half a nanosecond of slack in every sample. The 7 slice_rw samples stay in the record as misses of the stand-in timing. All figures are from the `make crossings` run recorded in doc/crossings.md.
