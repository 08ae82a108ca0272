# Model: every economy read unknown at the first corner run

The first `signoff sim signoff/homram.toml model --corner tt` gave 0.96 % agreement on the fast read and 640 March failures under both simulators, every read of both economy runs. The model's precharge window had come out as -19.4 ns.

The window was read from a measure added to chain_timing for its economy read at 42 ns. That access follows fast-mode cycles, so PREB is already low when ACLK rises, and the measure found the fall of the next access instead. The chain forms the economy precharge pulse from ACLK to its decode tap whatever WRITE is, so the model now takes the window of the economy write at 62 ns (precharge_window_ns_write_economy, 0.575 ns at tt), which follows an economy access. The added measure was removed. The same run then gave 0 failures, and the March still fails when the restore exceeds the window (the precharge_width fault, 1.15 ns against 0.575 ns at tt, 640 failures).
