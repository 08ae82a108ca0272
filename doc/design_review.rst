Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification, the plan and the locked limits. Each finding below was worked as a
concrete case through the plan, and the plan was changed before the first cut was
built. A second reading of the plan added the cases S1 to S3, and a review of the
first cut (waveforms of ``access_fast`` at ss, the run times, the pending list and
the read SNM recomputed from the runs' own butterfly files) added V1 to V8, a
reading of the run records added V9 to V11, and a cycle-by-cycle reading of the
function sequences before and after their cut to 160 and 165 cycles added V12 to
V16. The retention mode was planned and its plan reviewed before any of it was
built, with single-device and single-bitcell decks of the kit, which added RT1 to
RT7. A review of the drawn critical column (its script and picture, four mirrored
copies of its column checked in Magic, and its extracted sense amplifier swept
against the schematic one) added L1 to L5 before the whole array was drawn, and
building the array added L6 to L9. No limit was eased.

Severity is *blocking* (the specification cannot be met), *serious* (a row can pass
on a broken design or be lost at a corner), *moderate* (a case checks less than it
claims) or *minor*.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast mode at ss: a write to word 0x00 followed by a read of 0x05 or a write of
       0x04 with opposite data. COLEN and WDEN rose at ACLK, before the registered
       WE, DIN and column select settled, so old data reached released bitlines.
     - blocking
     - Precharge stays on and COLEN, WDEN and WLEN stay off until the decode tap,
       which follows the registers and predecoders with 30 % margin. The chain uses
       WRITE only after that tap.
     - Transition cases of ``func_fast`` (opposite writes in one column, write then
       read of another row) and the checked reads of ``power``.
   * - R2
     - ``sense_margin`` at ss, row 15 of column 15: SAE 0.4 ns after WLEN left the
       data-line split at 5 to 90 mV, because the mux pfet makes DL trail BL.
     - blocking
     - t_sense covers the WLEN buffer, NAND3, driver, far-end wordline and the split
       at the data lines, at least 0.75 ns at ss. The split is measured at DL.
     - ``sense_margin`` at every corner.
   * - R3
     - RSTB released inside the registers' recovery window at ss: registers left
       reset on different edges and word 0x1F was overwritten.
     - serious
     - RSTB asserts at once and is released through a two-flop synchroniser, whose
       output enables the clock gate.
     - The RSTB pulse in the transition cases of ``func_fast``, the Icarus reset test
       (``reset_test``, on the RTL and on the synthesised netlist), reset in each
       phase of the cycle in ``logic_bench``, and the recovery and removal checks
       inside the flow's setup and hold slack (``flow``).
   * - R4
     - An economy write left column 0 at 0 V, one fast CE-low cycle set a
       bitlines-ready flag without precharge, and the next fast read opened a
       wordline on a 0 V bitline. The wake edge skipped its precharge too.
     - serious
     - The interlock state is removed. Every access precharges during its own
       decode, and PREB's idle level follows IDLEPRE.
     - Power-down after a write in each mode and mode changes both ways in
       ``func_fast`` (20 ns cycle); power-down after an economy write and mode
       changes both ways, at consecutive edges and across an idle cycle, in
       ``func_economy`` (40 ns cycle, V13); and ``wake``, which starts from 0 V
       bitlines and data lines.
   * - R5
     - With precharge in series with decode, the first fast read after an economy
       access took 5.0 ns at ss, and only the steady read was measured.
     - serious
     - Precharge overlaps decode, so that read is timed like any other.
     - ``access_fast`` reports the worse of the steady read and the first fast read
       after an economy access.
   * - R6
     - A checkerboard by address parity keeps each column at one value, so a decoder
       stuck on row 0 passes. A physical checkerboard misses crossed bits.
     - serious
     - Word (r, c) is 0101 for even r + c and 1010 for odd, read back in serpentine
       order, so every read toggles all four DOUT bits.
     - ``func_fast``, ``func_economy``, and the March C- test on the model with the
       checkerboard and its inverse in both modes (``model``, under Icarus and
       Verilator).
   * - R7
     - The CI budget counted 10 of the 37 whole-macro corner runs.
     - serious
     - Every run is budgeted, short benches start from an ``.ic`` array state, the
       32 offsets are swept in one ramp.
     - CPU times of the first whole CI run, in the README.
   * - R8
     - Reading row 0 right after row 15 at ss: the decode took 1.15 to 1.27 ns, so a
       1.2 ns t_dec left 22 to 27 % margin.
     - serious
     - t_dec is 1.3 ns after ACLK at ss. The stretch access is expected to miss.
     - ``access_fast`` and ``access_fast_stretch``, ``chain_timing``.
   * - R9
     - rsnm at fs: 30 samples give a standard error of 0.43 sigma, and the expected
       74 mV sat 1.5 standard errors above 60 mV.
     - serious
     - Cell ratio 3 (pull-down 1.26/0.15), read margin target 90 mV at fs.
     - ``rsnm`` and ``wm`` at every corner.
   * - M1
     - A minimum cross-coupled pair in the sense amplifier gives 78 mV offset sigma.
     - minor
     - Cross-coupled pair at least 1/0.3, input pair about 2/0.3.
     - ``sense_margin``.
   * - M2
     - The power bench passed a macro whose chain never fires.
     - minor
     - Power is printed only when every read of the run returned the right word.
     - ``power``.
   * - M3
     - Half-selected bitlines discharge fully, so bitline power is twice the first
       estimate.
     - minor
     - Estimate 110 uW against a 150 uW budget.
     - ``power``.
   * - M4
     - The core schematic lacked its bitline wire loads.
     - minor
     - The critical column is drawn (``layout/core.tcl``) and every whole-macro
       bench runs with it extracted; the estimated loads of ``core_wires`` are gone.
     - ``signoff/homram.toml`` lists ``core`` with its layout; every whole-macro row.
   * - M5
     - Input registers toggled in power-down on a running clock.
     - minor
     - They load only when CE is high and PD is low.
     - Power-down cases of ``func_fast`` (after a write in each mode) and
       ``func_economy`` (after an economy write), ``pd_current``.
   * - M6
     - A measured read after the same data leaves DOUT still.
     - minor
     - Every measured read follows a read of the inverse word.
     - ``access_fast``, ``access_economy``, ``wake``.
   * - M7
     - The data line is about 18 fF, not 15 fF.
     - minor
     - Sized for 18 fF.
     - ``slice_rw``, ``sense_margin``.
   * - M8
     - The wake condition (PD released 2 ns before the reading edge) was not stated.
     - minor
     - Stated in the datasheet and in the row.
     - ``wake``.
   * - M9
     - The chain's timing could depend on the clock's duty cycle.
     - minor
     - The chain is edge-triggered.
     - ``chain_timing`` with a short ACLK pulse.
   * - M10
     - The drawn core needs its own configuration of kind analog.
     - minor
     - ``signoff/core.toml`` of kind analog with its own locked limits.
     - ``signoff run signoff/core.toml``: DRC, LVS, extraction and ``core_function``
       at five corners.
   * - S1
     - A predecoder input wired to ADDR[5] instead of ADDR[3] aliases rows an even
       distance apart, which the checkerboard gives equal data, so only 32 words
       exist and every bench passes.
     - serious
     - Row numbers are written into the 16 rows of column address 0 and column
       numbers into row 0's four words, and read back. ``func_fast`` takes the
       even rows and ``func_economy`` the odd rows and the columns, because the
       checkerboard already tells rows an odd distance apart.
     - ``func_fast``, ``func_economy``.
   * - S2
     - RSTB during a read of row 15 cleared the address registers while the wordline
       was still open, so row 0 could open on discharged bitlines.
     - serious
     - Address, data and WE registers clear synchronously while the synchronised
       reset is active. Only the chain and the MODE and PD registers clear at once.
     - RSTB pulse in the function benches.
   * - S3
     - RSTB rising 5 ns before an edge at 50 MHz: the pin table allowed an access at
       the next edge but one, which the clock gate dropped.
     - serious
     - The datasheet states that the third rising CLK edge after RSTB rises is the
       first that can start an access.
     - The function benches start at that edge, and ``logic_bench`` checks that the
       first access comes at exactly that edge and none before it.
   * - V1
     - The sign-off cost 387 CPU-minutes and 54 minutes on eight cores; on a
       two-core machine it would not finish inside CI's 120 minutes.
     - serious
     - Function sequences started from the inverse checkerboard by ``.ic``, with
       the aliasing cases shared out between the two benches, and a 2 ns step
       ceiling. The cut from 192 to 160 and 165 cycles (commit 8d44c62) did not
       keep every case, as this row then said: it lost the fast read cut by
       RSTB and the economy power-down and mode changes, and made the rewrite
       after the cut write flip nothing (V12 to V14). With those back the
       sequences hold 166 and 170 cycles (213 in the first cut). The access,
       economy and wake benches step finely only around the measured reads,
       the sense margin runs as short decks (V2), the model's binaries are
       built once by ``make model`` and its block decks step finely only
       around their measured edges, and ``.ci/run`` runs as many simulations
       at once as the cores and memory allow, one for each 2.8 GB.
     - ``doc/run_times.md`` from the final CI run; what is still over the budget
       stands under ``ci-time`` in ``signoff/pending``.
   * - V2
     - ``sense_margin`` simulated the whole macro with mismatch plus 32 offset
       instances, 3.5 GB and 24 minutes a run; six of ten runs were killed, so tt
       and ss printed nothing.
     - serious
     - A command bench (``python3 -m homram.sense``) runs two short macro reads of
       word 63 and a deck of the 32 offset instances, each bisected in ten steps,
       through the header of one corner and sample (about 2 minutes, 2.19 GB).
     - ``sense_margin`` at every corner, two samples each: all ten runs met, the
       smallest margin 207.8 mV at ss, at most 1.74 CPU minutes and 2.19 GB a
       run (CI run of commit 568a4cd).
   * - V3
     - The offset instances took ideal sources straight at their gates, so the
       StrongARM's kick into a real data line never entered the offset.
     - serious
     - Each instance sits behind the data lines of a slice: the selected mux leg,
       three unselected legs, the data-line precharge, the write driver and the
       data-line wire.
     - ``sense_margin``.
   * - V4
     - Floating data lines rise 0.16 to 0.18 V above VDD at ss after an economy
       read; the differential part of that kick at SAE was unmeasured.
     - minor
     - Measured on the extracted core and stated in the datasheet.
     - ``core_rw`` prints the data-line split and the differential kick at SAE.
   * - V5
     - At fs the write completes in 0.37 ns of a 0.49 ns wordline pulse on nominal
       devices, with no run under mismatch.
     - serious
     - The write is simulated under mismatch. The 0.49 ns pulse is that of
       ``slice_rw``'s stand-in gates; the delay chain holds a write's wordline for
       0.91 to 0.99 ns at fs, so the macro's pulse is not widened.
     - ``slice_write`` (the chain's own pulse) with 30 mismatch samples at fs and
       ss: every sample wrote, at least 0.552 ns of slack at fs.
       ``slice_rw`` (stand-in pulse): 7 of 30 samples lost a write at fs, kept as
       misses; all 30 wrote at ss. Record in ``doc/crossings.md`` (``make
       crossings``).
   * - V6
     - At ss the wordline rises 0.65 ns after PREB and SAE fires with about 330 mV
       on the data lines; whether the extracted core keeps the 3.5 ns stretch was
       open.
     - minor
     - Every whole-macro bench runs with the core extracted.
     - ``access_fast`` at every corner: 3.114 ns at ss, the slowest, in the CI run
       of commit 568a4cd, inside the 3.5 ns stretch.
   * - V7
     - RSTB during a read was not simulated.
     - serious
     - Each function bench pulses RSTB during a read of row 15, then reads a word
       that neither that read nor the one before it left on DOUT, and row 15
       again: ``func_economy`` 1.5 ns after the edge, ``func_fast`` 0.8 ns after
       it (V12). At commit 8d44c62 this row said that the case ended alike in
       both modes, because a reset clears the MODE register, and ran it in
       ``func_economy`` only. That was wrong: in fast mode the clear drops
       IDLEPRE in the middle of the access.
     - ``func_economy`` and ``func_fast`` at every corner (CI run of commit
       f1646e4).
   * - V8
     - ``access_fast`` counted a correct read wrong at ss: DOUT's low level of
       -6e-8 V merged with the value before it in a ``compose`` list, so no access
       time was printed.
     - serious
     - Each level is compared with its bit on a line of its own, and the access
       times fill their vector one element at a time.
     - ``access_fast`` at ss: 0 wrong reads and 3.114 ns in the CI run of commit
       568a4cd.
   * - V9
     - ``doc/crossings.md`` named the absolute folder of the run that made it.
     - minor
     - ``scripts/crossings.py`` names the run folders relative to the project and
       refuses a root outside it.
     - ``make crossings`` (folder ``build/crossings``).
   * - V10
     - With ``reltol=2e-3`` a 21-cycle cut of ``func_fast`` read other words in 4
       of 8 reads while ``access_fast`` read right, so a read seemed to hang on the
       solver's tolerance.
     - serious
     - Not a race. Node by node, the first decision to differ was a sense
       amplifier's latch, which the looser run crossed in single steps of about
       0.3 ns spanning the wordline's rise, SAE and the regeneration. With fine
       steps there it read right, and a run at ``reltol=1e-4`` read as the
       default does. No looser tolerance is used (record in
       ``doc/failures/function-bench-runtime.md``).
     - The cut rerun at tt with the default, ``reltol=2e-3``, fine steps and a
       ``reltol=1e-4`` reference; ``access_fast`` and ``access_economy`` with the
       looser ``chgtol`` that was tried.
   * - V11
     - The sense-amplifier offset, mean plus 4 sigma of 32 instances, read
       53.9 to 68.6 mV at tt as the offset deck's step ceiling went from 0.1
       to 0.005 ns, against 58.9 mV at ``reltol=1e-5``: each decision near the
       offset turns on less than the 1.7 mV that the default tolerance lets a
       data line err by.
     - serious
     - The offset deck sets ``reltol=1e-4`` and agrees with the reference
       within 0.7 mV an instance at tt and ss. The old figure erred on the
       safe side by about 10 mV at both (record in
       ``doc/failures/sense-offset-tolerance.md``).
     - ``sense_margin`` and ``model`` at every corner; the deck at tt and ss
       against ``reltol=1e-5``.
   * - V12
     - ``func_fast`` at commit 8d44c62 held no read cut by RSTB. The sequencer
       drives IDLEPRE from the MODE and PD registers, and RSTB clears the MODE
       register at once, so a reset during a fast read drops IDLEPRE in the
       middle of the access. In economy mode IDLEPRE is already low, so the cut
       read of ``func_economy`` does not stand for it. The first access after
       such a reset, a fast read on the bitlines that the cut read left, was not
       run either. A bench outside the project found WL15 open for 0.34 ns and
       PREB dipping to 1.51 V at ff with RSTB 0.8 ns after the edge.
     - serious
     - ``func_fast`` pulls RSTB 0.8 ns after the edge of a fast read of word 63
       (row 15, column address 3, whose bit 3 sits in the drawn column), then
       reads row 14 of the same column address as the first access after the
       reset, and row 15 again, both in fast mode.
     - ``func_fast`` at every corner, 0 errors in 76 reads at each (CI run of
       commit f1646e4). At ff, run with the inner nodes saved
       (``signoff sim signoff/homram.toml func_fast --corner ff`` on a copy of
       commit 546d542 whose deck also saved them): RSTB crosses half VDD
       0.91 ns after the edge, RST 1.13 ns and IDLEPRE falls at 1.24 ns. WLEN,
       up at 1.01 ns, is cleared at 1.29 ns, and WL15 stays above half VDD from
       1.24 to 1.56 ns (0.32 ns). PREB had already risen and stays between 1.96
       and 1.98 V while WL15 is open, so the dip seen outside the project did
       not occur at this timing. SAE still fires, and column 15 is left with BL
       at 0.155 V and BLB at 1.87 V, floating for two cycles. The low node of
       cell (15, 15) rises to 0.098 V and no cell flips. The read of row 14
       restores BL to 1.97 V within 0.25 ns of PREB's fall, 0.6 ns before WL14
       opens, and it and the read of row 15 after it return the right words
       (0 errors in 76 reads).
   * - V13
     - ``func_economy`` at commit 8d44c62 held no power-down and no mode change:
       every cycle was economy mode with PD low. In economy mode the bitlines
       float for the rest of each cycle and through a power-down, which the same
       cases at the 20 ns cycle of ``func_fast`` do not show.
     - serious
     - At its 40 ns cycle ``func_economy`` parks the macro for two cycles right
       after an economy write and leaves with a read and then a write, writes
       two words in fast mode between economy writes (mode changes both ways at
       consecutive edges), and reads rows 4 to 7 of the checkerboard in fast
       mode with an idle cycle before and after them.
     - ``func_economy`` at every corner, 0 errors in 78 reads at each (CI run
       of commit f1646e4); ``test_mode_and_power_down_cases``
       in ``tests/test_pattern.py`` checks the cases in each bench at its mode
       and period.
   * - V14
     - The write that the reset cut stored the same word as the rewrite after
       it, so when the cut write completed the rewrite flipped nothing.
     - moderate
     - The cut write stores the word's starting value (its ``.ic`` word), so
       the rewrite must flip the cells whether the cut write completed or not.
     - ``test_every_checkerboard_write_flips_its_word`` (both outcomes of the
       cut write, both benches); ``func_fast`` and ``func_economy`` at every
       corner (CI run of commit f1646e4).
   * - V15
     - The records claimed more than was run. Row V1 and ``signoff/pending``
       said that the 160- and 165-cycle sequences kept every case. The README
       said that the changes were each timed side by side, but only
       ``func_fast``'s cut was (828 against 977 s at tt), and no record names a run
       behind the model bench's "about 24 % less". The run-time record gave
       ``func_economy`` 916 s without its corner or commit. Rows R4, M5 and V7
       named a function bench for cases that ran in one mode or at one period
       only.
     - serious
     - Each record now says what was run, on which commit and at which corner,
       or that it was not run (``doc/failures/function-bench-runtime.md``,
       section on the 160- and 165-cycle sequences). Rows R4, M5, V1 and V7 name
       the bench that runs each case.
     - This table, ``doc/failures/function-bench-runtime.md``, README.md and
       ``signoff/pending``, with the figures of the CI run of commit f1646e4.
   * - V16
     - ``scripts/crossings.py`` read and wrote every path relative to the
       current folder, so a run started from a subfolder read and wrote the
       wrong folders.
     - minor
     - Paths given on the command line are taken from the current folder and
       the defaults lie in the project. The script then works from the
       project's root, and the record names its run folders relative to it.
     - ``tests/test_crossings.py``.
   * - RT1
     - Separate whole-macro benches for retention function, current and wake,
       each loading the inverse pattern with 64 write cycles, add 17 to 75 CPU
       minutes to a sign-off that was already over its budget.
     - blocking
     - One retention run a corner, started from the solved retention state with
       the checkerboard loaded by ``.ic`` and five checked reads, at most 3 CPU
       minutes a run. ``ret_hold`` is a bitcell bench at V_RET_MIN. The planted
       retention fault is aimed at ``ret_current``, which runs at tt alone.
     - ``doc/run_times.md`` from the CI run of commit 7b1a1ae: ``retention``
       9.5 CPU minutes at five corners (at most 2.05 a run), ``ret_hold`` 1.2
       and the ``pswitch_flavour`` fault 1.7. The whole sign-off stays over its
       budget (``ci-time`` in ``signoff/pending``).
   * - RT2
     - VDDAR falls only by the array's leakage and takes tens to hundreds of
       microseconds to reach V_RET. A window taken earlier agrees with itself
       while the clamp is still off, so the current reads the switches'
       leakage alone, and the wake starts from a rail still near its supply.
     - serious
     - The bench solves the clamp and the array in a small DC deck and starts
       the macro from that state (rails, bitlines, data lines, storage nodes
       and the sequencer's registers by ``.ic``). A window counts only if the
       rails move by less than 1 mV across it and its halves agree within 2 %,
       and the run fails otherwise.
     - ``retention`` at every corner, settled in the CI run of commit 7b1a1ae
       (VDDAR moved at most 0.13 mV across the window, and its halves
       agreed within 1.02 %); ``tests/test_retention.py`` checks that a drifting rail or
       unequal halves fail. A copy with the array switch
       drawn at 0.42/0.15 um, run from the settled state with
       ``signoff sim signoff/homram.toml retention --corner ss,sf`` on the
       working tree of the retention mode on top of commit 7d0997c, read
       ret_wake 62.9 ns at ss and 66.2 ns at sf, against 1.64 and 1.43 ns with
       the 40 um switch, and 20 ns allowed.
   * - RT3
     - A clamp about one threshold below VDDA leaves little hold margin where
       the array leaks most (fs, 85 C), and a minimum-length clamp leaves
       little of the current limit for the periphery switch at tt.
     - serious
     - The clamp, a 1/0.5 um pfet diode from VDDA, was sized from its DC
       solution against 256 cells with the sign-off's continuous models: 0.80 V
       at fs and 85 C, 1.14 V and 2.7 nA at tt. Both switches are
       pfet_01v8_hvt. The periphery switch (2000 um in 5 um fingers) leaks
       0.25 pA/um at tt and 27 C. V_RET_MIN is 0.70 V.
     - ``ret_level`` (0.803 V at fs, the lowest) and ``ret_hold`` (164.4 mV at
       fs, the least) at every corner, and ``ret_current`` at tt (3.95 nA), in
       the CI run of commit 7b1a1ae. The ``pswitch_flavour`` fault, the switch
       drawn as pfet_01v8, fails ``ret_current`` with 172 nA.
   * - RT4
     - Resetting the reset synchroniser with RETON clears the PD register, so
       RETON falls a few gate delays after it rises and the switches toggle
       every cycle.
     - minor
     - An exit synchroniser of its own, cleared by RETON or RSTB, clears
       neither the PD nor the MODE register.
     - ``logic_bench`` (20 edges with PD and RET high and CLK running, where a
       monitor fails if RETON moves), the March's retention periods with CLK
       running in ``model``, and the entry with CLK running in ``retention``.
   * - RT5
     - A clamp on SELB turns every mux pfet on and fights its inverter once
       VDDP is back while the clamps are still on.
     - minor
     - Only SEL0 to SEL3 are clamped. The DOUT clamps follow RETON and release
       as VDDP returns, so they never fight the sense amplifiers' output pfets.
     - ``retention``: RET falls with PD high and CLK stopped, and the bench
       prints the VDD current 35 to 40 ns after the exit, with the rails back
       and the clamps on (``exit_idle_vdd_ua``).
   * - RT6
     - DOUT follows VDDP, which can stay well above 0 V, so it has no defined
       level in retention.
     - minor
     - VDDP is drained to VSS by a long nfet in the periphery switch, and an
       nfet gated from VDD holds each DOUT at 0 V. The datasheet states the
       level.
     - ``retention`` counts every DOUT bit above a tenth of VDD in the window
       as an error of ``ret_function``.
   * - RT7
     - The bench's VDD source is ideal, so a printed dip at the exit is 0 mV for
       any switch.
     - minor
     - The bench prints the peak current and the charge drawn through each
       switch in the 40 ns after the exit.
     - ``retention`` (``inrush_periphery_peak_ma``, ``inrush_periphery_pc``,
       ``inrush_array_peak_ma``, ``inrush_array_pc``) at every corner.
   * - L1
     - Columns could not abut. The bitcell ended 3.91 um from the axis while the
       periphery rails set a 4.02 um half pitch, so mirrored at 8.04 um each
       column's wordline met1 stopped 0.22 um short of the next and only the
       column beside the drivers was driven. At 7.82 um, 96 licon.2 and 96
       mcon.2 errors appeared, and the mux wells broke nwell.2a at either pitch.
     - blocking
     - The pitch is one variable (8.04 um). The wordline met1, its pads and the
       mux well are drawn out to the pitch edge, so the wordlines run through
       and neighbouring mux wells merge.
     - DRC and LVS of ``signoff/array.toml`` (1,802 devices and 40 ports
       match), and ``array_rw``, which writes and reads rows 0 and 15 of every
       column, at every corner in the CI run of commit 205192e.
   * - L2
     - The mux leg did not make a slice. SEL and SELB were single rails, so four
       legs side by side shared one select, and mirrored legs put 29.5 um of bus
       on DL against 18.7 um on DLB (about 1.6 fF, 9 % of a data line).
     - blocking
     - Eight select tracks cross the legs, each leg contacted to its own pair.
       DL and DLB run side by side over the same 29.8 um across the four legs,
       with ground tracks between them and the select tracks (L8). The write
       driver and sense amplifier sit under column 1, mirrored with it.
     - LVS of the array. ``scripts/extraction_figures.py`` on the array's
       extraction in the CI run of commit 205192e: DL 14.49 fF and DLB
       14.22 fF of wire in every slice (1.9 % apart, against 9 %).
   * - L3
     - SAE ran on one side of the StrongARM and coupled 0.164 fF into OR
       against 0.073 fF into OL, so the extracted amplifier had -17 to -29 mV
       of offset, and ``sense_margin`` took its offsets from schematic
       instances.
     - serious
     - SAE's track, via and contacts run on the axis (L9 for what remained).
       The sense amplifier is listed with its layout, so the offset decks of
       ``sense_margin``, ``sa_offset`` and ``model`` simulate its extraction.
     - ``sense_offset`` (``sa_offset``, one extracted amplifier with no
       mismatch): -0.55 to -0.39 mV over the five corners in the CI run of commit 205192e. SAE couples
       0.129 fF into OL and 0.140 fF into OR.
   * - L4
     - Mirrored columns put BLB 1.0 um from the next column's BLB on met2 with
       nothing between, 0.98 to 1.14 fF a facing pair, about 8 % of a split,
       and the edge column lacked one neighbour.
     - serious
     - A grounded met2 shield on every shared column edge and on both array
       edges, tied to VSS at every tap row.
     - ``scripts/extraction_figures.py``, same extraction: at most 0.177 fF
       between bitlines of different columns, 0.119 fF to a line's own
       partner, and 7.15 to 7.28 fF a bitline. ``array_rw`` reads every column with its neighbours holding the
       opposite data.
   * - L5
     - The drawing procedures reset their frame to x = 0, the mux well's tap
       landed on the write driver's strap, the write driver's data pfet sat in
       the mux well only through a fixed offset, and the core joined its
       blocks with numbers copied from inside other procedures.
     - serious
     - Each block (bitcell pair, precharge, mux leg, write driver, sense
       amplifier, array switch) is a Magic cell of its own in
       ``layout/blocks.tcl``, with its own well, taps and straps, and returns
       its height and pins. ``layout/core.tcl`` and ``layout/array.tcl`` place
       them. The write driver's data inverter has a well and tap of its own.
     - DRC and LVS of the core and the array from the same procedures in
       ``signoff/core.toml`` and ``signoff/array.toml``.
   * - L6
     - On the drawn data lines (about 14 fF of wire each, against 6.5 fF
       estimated) the write driver's 4 um stacks wrote nothing at fs with the
       shortest wordline pulse (``core_rw``: errors = 8).
     - blocking
     - Stacks of 6 um (``doc/failures/wdriver-write-drawn-data-lines.md``).
     - ``core_rw`` and ``array_rw`` at fs.
   * - L7
     - With 6 um stacks, WDEN carries 48 um of gate, and ``array_rw`` still
       failed: every write at fs and the writes into column selects 1 and 2 at
       ss, where the two middle select tracks carry the most wire. WDEN and SEL
       reach the array 0.21 to 0.23 ns after the wordline in the bench, which
       leaves too little of a 0.59 ns pulse behind a 1 um mux nfet while the
       open cell drags the floating BLB down.
     - blocking
     - Mux nfets of 2 um (``doc/failures/colmux-write-fs-drawn-array.md`` and
       ``doc/failures/colmux-write-ss-middle-selects.md``). The bench is pessimistic here: it
       launches WDEN 0.172 ns after WL at the array, where the macro launches
       it 0.172 ns after WLEN, which reaches WL through a buf_6 and a wordline
       driver (0.244 ns at ff), so the bench's write starts about 0.28 ns later
       in the pulse than the macro's. The bench was kept so.
     - ``array_rw`` at all five corners.
   * - L8
     - DL ran one track from SELB3 and coupled 1.81 fF to it against 0.21 fF
       on DLB, so a 1 read from column 3 lost 60 to 125 mV of split.
     - serious
     - A grounded track between the select tracks and DL
       (``doc/failures/data-line-select-coupling.md``).
     - ``scripts/extraction_figures.py``: the largest coupling of DL and DLB
       to any signal but each other, same extraction: 0.31 fF on each, to SELB0.
   * - L9
     - With SAE on the axis, the extracted amplifier still read -8.8 mV at tt
       (-6.1 to -11.1 mV over the corners) where its schematic read +0.1 mV.
       The two cross-couple wires ran stacked across the gap between the
       p-fets and the n-fets, OR's lower and OL's higher, so they met
       different neighbours.
     - serious
     - Both latch gates are contacted at one height, each wire runs low on its
       gate's side and high on its drain's side, and the two cross on the axis,
       with a poly stub that balances the crossing
       (``doc/failures/senseamp-extracted-offset.md``).
     - ``sense_offset`` at every corner.
