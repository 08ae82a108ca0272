# Retention window: the supply current rang from step to step

The first run of the retention bench at tt (`signoff sim signoff/homram.toml retention --corner tt` on the working tree of the retention mode) failed its own settling check: the two halves of the window's supply current differed by 4.4 %, against the 2 % that counts as settled.

Cause: with nothing switching, the step grew to the 20 ns ceiling, and the trapezoidal rule rang. The VDD current alternated between about +160 and -168 nA from one time point to the next, around a mean of about 1 nA, and the halves averaged different shares of the ringing. The rails themselves moved by less than 0.3 mV.

Fix: the macro deck of the retention bench integrates with Gear (`.option method=gear`). At tt the halves then agreed within 0.05 % and the window's current was 3.95 nA. The bench measures no fast edge, so the method's damping of ringing costs it no figure. The other whole-macro benches keep the default method.
