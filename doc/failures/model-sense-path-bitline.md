# Model: sense-path bitlines driven below ground

The sense-path deck of the `model` bench drove each bitline input down at the slice's bitline slew for the whole time the wordline was open, the wordline open time plus a 2 ns hold. At the high slews of the fast corners that ramp ended far below ground: at ff (6189 mV/ns) the deck of the CI run of commit 2638dfb took the bitline inputs to 1.98 - 13.2 V. The latch had already decided when they crossed 0 V, 0.18 ns after SAE, but the column mux's junctions and the data lines saw a level that no bitline can reach.

A bitline input now falls at the slew until it reaches 0 V, holds there until the wordline closes, and is then restored. `signoff sim signoff/homram.toml model` with the fixed deck gave a resolve time of 0.0554 ns at ff (0.0563 ns before) and 0.1065 ns at ss (0.1073 ns before), and model agreement of 1.27 % at ff and 2.99 % at ss (1.34 % and 3.02 % before), with 0 March failures at both corners.
