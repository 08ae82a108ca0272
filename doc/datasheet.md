# homram datasheet

homram is a 256-bit single-port 6T SRAM hard macro on SKY130 for the sensor hub of a
wearable patch. You read and write it as 64 words of 4 bits. The array has 16 rows and
16 columns of cells and a 4:1 column mux. Bit b of a word sits in columns 4b to 4b+3,
so neighbouring cells of a row always belong to different words. Each access is
launched by the rising edge of CLK and timed inside the cycle by a self-timed
inverter-chain delay, so the clock's duty cycle does not matter.

The macro is built from sky130_fd_pr 1.8 V transistors and a sequencer synthesised
onto sky130_fd_sc_hd cells. Its figures come from ngspice simulations of the whole
macro on transistors, except where the source column of the results table names
another view.

## Block diagram

```
           CLK CE WE MODE PD RSTB RET ADDR[5:0] DIN[3:0]
                               |
                 +-------------v--------------+
                 | sequencer (sky130_fd_sc_hd)|  clock gate, input registers,
                 |                            |  MODE/PD registers, reset and
                 |                            |  retention-exit synchronisers
                 +--+-----------+---------+---+--- RETON --> periphery switch (VDD to VDDP)
                    |           |         |    |            array switch and clamp (VDDA to VDDAR)
                    |           |         |    +-- RETCL --> wordline and select clamps
               RA[3:0]       CA[1:0]   ACLK WRITE IDLEPRE RST   D[3:0]
                    |           |         |                      |
   +----------------v---+  +----v------+  v                      |
   | predecoders (2:4)  |  |predecoder |  delay_chain            |
   | 16 wldrivers       |  |4 selects  |  PREB WLEN COLEN        |
   +----------+---------+  +----+------+  WDEN SAE               |
          WL[15:0]         SEL/SELB[3:0]    |                    |
              |                 |           |                    |
   +----------v-----------------v-----------v--------------------v----+
   | array (drawn): slice 0 | slice 1 | slice 2 | slice 3              |
   | 4 columns of 16 bitcells, precharge and mux leg each;              |
   | data-line precharge, write driver, sense amplifier per slice;      |
   | array switch and clamp                                             |
   +--------------------------------------------------------------------+
                               |
                           DOUT[3:0]
```

The sequencer registers the inputs and gates the clock into ACLK. Each ACLK edge fires
the delay chain once, which sequences precharge, wordline, column select, write enable
and sense enable. The periphery (predecoders, drivers, delay chain, precharge, mux
legs, write drivers and sense amplifiers) runs on the internal rail VDDP, and the
cells on the internal rail VDDAR. In retention the periphery switch turns VDDP off and
the array switch leaves VDDAR to a diode clamp. The sequencer and the gates of the
switches and clamps stay on VDD. The array, with its slices' periphery and the array
switch, is drawn in layout, and every whole-macro figure reads it through its
extraction. The rest of the periphery and the sequencer are simulated from their
schematics and netlists.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Rising edge samples every input and starts the access |
| CE | input | 1 performs an access in this cycle, 0 leaves the macro idle |
| WE | input | 1 writes DIN, 0 reads into DOUT |
| ADDR[5:0] | input | ADDR[5:2] selects the row, ADDR[1:0] the column within each bit |
| DIN[3:0] | input | Write data |
| DOUT[3:0] | output | Read data, held from one read until the next |
| MODE | input | 1 fast, 0 economy |
| PD | input | 1 parks the macro from this edge on |
| RSTB | input | 0 resets the sequencer at once and holds every wordline low |
| RET | input | 1 requests retention, which acts only while PD is registered high |
| VDD | supply | Periphery and logic, 1.62 to 1.98 V |
| VDDA | supply | Array cells and their n-well, through the array switch, equal to VDD |
| VSS | ground | |

The word address is 4 x row + column, so ADDR = 0x3F is row 15, column address 3.

## Operation

### Read and write cycle

