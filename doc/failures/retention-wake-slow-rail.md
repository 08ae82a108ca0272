# Retention wake: a slow rail gave no figure

A copy of the design with the array switch drawn at 0.42/0.15 um, run with `signoff sim signoff/homram.toml retention --corner ss,sf` on the working tree of the retention mode on top of commit 7d0997c, ended both runs with an error in place of a wake time: VDDAR was still at 1.365 V (ss) and 1.298 V (sf) 40 ns after the exit. The ret_wake row then read "not measured" rather than a time over its 20 ns limit.

Cause: the bench looked for the rails' return only within the 40 ns stretch with the clock stopped after the exit, and treated a rail still short of 98 % at its end as a failed run.

Fix: a rail counts as back at its last rise through 98 % of its supply before the clock restarts, or, if it is still below that level then, at its first rise through it after the restart. Only a rail that never returns fails the run. The same records, evaluated again (`python3 -m homram.retention --evaluate`), gave 62.9 ns at ss and 66.2 ns at sf, against 1.64 and 1.43 ns with the 40 um switch. `tests/test_retention.py` checks both cases.
