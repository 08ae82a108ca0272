# homram

homram is a 256-bit single-port 6T SRAM hard macro on SKY130 for the sensor-hub
microcontroller of a wearable patch. It holds 64 words of 4 bits in a 16 x 16 cell
array with a 4:1 column mux, runs a fast mode that keeps the bitlines precharged and
an economy mode that releases them between accesses, and parks in power-down with its
data kept. Every access precharges its bitlines during its own address decode, so
economy mode costs no access time and no sequence of pins can open a wordline on a
released bitline.

The macro is built from sky130_fd_pr 1.8 V transistors (xschem leaf cells and
hand-written SPICE levels) and a SystemVerilog sequencer synthesised onto
sky130_fd_sc_hd, and is simulated whole, on transistors, in ngspice 45.

## Block diagram

```
             CLK CE WE MODE PD RSTB ADDR[5:0] DIN[3:0]
                               |
                 +-------------v--------------+
                 | sequencer (sky130_fd_sc_hd)|  clock gate, input registers,
                 |                            |  MODE/PD registers, reset synchroniser
                 +--+-----------+---------+---+
               RA[3:0]       CA[1:0]   ACLK WRITE IDLEPRE RST   D[3:0]
                    |           |         |                      |
   +----------------v---+  +----v------+  v                      |
   | predecoders (2:4)  |  |predecoder |  delay_chain            |
   | 16 wldrivers       |  |4 selects  |  PREB WLEN COLEN        |
   +----------+---------+  +----+------+  WDEN SAE               |
          WL[15:0]         SEL/SELB[3:0]    |                    |
              |                 |           |                    |
   +----------v-----------------v-----------v--------------------v----+
   | slice 0 | slice 1 | slice 2 | slice 3 (columns 12-14 + core)      |
   | 4 columns of 16 bitcells, precharge and mux leg each;              |
   | data-line precharge, write driver, sense amplifier per slice       |
   +--------------------------------------------------------------------+
                               |
                           DOUT[3:0]
```

## Results

Every figure below comes from one whole CI run: `.ci/run` in a fresh clone of
commit e8fd2a4 with an empty HOME, which ran `signoff run signoff/core.toml` and
`signoff run signoff/homram.toml` at all five corners, eight simulations at once.
The critical column (core) is drawn in Magic and every whole-macro bench and
`core_rw` simulate it extracted (transistors and capacitors, from
`build/layout/core.gds`). Every other cell, the other 15 columns of the array
included, is simulated from its schematic, and the sequencer from its synthesised
netlist of sky130_fd_sc_hd cells. No figure comes from the model, which is not built
yet. `signoff/core.toml` ended SIGNOFF PASS and `signoff/homram.toml` SIGNOFF OPEN,
with only the model, logic and flow rows failing, all of them on the pending list.

| Row | Limit | Worst figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| Function, fast mode, 50 MHz (typical and every corner) | 0 errors | 0 errors in 90 checked reads | all five | extracted core | met |
| Function, economy mode, 25 MHz (typical and every corner) | 0 errors | 0 errors in 90 checked reads | all five | extracted core | met |
| Fast read access | at most 5 ns | 3.114 ns | ss | extracted core | met |
| Fast read access, stretch | at most 3.5 ns | 3.114 ns | ss | extracted core | met |
| Economy read access | at most 10 ns | 3.133 ns | ss | extracted core | met |
| Sense margin (split less offset), 2 mismatch samples | at least 0 mV | 207.8 mV | ss | extracted core | met |
| Read SNM, mean minus 3 sigma, 30 samples | at least 60 mV | 328.3 mV | sf | bitcell schematic | met |
| Write margin, mean minus 3 sigma, 30 samples | at least 100 mV | 197.0 mV | fs | bitcell schematic | met |
| Wake from power-down | at most 15 ns | 5.133 ns | ss | extracted core | met |
| Active power, 50 MHz, fast mode | at most 300 uW | 201.0 uW | tt | extracted core | met |
| Power-down current, stretch | at most 50 nA | 28.4 nA | tt | extracted core | met |
| Critical column alone, write and read of rows 0 and 15 (`signoff/core.toml`) | 0 errors | 0 errors | all five | extracted core | met |
| Model, logic bench, reset test, flow | | not built | | | open |

Fast access at each corner, in the same run: 2.105 ns (tt), 3.114 ns (ss),
1.514 ns (ff), 2.783 ns (sf) and 2.562 ns (fs). The sense margin's smallest
figure at the other corners: 292.1 mV (tt), 315.2 mV (ff), 294.3 mV (sf) and
221.2 mV (fs). The drawn core passes DRC and LVS in the same run. The two planted faults
(`tests/faults/`) fail their rows as they must: a missing precharge via in the
drawn core fails LVS, and bitcell load pfets drawn at the pull-down width fail the
write margin.

The critical column's own bench (`core_rw`, same run) also prints the data-line split
at sense enable, 545 to 1832 mV over the corners, and the differential kick of the
SAE edge on the floating data lines, at most 2.0 mV (fs), beside a common-mode drop
of 190 to 300 mV, and floating data lines that rise up to 217 mV above VDD (ff).

Run times of each bench in that run are in `doc/run_times.md`. It cost 219.7 CPU
minutes of simulation and 35.3 minutes of wall time on eight cores. That is over the
budget of 200 CPU minutes, and nine of the ten function runs took more than 15 CPU
minutes, so the budget stands as `ci-time` in the pending list. The CI run of commit
f0c4c65 ran the same decks with the same figures in 206.4 CPU minutes, so the CPU
time of a run varies by several percent on this machine.

The corner crossings (slow and fast process each with the other's supply,
temperature and wires) and the write under mismatch are recorded outside CI in
`doc/crossings.md`.

The rows still open, with their reasons, are listed in `signoff/pending`, which CI
prints at the end of every run.

## Setting up and running

The machine needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice 45, Yosys, Magic,
Netgen and the `signoff` command, which is the project's sign-off tool. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Install the Python packages and build the netlists, the stimulus and the drawn
critical column (`build/layout/core.gds`):

```
python3 -m pip install scipy pytest matplotlib && make all
```

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`):

```
make check
```

While you work on one bench, run it at one corner, for example
`signoff sim signoff/homram.toml access_fast --corner tt`. The corner crossings and
the write under mismatch run outside CI with `make crossings` (about 45 minutes on
three cores), which rewrites `doc/crossings.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| netlist/ | SPICE levels above the leaves (column, core, slice, bank, homram) |
| rtl/ | the sequencer in SystemVerilog |
| layout/ | Magic script that draws the critical column |
| crossings/ | configuration of the corner crossings, run outside CI by `make crossings` |
| scripts/ | synthesis script, netlist writer, delay chain generator, crossings runner, plots, run-time table |
| bench/ | ngspice testbenches (block benches in bench/block/) |
| homram/ | measurement and pattern code (Python) |
| tests/ | pytest suite |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet, design review, design failure notes |