You start an access by holding CE high at a rising edge of CLK with PD low. The same
edge loads ADDR, DIN and WE into the input registers. MODE and PD are loaded into
their own registers on every edge. Launch the inputs from registers on the rising edge
of CLK. Each input must settle within 4 ns of that edge and must not change until
0.5 ns after it. These are the budgets with which the sequencer's timing is closed, and
setup and hold at the pins are not characterised more closely. An access whose CE and
address changed shortly before the rising edge was seen to fail at the slow corner.

Every access runs the same phases:

1. Precharge during decode. The bitlines and data lines are precharged while the
   registered address settles through the predecoders. The wordline, column select
   and write enable stay off.
2. Open. Precharge is released, and the selected wordline and column select rise.
   For a write the write drivers pull the chosen data line and bitline low.
3. Sense. For a read the sense amplifiers fire once the data-line split has grown,
   and their latches drive DOUT.
4. Close. The wordline falls, then the column select, sense enable and write enable.

DOUT holds the last read value through writes, idle cycles and power-down. It is not
reset, so it is unknown until the first read after power-up.

### Fast and economy modes

Between accesses the bitlines are held precharged in fast mode (MODE = 1) and
released in economy mode (MODE = 0). Because every access precharges during its own
decode, economy mode costs no access time, and a change of mode, a wake from
power-down or a reset needs no special first cycle.

### Power-down

Hold PD high at a rising edge to park the macro. From that edge on no access starts,
the wordlines stay low, and precharge, decoders and sense amplifiers are off. The
array stays powered and keeps its data. To wake, release PD ahead of the rising edge
that starts the next access, as the section Clock and power-down gives. That first
access is an ordinary one.

### Retention

Retention lowers the array's supply and switches the periphery off while the macro
is parked, so that it keeps its data at a fraction of the power-down current. Raise
RET while PD is registered high, or hold RET high at the edge that registers PD. The
macro enters retention at once, without a clock edge, so you may stop CLK before RET
rises. RET has no effect while PD is low, so a retention request can never cut an
access.

In retention the internal periphery rail VDDP is switched off and drained to VSS, and
the array rail VDDAR falls, by the cells' own leakage, to the level V_RET that a diode
from VDDA holds. Every wordline and select line is clamped to VSS and DOUT is held at
0 V. V_RET moves with process, supply and temperature. The design holds it above
V_RET_MIN = 0.70 V at every corner, and at 0.70 V the cells keep a hold margin of at
least 100 mV (mean minus 3 sigma of 30 mismatch samples) at every corner. VDDAR falls
by the cells' leakage alone, so it takes tens of microseconds to reach V_RET at 27 C
and longer in the cold, and it only ever falls towards V_RET.

To leave retention, pull RET low, or release PD at a rising edge (RSTB low does that
too). Both rails are back within 2 % of their supplies within a few nanoseconds. The
clamps stay on and the sequencer stays in reset until the third rising CLK edge after
the exit, which is the first that can start an access. The PD and MODE registers keep
their values through the exit. DOUT is unknown from the exit until the first read
after it.

### Reset

The macro has no power-on reset. RSTB low clears
the delay chain and the MODE and PD registers at once and holds every wordline low.
The address, data and WE registers clear at the next CLK edges, while the
synchronised reset is active, so a reset never moves the address under an open
wordline. Release is synchronised by two flip-flops, and the third rising CLK edge
after RSTB goes high is the first that can start an access. A reset during a write
leaves the addressed word undefined. Every other word keeps its data.

## Timing

![Cycle timing](img/timing.png)

The timing diagram is a drawing made by `scripts/plot_timing.py`, not a simulation,
and is not to scale. It shows a reset release and the three edges that follow it, a
write and a read with the access time t_acc, and a power-down with CLK stopped and PD
released ahead of the reading edge.

![Retention timing](img/retention_timing.png)

The retention diagram, drawn by the same script, shows PD registered and CLK stopped,
RET raised, both internal rails falling, and RET lowered with CLK still stopped. The
rails are back within ret_wake, and the third rising edge after the exit is the first
access. DOUT is 0 V in retention and unknown until that read.

Times run from the CLK pin at 50 % to the DOUT pin at 50 %, with the load of the
section DOUT load. The inputs reach the pins through sky130_fd_sc_hd buffers. The
macro is judged at five corners.

