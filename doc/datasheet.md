# homram datasheet

homram is a 256-bit single-port 6T SRAM hard macro on SKY130 for the sensor hub of a
wearable patch. The array has 16 rows and 16 columns of cells, read and written as 64
words of 4 bits through a 4:1 column mux. Bit b of a word sits in columns 4b to 4b+3,
so neighbouring cells of a row always belong to different words. Each access is
launched by the rising edge of CLK and timed inside the cycle by a self-timed
inverter-chain delay, so the clock's duty cycle does not matter.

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
| VDD | supply | Periphery and logic, 1.62 to 1.98 V |
| VDDA | supply | Array cells and their n-well, equal to VDD |
| VSS | ground | |

Word address = 4 x row + column, so ADDR = 0x3F is row 15, column address 3.

## Operation

You start an access by holding CE high at a rising edge of CLK with PD low. The same
edge loads ADDR, DIN and WE into the input registers, and loads MODE and PD into
their own registers on every edge. Inputs must be stable around the rising edge (the
benches change them at the falling edge).

Every access runs the same phases:

1. Precharge during decode. The bitlines and data lines are precharged while the
   registered address settles through the predecoders. The wordline, column select
   and write enable stay off.
2. Open. Precharge is released, and the selected wordline and column select rise.
   For a write the write drivers pull the chosen data line and bitline low.
3. Sense. For a read the sense amplifiers fire once the data-line split has grown,
   and their latches drive DOUT.
4. Close. The wordline falls, then the column select, sense enable and write enable.

Between accesses the bitlines are held precharged in fast mode (MODE = 1) and
released in economy mode (MODE = 0). Because every access precharges during its own
decode, economy mode costs no access time, and a change of mode, a wake from
power-down or a reset needs no special first cycle.

DOUT holds the last read value through writes, idle cycles and power-down. It is not
reset.

## Power-down

Hold PD high at a rising edge to park the macro. From that edge on no access starts,
the wordlines stay low, and precharge, decoders and sense amplifiers are off. The
array stays powered and keeps its data. You may stop CLK after the edge that
registers PD. To wake, release PD at least 2 ns before the rising edge that starts
the next access. That first access is an ordinary one.

## Reset

RSTB must be low while the supplies ramp, because there is no power-on reset. RSTB
low clears the delay chain and the MODE and PD registers at once and holds every
wordline low. The address, data and WE registers clear at the next CLK edges, while
the synchronised reset is active, so a reset never moves the address under an open
wordline. Release is synchronised by two flip-flops: the third rising CLK edge after
RSTB goes high is the first that can start an access. A reset during a write leaves
the addressed word undefined. Every other word keeps its data.

## Timing

Times run from the CLK pin at 50 % to the DOUT pin at 50 %, with DOUT loaded by one
sky130_fd_sc_hd__dfxtp_1 D input and 5 fF. The inputs reach the pins through
sky130_fd_sc_hd buffers.

| Corner | Process | VDD = VDDA | Temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 27 C |
| ss | ss | 1.62 V | -20 C |
| ff | ff | 1.98 V | -20 C |
| sf | sf | 1.62 V | -20 C |
| fs | fs | 1.62 V | 85 C |

Figures from the whole CI run of commit e8fd2a4 (`signoff run signoff/homram.toml`
from `.ci/run` in a fresh clone), with the critical column extracted from its layout
and every other cell from its schematic.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Fast read access (ns) | 2.105 | 3.114 | 1.514 | 2.783 | 2.562 | at most 5 |
| Economy read access (ns) | 2.106 | 3.133 | 1.501 | 2.778 | 2.567 | at most 10 |
| Wake, PD release to DOUT (ns) | 4.10 | 5.13 | 3.50 | 4.77 | 4.57 | at most 15 |
| Sense margin, worse of 2 samples (mV) | 292.1 | 207.8 | 315.2 | 294.3 | 221.2 | at least 0 |
| Read SNM, mean minus 3 sigma (mV) | 406 | 406 | 421 | 328 | 402 | at least 60 |
| Write margin, mean minus 3 sigma (mV) | 466 | 328 | 634 | 552 | 197 | at least 100 |
| Active power, 50 MHz fast mode (uW) | 201.0 | | | | | at most 300 |
| Power-down current (nA) | 28.4 | | | | | at most 50 (stretch) |
| Function errors, fast and economy | 0 | 0 | 0 | 0 | 0 | 0 |

The read SNM and write margin come from the bitcell's schematic alone.

The fast access is the worst of four reads of word 0x3F (row 15, column 15 for bit 3),
a 0 and a 1, each after a read of the inverse word, in steady fast mode and as the
first fast read after an economy access. The economy access is the worse of a 0 and a
1 read in economy mode. The wake time runs from PD falling at the pin, 2 ns before the
reading edge, to DOUT3, after an economy write that left the bitline and data line of
column 15 at 0 V.

## Margins

The read static noise margin is the side of the largest square in the smaller lobe
of the read butterfly (wordline and both bitlines at VDD). The write margin is VDD
less the wordline voltage at which a cell flips with one bitline at 0 V, the worse of
the two sides. Both are judged as mean minus 3 sigma over 30 fixed-seed mismatch
samples at each corner. The sense margin is the data-line split at sense enable, the
worse of a 0 and a 1 read on row 15 of column 15 with the other 15 cells of that
column holding the opposite data, less the sense amplifier offset (absolute mean plus
4 sigma of 32 instances with mismatch, in the same run).

Data lines at sense enable. The critical column's own bench (`core_rw` in
`signoff run signoff/core.toml`, same CI run) drives the extracted column at the
shortest wordline-to-sense delay that the delay chain gives over the five corners.
There the data lines of a read are 545 to 1832 mV apart when SAE rises (ss and ff).
The SAE edge kicks floating data lines by at most 2.0 mV differentially (fs) and
pulls both down by 190 to 300 mV together. After an economy read the floating data
lines rise up to 217 mV above VDD (ff) as PREB's edge and the sense-amplifier reset
couple into them; this stays within the junctions' forward drop and moves no stored
data.

![Read butterfly at tt](img/butterfly.png)

Both plots are written by `scripts/plot_datasheet.py` from the first mismatch sample at tt of the CI run of commit e8fd2a4.

![Write margin wordline sweep at tt](img/write_sweep.png)

## Power

Active power is the average drawn from VDD and VDDA together while the macro
alternates writes and reads at 50 MHz in fast mode, and is reported only when every
read of the run returned the right word. Power-down current is taken from a settled
transient with CLK stopped low after the edge that registers PD.
