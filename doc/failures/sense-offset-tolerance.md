# Sense-amplifier offset: a figure of the solver's tolerance

The offset deck (32 sense amplifiers behind their data lines, each bisected in 10 steps over +-80 mV, the model bench's and the sense-margin bench's) gave an offset that moved with the step ceiling. Run by hand at tt on the model bench's deck (seed 1), mean plus 4 sigma read:

| Setting | Mean plus 4 sigma (mV) | Sigma (mV) | Largest move of one instance against reltol=1e-5 (mV) |
|---|---|---|---|
| default tolerances, 0.1 ns ceiling | 53.9 | 12.3 | 8.0 |
| default tolerances, 0.05 ns ceiling (the deck as it was) | 68.6 | 15.9 | 7.2 |
| default tolerances, 0.02 ns ceiling | 65.5 | 15.0 | 5.8 |
| default tolerances, 0.01 ns ceiling | 60.8 | 14.0 | 2.7 |
| default tolerances, 0.005 ns ceiling | 59.2 | 13.6 | 0.6 |
| default tolerances, a corner every 25 or 50 ps over SAE and the regeneration only | 66.5 | 15.4 | 5.8 |
| `bypass=0`, 0.05 ns ceiling | 68.9 | 15.9 | 7.3 |
| `reltol=3e-4`, 0.1 ns ceiling | 61.4 | 14.2 | 3.4 |
| `reltol=1e-4`, 0.05 ns ceiling | 58.9 | 13.6 | 0.6 |
| `reltol=1e-4`, 0.1 ns ceiling | 58.8 | 13.6 | 0.6 |
| `reltol=1e-5`, 0.05 ns ceiling (reference) | 58.9 | 13.6 | |

Cause: near its offset an instance decides on a fraction of a mV between its data lines, and the default relative tolerance of 1e-3 lets the solver accept a node about 1.7 mV from its solution at 1.8 V. The error acts on each instance's decision like a random offset of a few mV, which widened the spread (sigma 15.9 against 13.6 mV) and moved the figure with any change of the time steps. Fine steps over the decision alone did not help, because the error is in the data lines' levels, which settle before SAE.

Fix: the offset deck sets `reltol=1e-4` and a step ceiling of its 0.1 ns sampling grid. It then agrees with the reference within 0.7 mV an instance, at tt (58.8 against 58.9 mV) and at ss (48.7 against 48.6 mV, where the deck as it was read 58.8 mV). The old figure erred on the safe side of the sense margin at both corners, by about 10 mV. A deck run costs about 45 % more CPU (109 against 76 s at tt, in one batch of seven runs at once on eight cores). A shorter timeline for each step (presets and SAE pulses of 1.2 ns in place of 2.4 ns) saved 3 % with the same offsets and was not kept.

The sizing record of the sense amplifier (doc/failures/senseamp-offset.md) was made with the old deck, so its sigmas carry the same error.