| Corner | Process | VDD = VDDA | Temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 27 C |
| ss | ss | 1.62 V | -20 C |
| ff | ff | 1.98 V | -20 C |
| sf | sf | 1.62 V | -20 C |
| fs | fs | 1.62 V | 85 C |

The fast access is the worst of four reads of word 0x3F (row 15, columns 3, 7, 11 and
15), 0101 and 1010, each after a read of the inverse word, in steady fast mode and as
the first fast read after an economy access, measured on every DOUT bit. The economy
access is the worse of the same two reads in economy mode, on every bit. The wake time runs from PD falling at the pin, 2 ns before the
reading edge, to DOUT3, after an economy write that left the bitline and data line of
column 15 at 0 V.

![Fast read access at each corner](img/access_fast.png)

The fast access at each corner is drawn by `scripts/plot_datasheet.py` from the
values of the CI run of commit 205192e.

![Wake from power-down](img/wake.png)

The wake waveform is drawn by `scripts/plot_datasheet.py` from the wake run at ss,
the slowest corner (5.290 ns), of the CI run of commit 205192e.

## Results

<!-- results table: generated by scripts/results_table.py; do not edit -->
From the CI run of commit 205192e, where `signoff run signoff/homram.toml` ended SIGNOFF PASS (planted faults caught: 4 of 4) and `signoff run signoff/array.toml` ended SIGNOFF PASS (DRC passed, LVS passed, planted faults caught: 1 of 1) and `signoff run signoff/core.toml` ended SIGNOFF PASS (DRC passed, LVS passed, planted faults caught: 1 of 1).

