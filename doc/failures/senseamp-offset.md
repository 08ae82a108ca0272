# Sense amplifier: offset above the budget with a 1/0.3 latch

With the latch buffered, an input pair of 2/0.3 and a cross-coupled pair of 1/0.3 gave 18 to 22 mV of offset sigma at the typical corner (scratch offset deck, 32 instances with kit mismatch, seeds 1 and 2), so mean plus 4 sigma exceeded the 60 mV aim. The input pair has its gates near VDD and runs at a large overdrive, so it gains little before the latch regenerates, and the latch mismatch reaches the input almost undivided. A 2/0.3 latch (nfet and pfet) brought sigma to 14 to 15 mV. Widening the input pair to 3/0.3 brought it to 11.5 and 13.3 mV at tt (seeds 1 and 2) and to 10.3 to 11.6 mV at ss, sf, ff and fs (seed 1), with means within 1.6 mV of zero, at the cost of about 1.5 fF more on each data line.
