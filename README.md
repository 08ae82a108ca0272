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

All figures below come from the first whole CI run: `.ci/run` in a fresh clone of
commit 85b09f2 with an empty HOME, which ran `signoff run signoff/homram.toml` at all
five corners on the schematic netlists (no layout is drawn yet, and no figure comes
from the model). That run ended SIGNOFF FAIL only because the sense margin row was not
yet on the pending list; it is now.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Function, fast mode, 50 MHz (typical and every corner) | 0 errors | 0 errors in 105 checked reads | all five | met |
| Function, economy mode, 25 MHz (typical and every corner) | 0 errors | 0 errors in 105 checked reads | all five | met |
| Fast read access | at most 5 ns | 3.01 ns | ss | met |
| Fast read access, stretch | at most 3.5 ns | 3.01 ns | ss | met |
| Economy read access | at most 10 ns | 3.01 ns | ss | met |
| Sense margin (split less offset) | at least 0 mV | 153.5 mV in the runs that finished | ff | open: 6 of 10 runs killed for memory |
| Read SNM, mean minus 3 sigma, 30 samples | at least 60 mV | 328 mV | sf | met |
| Write margin, mean minus 3 sigma, 30 samples | at least 100 mV | 197 mV | fs | met |
| Wake from power-down | at most 15 ns | 5.01 ns | ss | met |
| Active power, 50 MHz, fast mode | at most 300 uW | 200.8 uW | tt | met |
| Power-down current, stretch | at most 50 nA | 28.1 nA | tt | met |
| Model, logic bench, reset test, flow | | not built | | open |

The sense margin at tt, missing from that run, was run alone afterwards with
`signoff sim signoff/homram.toml sense_margin --corner tt --samples 2` on the same
netlists: 192.7 and 231.8 mV (split 262.6 and 283.1 mV, offset sigma 16.9 and 12.6 mV).

Run times of each bench in that run are in `doc/run_times.md`. Every run is one
ngspice thread, and eight ran at a time on eight cores, so a run's time stands for its
CPU time. The whole signoff run took 54 minutes.

The rows still open, with their reasons, are listed in `signoff/pending`, which CI
prints at the end of every run.

## Setting up and running

The machine needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice 45, Yosys and
the `signoff` command, which is the project's sign-off tool. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Install the Python packages and build the netlists and stimulus:

```
python3 -m pip install scipy pytest matplotlib && make all
```

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`):

```
make check
```

While you work on one bench, run it at one corner, for example
`signoff sim signoff/homram.toml access_fast --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| netlist/ | SPICE levels above the leaves (column, core, slice, bank, homram) |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | synthesis script, netlist writer, delay chain generator |
| bench/ | ngspice testbenches (block benches in bench/block/) |
| homram/ | measurement and pattern code (Python) |
| tests/ | pytest suite |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet, design review, design failure notes |