| Row | Limit | Worst figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Checkerboard into all 64 words and back, then the transition cases, fast mode, 50 MHz, typical corner | at most 0 | 0 | tt | extracted array | met |
| Checkerboard into all 64 words and back, then the transition cases, fast mode, 50 MHz | at most 0 | 0 | all 5 corners | extracted array | met |
| Checkerboard into all 64 words and back, then the transition cases, economy mode, 25 MHz, typical corner | at most 0 | 0 | tt | extracted array | met |
| Checkerboard into all 64 words and back, then the transition cases, economy mode, 25 MHz | at most 0 | 0 | all 5 corners | extracted array | met |
| Fast-mode read access, CLK to DOUT driving a standard-cell input, steady and first after an economy access | at most 5 ns | 3.306 ns | ss | extracted array | met |
| Fast-mode read access, stretch | at most 3.5 ns, stretch | 3.306 ns | ss | extracted array | met |
| Signed bitline split at sense enable, worse of a 0 and a 1 read, less the sense-amplifier offset (mean plus 4 sigma of 32 instances in each sample) | at least 0 mV | 96.87 mV | ss sample 2 | extracted array | met |
| Economy-mode read access including precharge | at most 10 ns | 3.306 ns | ss | extracted array | met |
| Read static noise margin, mean minus 3 sigma, on schematic | at least 60 mV | 328.3 mV | sf, 3 sigma of 30 samples | bitcell schematic | met |
| Write margin by wordline sweep, mean minus 3 sigma, on schematic | at least 100 mV | 197.0 mV | fs, 3 sigma of 30 samples | bitcell schematic | met |
| First read after PD release, PD released 2 ns before the reading edge, from release to valid DOUT | at most 15 ns | 5.290 ns | ss | extracted array | met |
| Alternating reads and writes, every read checked, 50 MHz, fast mode, VDD and VDDA together | at most 300 uW | 231.1 uW | tt | extracted array | met |
| Power-down current, CLK stopped, VDD and VDDA together, stretch | at most 50 nA, stretch | 28.77 nA | tt | extracted array | met |
| Model against transistors, fast-mode access, absolute error | at most 10 % | 2.660 % | ff | model and extracted array | met |
| Full March test with checkerboard and inverse checkerboard, both modes, on the model under Icarus | at most 0 | 0 | all 5 corners | model | met |
| The same March test under Verilator | at most 0 | 0 | all 5 corners | model | met |
| Self-checking bench of the sequencer around the model | at most 0 | 0 | tt | RTL | met |
| Icarus reset test, unknown sequencer outputs after reset | at most 0 | 0 | tt | RTL | met |
| Sequencer through the stock OpenROAD flow, routing violations | at most 0 | 0 | tt | OpenROAD flow | met |
| Sequencer through the stock OpenROAD flow, antenna violations | at most 0 | 0 | tt | OpenROAD flow | met |
| Worst setup slack over the slow and fast corners, 5 % derate | at least 0 ns | 0.1095 ns | tt | OpenROAD flow | met |
| Worst hold slack over the slow and fast corners, 5 % derate | at least 0 ns | 0.1384 ns | tt | OpenROAD flow | met |
| Retention from the solved state: wrong storage nodes at the end of the settled window, DOUT above 0 V in it, and wrong reads after exit by RET and by PD, with RET raised while PD is low (design's own row) | at most 0 | 0 | all 5 corners | extracted array | met |
| Retention current, CLK stopped, VDD and VDDA together, from a settled window (design's own row) | at most 8 nA | 3.952 nA | tt | extracted array | met |
| Retention current, stretch (design's own row) | at most 5 nA, stretch | 3.952 nA | tt | extracted array | met |
| Array rail at the end of the settled retention window, against V_RET_MIN (design's own row) | at least 0.7 V | 0.8028 V | fs | extracted array | met |
| Hold static noise margin at V_RET_MIN (0.70 V), mean minus 3 sigma, on schematic (design's own row) | at least 100 mV | 164.4 mV | fs, 3 sigma of 30 samples | bitcell schematic | met |
| RETON fall to VDDAR and VDDP within 2 % of their supplies, from the settled retention state (design's own row) | at most 20 ns | 1.665 ns | ss | extracted array | met |
| Systematic offset of the extracted sense amplifier, no mismatch, on its slice's data-line load (design's own row) | -3 to 3 mV | -0.5500 mV | tt, ss, sf | extracted sense amplifier | met |
| Extracted array alone (16 columns with their precharge and mux legs, and each slice's data-line precharge, write driver and sense amplifier): 0 and 1 written into rows 0 and 15 of every column and read back through the four DOUT bits, the other rows holding the opposite data | at most 0 | 0 | all 5 corners | extracted array | met |
| Extracted critical column alone: 0 and 1 written into rows 0 and 15 and read back through its sense amplifier, the other rows holding the opposite data | at most 0 | 0 | all 5 corners | extracted core | met |

<!-- end of results table -->

Each row is one of the specification's rows, named by its own description, with its
limit and the worst figure over every corner and sample that it is judged at. The
specification sets no limit for the retention mode, so its rows, marked as the
design's own, carry the design's limits. A row
marked stretch is reported but gates nothing. The source says which view of the macro
the row simulates. Extracted array means the whole macro on transistors with the array
extracted from its layout (transistors and capacitors) and every other cell from its
schematic, or for `array_function` the extracted array alone. Extracted core means the
critical column alone, extracted, and extracted sense amplifier one sense amplifier,
extracted, on a slice's load. A row that the run did not measure reads not measured.

### Function tests

Each function row runs the whole macro through one sequence, started from the inverse
checkerboard so that every checkerboard write must flip all four cells of its word.
Both benches write the checkerboard (word (r, c) is 0101 when r + c is even and 1010
when it is odd) down each column address and read it back in serpentine order, so
that every read toggles all four DOUT bits. A reset cuts a write of the last word's
starting value, so the rewrite after it must flip the cells whether the cut write
completed or not. DOUT is judged 0.5 ns before the edge after each read.

| Case | func_fast (50 MHz) | func_economy (25 MHz) |
|---|---|---|
| Power-down right after a write in the bench's own mode, left with a read and a write | yes | yes |
| Power-down right after a write in the other mode, left with a read and a write | yes | |
| Mode changes both ways at consecutive edges, and across an idle cycle | yes | yes |
| Row numbers in column address 0, read back | even rows | odd rows |
| Column numbers across row 0, read back | | yes |
| Reset during a read of row 15, then a read of a word not on DOUT and row 15 again | 0.8 ns after the edge | 1.5 ns after the edge |
| Reads checked | 76 | 78 |

A checkerboard cannot tell rows or column addresses an even distance apart, so the
row and column numbers cover those, shared out between the two benches. A reset
clears the MODE register at once, so in fast mode it also ends the bitlines' idle
precharge in the middle of the cut read. Each mode therefore has its own cut read.
In func_fast the first access after the reset is a fast read of row 14 on the
bitlines that the cut read left.

### Margins

The read static noise margin is the side of the largest square in the smaller lobe
of the read butterfly (wordline and both bitlines at VDD). The write margin is VDD
less the wordline voltage at which a cell flips with one bitline at 0 V, the worse of
the two sides. Both are judged as mean minus 3 sigma over 30 fixed-seed mismatch
samples at each corner, on the bitcell's schematic alone.

![Read butterfly](img/butterfly.png)

![Write margin wordline sweep](img/write_sweep.png)

The butterfly and the wordline sweep are drawn by `scripts/plot_datasheet.py` from the
CI run of commit 205192e, each at the corner with the least margin and there at the
sample with the least margin.

The sense margin is the data-line split at sense enable, the worst over the four bits
and over a read of 0000 and of 1111 from word 63 (row 15, column address 3), with the
other 15 cells of each of those columns holding the opposite data, less the
sense-amplifier offset. The offset is the absolute mean plus 4 sigma of 32 extracted
sense amplifiers with mismatch, each behind a slice's mux legs and the drawn data-line
wire, in the same corner and sample.

![Sense-amplifier offsets](img/offsets.png)

The offsets are drawn by `scripts/plot_datasheet.py` from the CI run of commit
205192e, for the corner and sample with the least margin and, in grey, for all of its
sense-margin runs.

The array's own bench (`array_rw` in `signoff run signoff/array.toml`, CI run of
commit 205192e) drives the extracted array alone at the shortest wordline pulse and
wordline-to-sense delay that the delay chain gives over the five corners. It writes 0
and 1 into rows 0 and 15 of all 16 columns, with the other rows holding the opposite
data and each read's neighbouring columns holding the opposite of its data, and reads
every word back on the four DOUT bits, with no error at any corner. The smallest
data-line split when SAE rises is 159.7 mV (ss), against 727.7 mV at tt and 1371 mV at ff. The bench launches WDEN and the column
select later after the wordline than the macro does (about 0.28 ns), so its writes are
harder than the macro's.

The critical column's own bench (`core_rw` in `signoff run signoff/core.toml`, same
run) drives the extracted column the same way, with the sibling legs and the drawn
data-line wire of its slice. There the data lines of a read are 339 to 1526 mV (ss and ff) apart when
SAE rises. The SAE edge kicks floating data lines by at most 1.3 mV (tt) differentially and
pulls both down by 134 to 217 mV together. After an economy read the floating data lines
rise up to 137 mV (ff) above VDD as PREB's edge and the sense-amplifier reset couple into
them. This stays within the junctions' forward drop and moves no stored data.

The extracted sense amplifier alone, with no mismatch, has a systematic offset of
-0.55 to -0.39 mV over the corners (`sa_offset`, the design's own row `sense_offset`, within
3 mV either way).

## Power

Active power is the average drawn from VDD and VDDA together while the macro
alternates writes and reads at 50 MHz in fast mode. The run writes the inverse of the
checkerboard into eight words and reads each back at once, so DOUT changes on three of
its eight reads, and it simulates the standard cells from the kit's netlists, which
carry no junction area or wiring. Reads that change every DOUT bit, and the cells' own
junctions and wiring, draw more. It is reported only when every
read of the run returned the right word. The same run prints the largest drop across
the periphery switch during its accesses. Power-down current is taken from a settled
transient with CLK stopped low after the edge that registers PD, from VDD and VDDA
together. Both are judged at the typical corner.

## Retention

Retention current is taken from a settled window of 8 us, CLK stopped, from VDD and
VDDA together, and is judged at the typical corner and 27 C. The bench solves the
clamp and the array in a small DC deck first and starts the whole macro from that
state, because VDDAR falls by leakage alone and would take tens to hundreds of
microseconds to settle in a transient. The window counts only if both rails move by
less than 1 mV across it and its two halves draw the same current within 2 %. The
same run leaves retention by RET with CLK stopped, measures how long the rails take to
come back within 2 % of their supplies, and then reads five words, one of them written
with RET high while PD was low. It also leaves a second retention by releasing PD
while RET stays high.

| Corner | V_RET | Retention current | VDD share | Rails back after exit | Peak current at exit, periphery and array |
|---|---|---|---|---|---|
| tt | 1.142 V | 3.95 nA | 1.22 nA | 1.14 ns | 8.32 and 2.19 mA |
| ss | 0.894 V | 1.34 nA | 0.64 nA | 1.67 ns | 5.73 and 1.56 mA |
| ff | 1.255 V | 4.32 nA | 2.79 nA | 0.98 ns | 10.31 and 1.76 mA |
| sf | 0.853 V | 1.35 nA | 0.68 nA | 1.45 ns | 6.16 and 1.67 mA |
| fs | 0.803 V | 698.0 nA | 12.1 nA | 1.35 ns | 6.01 and 2.08 mA |

The table comes from the retention runs of the CI run of commit 205192e. In retention the
macro draws 3.95 nA at tt and 27 C, against 28.8 nA in power-down. V_RET stays above
V_RET_MIN = 0.70 V at every corner, lowest at fs and 85 C, where the cells leak most.
At the exit the periphery switch draws about 4.5 to 6 pC and the array switch about
0.9 to 1.1 pC from ideal supplies, so give VDD and VDDA enough decoupling for those
pulses.

![Power-down and retention current against temperature](img/retention_current.png)

For a patch worn on the skin the current near body temperature matters more than at
27 C. The plot, made by `make retention-plot` (`scripts/retention_current.py`, which
runs `signoff sim signoff/homram.toml pd_current retention` at tt at -20, 27 and 85 C
and at fs at 85 C on the working tree of the retention mode on top of commit
7d0997c), shows that retention saves a factor of about 7 at 27 C and 8 at tt and
85 C (75.3 against 636.8 nA), and 3.6 at fs and 85 C (697.7 against 2480 nA), where
the array's own leakage dominates.

## Integrating the macro

### Views

| View | Files | What it holds |
|---|---|---|
| SPICE netlist | `netlist/homram.spice` and the levels below it in `netlist/` | The macro as subcircuit `homram`, with the pins in the order CLK CE WE MODE PD RSTB RET ADDR0 to ADDR5 DIN0 to DIN3 DOUT0 to DOUT3 VDD VDDA VSS |
| Leaf cells | `cells/*.sch`, netlisted to `build/cells/*.spice` by `make cells` | Bitcell, precharge, column mux, write driver, sense amplifier, predecoder, wordline driver, delay chain, periphery switch, array switch and clamp, and retention clamp |
| Sequencer | `rtl/sequencer.sv`, synthesised to `build/rtl/sequencer.spice` by `make rtl` | The sequencer's RTL and its netlist of sky130_fd_sc_hd cells |
| Array | `layout/array.tcl` with the block procedures of `layout/blocks.tcl`, drawn to `build/layout/array.gds` by `make layout` | The 16 columns (cells, precharge and mux leg), each slice's data-line precharge, write driver and sense amplifier, and the array switch and clamp; also `array_slice.gds` (one slice) and `senseamp.gds` |
| Critical column | `layout/core.tcl` with the same procedures, drawn to `build/layout/core.gds` | Column 15 with its 16 cells, precharge and mux leg, and the write driver and sense amplifier of bit 3, checked on its own |
| Real-number model | `model/homram.sv` | The macro's timing and data in SystemVerilog, around the sequencer's own RTL |

The sign-off run extracts transistors and capacitors from the array's layout, and every
whole-macro bench simulates that extraction in place of the array's schematic. The
offset decks and the slice benches of the model simulate the extracted sense amplifier
and the extracted slice. The rest of the periphery (predecoders, wordline and select
drivers, delay chain, periphery switch and clamps) is simulated from its schematics,
with estimated wire from it to the array's edge, and the sequencer from its
synthesised netlist. The macro has no top-level layout or LEF yet.

The real-number model is the macro's timing view, since the macro has no Liberty
file. It instantiates the sequencer RTL, the same RTL that is synthesised into the
macro, so its cycle behaviour is that of the macro's logic. It reads a parameter
file at the start of simulation, named by the plusarg `+homram_params=FILE`, that
holds the block delays, the bitline slew, the mux transfer and the sense-amplifier
offset of one corner as name and value lines. The
`model` bench writes that file, `homram_params.txt`, into its run folder at each
corner from transistor simulations of the blocks, and compares the model's access
time with the transistors'. In the CI run of
commit 205192e the two agreed within 0.35 % (ss) to 2.66 % (ff) on a steady fast read
of word 0x3F, for example 2.116 ns in the model against 2.172 ns on the transistors
at tt.
To simulate your design with the model, take the parameter file of the corner you
need from a `model` run, for example from
`signoff sim signoff/homram.toml model --corner ss`, which leaves it in
`build/signoff/homram.sim.model/spec/model/ss/`, compile the model with the
sequencer RTL, and name the file when you run:

```
iverilog -g2012 -o bench.vvp model/homram.sv rtl/sequencer.sv your_bench.sv
vvp -n bench.vvp +homram_params=build/signoff/homram.sim.model/spec/model/ss/homram_params.txt
```

The model stops with an error when the file is missing, or when a name is missing,
unknown or repeated, or a value is not a number.

Under Verilator, add `--timing --timescale 1ns/1ps`, as `model/Makefile` does.
Because Verilator is two-state, the model keeps a flag `dout_known` beside DOUT. A
read whose split falls short of the offset, or an access on released bitlines whose
precharge window is shorter than their restore, leaves DOUT unknown. The model rows
of the results table say whether the run measured the model.

### Layout

![Drawn array](img/array_layout.png)

The array measures 137.55 um by 60.57 um, 8331.4 um2 or 32.54 um2 a bit, with the
array switch and clamp at its right edge (`array.area_um2` of `signoff run
signoff/array.toml` in the CI run of commit 205192e). Its 16 columns sit at an 8.04 um
pitch, each the mirror image of its neighbour, with a grounded met2 shield on every
shared column edge and on both outer edges, and the wordlines run through on met1
from the left edge. Under each slice's four mux legs run the eight select tracks and
the slice's data-line pair, with ground tracks between them, and under those the write
driver and sense amplifier of the slice. The cells' n-wells are on VDDAR and the
periphery's on VDDP. Every port is labelled on metal at the array's edges. The
critical column (`layout/core.tcl`, 505.7 um2) is drawn from the same block
procedures and checked on its own.

![Drawn critical column](img/core_layout.png)

Both pictures are rendered by `scripts/plot_layout.py`, called from
`scripts/plot_datasheet.py`, from the layouts that the CI run of commit 205192e checked
(DRC, LVS and extraction in `signoff run signoff/array.toml` and `signoff run
signoff/core.toml`).

### Supplies and reset

Connect VDD and VDDA to the same supply, within the range of the pin table. VDDA
feeds the array cells and their n-well through the array switch, and every figure
assumes it equal to VDD. Keep both supplies up in retention, since the macro lowers
its own array rail and switches its own periphery off. Tie RET low if you do not use
retention.
Hold RSTB low while the supplies ramp, because the macro has no power-on reset. Then
release it, and start the first access at the earliest edge that the section Reset
gives.

### Clock and power-down

You may stop CLK after the edge that registers PD high. Release PD at least 2 ns
before the rising edge of the first access after the wake, which is the release that
the wake figure is measured with. This is the one exception to the input budgets of
the section Read and write cycle at an edge that starts an access. After retention,
start the first access at the third rising CLK edge after RET falls, or after the edge
that releases PD while RET is high.
Hold CE low at the two edges in between, because an access requested there is not
performed.

### DOUT load

Every timing and power figure assumes that each DOUT pin drives one
sky130_fd_sc_hd__dfxtp_1 D input and 5 fF. Place the capturing flip-flop close to the
macro, and buffer DOUT before any larger load. DOUT changes only after a read, so you
can capture it at the rising edge after the read or at any later edge up to that of
the next read.
