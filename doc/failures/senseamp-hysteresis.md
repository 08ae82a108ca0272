# Sense amplifier: latched state biased the next decision

The first sense amplifier drove the NAND set-reset latch straight from the StrongARM outputs OL and OR, each on the top nfet of its NAND. In a scratch offset deck (32 instances on one input ramp, typical corner) 7 to 11 of the 32 instances never changed state within ±80 mV, and the instance without mismatch kept its old output at ±30 mV. The gate capacitance that a NAND input presents depends on what the latch holds, so the StrongARM output on the side of the last decision was the lighter one and fell first again. Moving the StrongARM output to the bottom nfet left 14 mV of bias. Two small inverters per side now isolate OL and OR from the latch, and the instance without mismatch switches within one 2 mV ramp step of zero.
