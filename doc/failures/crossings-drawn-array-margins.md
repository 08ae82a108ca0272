# Crossings: thinner write and sense margins on the drawn array

The crossings record made on the drawn array (`make crossings` on the working tree of commit 205192e, 21 of its 25 commands) shows three misses of the design's own derived checks that the estimated loads had hidden. slice_rw failed its writes at ff_rc_high_wires, where every capacitor is scaled by 1.3 (slice_errors 6, split0_mv -131, so the read after each failed write read the old data). The block-level sense window, built from decode_timing's wordline delay and slice_rw's time to a 150 mV split, is 33 ps short at ss and ss_rc_low. The restore ratio is 1.28 at ff and 1.16 at ff_rc_high_wires against 1.3. The cause is the drawn load: about 14.5 fF of wire on each data line and 7.2 fF on each bitline, against the earlier estimates, with the 2 um mux nfets adding junction capacitance to every bitline.

These are not fixed. Every whole-macro row holds at the five sign-off corners in the CI run of commit 205192e (function benches with no error, sense margin at least 96.9 mV at ss), and array_rw and core_rw write at every corner. A stronger write path at the shortest pulse and a longer sense delay in the chain are the fixes to try next. The row crossings-array in signoff/pending carries these misses and the four commands that were not run.
