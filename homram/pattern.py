"""Bench stimulus for the homram macro"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROWS = 16
SELECTS = 4
BITS = 4
COLUMNS = SELECTS * BITS
WORDS = ROWS * SELECTS

EDGE = 100e-12
SAMPLE_LEAD = 0.5e-9
ACCESS_WINDOW = 6e-9
FINE_LEAD = 0.2e-9
# the measured DOUT edge comes at most 3.3 ns after the CLK edge (ss)
FINE_TAIL = 4e-9
FINE_SPACING = 0.2e-9
FAST_PERIOD = 20e-9
ECONOMY_PERIOD = 40e-9
# RSTB this long after a fast read's edge cuts the wordline 0.32 ns after it opens at ff
FAST_READ_CUT = 0.8e-9

PINS = (
    ["clk", "ce", "we", "mode", "pd", "rstb", "ret"]
    + [f"addr{index}" for index in range(6)]
    + [f"din{index}" for index in range(BITS)]
)


# address map

def word_address(row, select):
    """Return the word address of a row and column address."""
    return SELECTS * row + select


def split_address(address):
    """Return (row, column address) of a word address."""
    return divmod(address, SELECTS)


def column_of(bit, select):
    """Return the array column that holds one bit of a column address."""
    return SELECTS * bit + select


def storage_nodes(row, column):
    """Return the (q, qb) node names of one bitcell as seen from the testbench.

    q holds the stored bit. The array is simulated from its flat extraction,
    where a cell's nodes carry its schematic path with "_" between the levels.
    """
    bit, select = divmod(column, SELECTS)
    base = f"xdut.xbank.xarr.xs{bit}_xc{select}_xr{row}"
    return f"{base}_q", f"{base}_qb"


def checkerboard(row, select):
    """Return the checkerboard word (DIN3..DIN0 = 0101 on even row + column)."""
    return 0b0101 if (row + select) % 2 == 0 else 0b1010


def inverse(value):
    """Return the bitwise inverse of a word."""
    return value ^ (2**BITS - 1)


def word_text(value):
    """Return a word as DIN3..DIN0 digits, with X for an undefined bit."""
    if value is None:
        return "X" * BITS
    return format(value, f"0{BITS}b")


# array state

def checkerboard_array():
    """Return the cell state of the checkerboard, indexed [row][column]."""
    state = [[0] * COLUMNS for _ in range(ROWS)]
    for row in range(ROWS):
        for select in range(SELECTS):
            value = checkerboard(row, select)
            for bit in range(BITS):
                state[row][column_of(bit, select)] = (value >> bit) & 1
    return state


def words_of(state):
    """Return the 64 words held by a cell state."""
    memory = []
    for address in range(WORDS):
        row, select = split_address(address)
        value = 0
        for bit in range(BITS):
            value |= state[row][column_of(bit, select)] << bit
        memory.append(value)
    return memory


# sequence

@dataclass
class Cycle:
    """Pin levels sampled at one rising CLK edge."""

    ce: int = 0
    we: int = 0
    mode: int = 1
    pd: int = 0
    rstb: int = 1
    ret: int = 0
    address: int = 0
    data: int = 0
    clock: bool = True
    # seconds before the edge at which a pin takes this cycle's level (default half a period)
    lead: dict = field(default_factory=dict)
    label: str = ""

    def level(self, pin):
        """Return the logic level of one pin in this cycle."""
        if pin.startswith("addr"):
            return (self.address >> int(pin[4:])) & 1
        if pin.startswith("din"):
            return (self.data >> int(pin[3:])) & 1
        if pin == "clk":
            return int(self.clock)
        return getattr(self, pin)


@dataclass
class Read:
    """A read whose DOUT is checked before the next edge."""

    edge: int
    address: int
    value: int
    label: str = ""


@dataclass
class Sequence:
    """The stimulus of one bench and what it must read."""

    name: str
    period: float
    cycles: list
    array: list = None
    stop: float = None
    window: tuple = None
    # (start, end) spans in which the deck forces fine time steps
    fine: list = None
    # starts in retention, with PD registered and the checkerboard held
    retained: bool = False

    def edge_time(self, edge):
        """Return the time of rising edge number edge."""
        return (edge + 0.5) * self.period

    def sample_time(self, edge):
        """Return the time at which the DOUT of a read at edge is sampled."""
        return self.edge_time(edge) + self.period - SAMPLE_LEAD

    def stop_time(self):
        """Return the end of the transient."""
        if self.stop is not None:
            return self.stop
        return len(self.cycles) * self.period

    def reads(self):
        """Return the reads with their expected words, from the macro's behaviour."""
        return expected_reads(self)

    def labelled(self):
        """Return the reads that carry a label, by label."""
        return {read.label: read for read in self.reads() if read.label}

    def access_span(self, edge, lead=FINE_LEAD, tail=FINE_TAIL):
        """Return the span from just before an edge to past its DOUT edge."""
        return (self.edge_time(edge) - lead, self.edge_time(edge) + tail)


class Builder:
    """Appends cycles to a sequence."""

    def __init__(self, period, mode):
        self.period = period
        self.mode = mode
        self.cycles = []

    def add(self, **levels):
        levels.setdefault("mode", self.mode)
        cycle = Cycle(**levels)
        self.cycles.append(cycle)
        return cycle

    def reset(self, low=2):
        """Hold RSTB low, release it between edges, and wait out its two synchroniser flops."""
        for _ in range(low):
            self.add(rstb=0)
        self.idle(2)

    def reset_during_write(self, row, select, data, delay=1e-9):
        """Write a word and pull RSTB low this long after the write's edge."""
        self.write(row, select, data)
        self.add(rstb=0, lead={"rstb": self.period - delay})
        self.idle(2)

    def reset_during_read(self, row, select, delay=1.5e-9):
        """Read a word and pull RSTB low this long after the read's edge."""
        self.read(row, select)
        self.add(rstb=0, lead={"rstb": self.period - delay})
        self.idle(2)

    def idle(self, count=1, **levels):
        for _ in range(count):
            self.add(**levels)

    def write(self, row, select, data, mode=None):
        self.add(ce=1, we=1, address=word_address(row, select), data=data,
                 mode=self.mode if mode is None else mode)

    def read(self, row, select, mode=None, label="", lead=None):
        self.add(ce=1, we=0, address=word_address(row, select),
                 mode=self.mode if mode is None else mode,
                 label=label, lead=dict(lead or {}))

    def powerdown(self, count, mode=None):
        self.idle(count, pd=1, mode=self.mode if mode is None else mode)


# macro behaviour

def expected_reads(sequence):
    """Run the sequence through the macro's specified behaviour.

    Raises ValueError for a sequence that asks for an access where the macro
    cannot start one, or reads a word whose content is undefined. A sequence
    marked retained starts in retention with PD registered, as its deck sets
    the registers by .ic.
    """
    memory = words_of(sequence.array) if sequence.array else [None] * WORDS
    released = 2 if sequence.retained else 0
    awake = 0 if sequence.retained else 2
    registered_pd = int(sequence.retained)
    last_write = None
    last_read = None
    reads = []
    for edge, cycle in enumerate(sequence.cycles):
        # hold the exit synchroniser clear in retention
        if cycle.ret and registered_pd:
            awake = 0
        if not cycle.clock:
            if cycle.ce:
                raise ValueError(f"edge {edge}: access requested with the clock stopped")
            continue

        # apply reset at once, losing the word of a write in flight and
        # abandoning a read whose access window it cuts
        if not cycle.rstb:
            if last_write is not None:
                memory[last_write] = None
            if last_read is not None and cut_short(sequence, edge):
                reads.pop()
            released = 0
            awake = 0
            registered_pd = 0
            last_write = None
            last_read = None
            if cycle.ce:
                raise ValueError(f"edge {edge}: access requested during reset")
            continue
        last_write = None
        last_read = None

        # count the synchroniser edges after reset release and retention exit
        ready = released >= 2 and awake >= 2
        registered_pd = cycle.pd if released >= 2 else 0
        released = min(released + 1, 2)
        awake = min(awake + 1, 2)
        if cycle.ret and registered_pd:
            awake = 0
        if not ready:
            if cycle.ce:
                raise ValueError(f"edge {edge}: access requested before the third edge after reset or retention")
            continue

        # skip edges that register PD
        if cycle.pd:
            if cycle.ce:
                raise ValueError(f"edge {edge}: access requested in power-down")
            continue

        # perform the access
        if not cycle.ce:
            continue
        if cycle.we:
            memory[cycle.address] = cycle.data
            last_write = cycle.address
        else:
            value = memory[cycle.address]
            if value is None:
                raise ValueError(f"edge {edge}: read of undefined word {cycle.address}")
            last_read = Read(edge, cycle.address, value, cycle.label)
            reads.append(last_read)
    return reads


def cut_short(sequence, edge):
    """Return True when the RSTB fall that edge samples lands within the access window of the edge before it."""
    previous = sequence.cycles[edge - 1]
    if not previous.rstb:
        return False
    fall = sequence.edge_time(edge) - sequence.cycles[edge].lead.get("rstb", sequence.period / 2)
    return fall < sequence.edge_time(edge - 1) + ACCESS_WINDOW


# bench sequences

def inverse_checkerboard_array():
    """Return the cell state of the inverse checkerboard, which every checkerboard write must flip."""
    return [[1 - bit for bit in row] for row in checkerboard_array()]


def write_checkerboard(build, park_other=False):
    """Write the checkerboard down each column address, cut the last write with a reset and write it again.

    Back-to-back writes to a column carry opposite data, and the order ends in
    column address 0. Two writes in the middle run in the other mode, so the
    mode changes both ways at consecutive edges. The macro is parked right
    after a write in its own mode, and with park_other after the first write
    in the other mode too. Each power-down is left with a read of a word
    already written and then the next write.
    """
    other = 1 - build.mode
    order = [(row, select) for select in reversed(range(SELECTS)) for row in range(ROWS)]
    parked_own = order.index((3, 2))
    switched = order.index((8, 1))
    for index, (row, select) in enumerate(order[:-1]):
        mode = other if index in (switched, switched + 1) else build.mode
        build.write(row, select, checkerboard(row, select), mode=mode)
        if index == parked_own:
            build.powerdown(2)
            build.read(1, 3)
        if park_other and index == switched:
            build.powerdown(2, mode=other)
            build.read(5, 2, mode=other)

    # cut a write of the word's starting value, so that the rewrite must flip
    # its cells whether the cut write completed or not
    row, select = order[-1]
    build.reset_during_write(row, select, inverse(checkerboard(row, select)))
    build.write(row, select, checkerboard(row, select))


def read_serpentine(build, mode_change=False):
    """Read the checkerboard back in serpentine order, so that every read toggles all four DOUT bits.

    The first read is another row of the column written last. With
    mode_change, rows 4 to 7 are read in the other mode, with an idle cycle
    before and after them.
    """
    other = 1 - build.mode
    for row in range(ROWS):
        if mode_change and row == 4:
            build.idle(mode=other)
        if mode_change and row == 8:
            build.idle()
        mode = other if mode_change and 4 <= row < 8 else build.mode
        selects = range(SELECTS) if row % 2 == 0 else reversed(range(SELECTS))
        for select in selects:
            build.read(row, select, mode=mode)


def fast_function_sequence():
    """Checkerboard in fast mode with the power-down and mode cases, the even rows' aliasing and a read cut by reset.

    No checkerboard can see two rows or two column addresses an even distance
    apart answer as one. The two function benches share that case out, this
    one writing row numbers into the even rows of column address 0.
    """
    build = Builder(FAST_PERIOD, 1)
    build.reset(low=1)
    write_checkerboard(build, park_other=True)
    read_serpentine(build, mode_change=True)

    # write and read row numbers in the even rows
    rows = range(0, ROWS, 2)
    for row in rows:
        build.write(row, 0, row)
    for row in rows:
        build.read(row, 0)

    # Cut a fast read of row 15 just as its wordline opens, where the chain's
    # clear and the MODE register's clear race. The first access after the
    # reset is a fast read of row 14 on the bitlines that the cut read left,
    # then row 15 is read again.
    build.reset_during_read(15, 3, delay=FAST_READ_CUT)
    build.read(14, 3)
    build.read(15, 3)

    # hold the last read until its sample
    build.idle()
    return Sequence("func_fast", FAST_PERIOD, build.cycles, array=inverse_checkerboard_array())


def economy_function_sequence():
    """Checkerboard in economy mode with its transition cases, the odd rows' and columns' aliasing and a read cut by reset.

    Row numbers go into the odd rows of column address 0 and column numbers
    across row 0. A reset then cuts the read of row 15, and the next read is
    of a word that neither the cut read nor the read before it left on DOUT.
    """
    build = Builder(ECONOMY_PERIOD, 0)
    build.reset(low=1)
    write_checkerboard(build)
    read_serpentine(build, mode_change=True)

    # write row numbers in the odd rows and column numbers across row 0
    rows = range(1, ROWS, 2)
    for row in rows:
        build.write(row, 0, row)
    for select in range(SELECTS):
        build.write(0, select, select)

    # read them back, cutting the last with a reset
    for select in range(SELECTS):
        build.read(0, select)
    for row in rows[:-1]:
        build.read(row, 0)
    build.reset_during_read(rows[-1], 0)
    build.read(0, 1)
    build.read(rows[-1], 0)

    # hold the last read until its sample
    build.idle()
    return Sequence("func_economy", ECONOMY_PERIOD, build.cycles, array=inverse_checkerboard_array())


def read_zero_then_one(build, zero_label, one_label):
    """Read word 63 as a 0, rewrite it as a 1, read it again, each after its inverse."""
    build.read(14, 3)
    build.read(15, 3, label=zero_label)
    build.write(15, 3, 0b1010)
    build.read(14, 2)
    build.read(15, 3, label=one_label)


def access_fast_sequence():
    """Steady fast reads of word 63 and first fast reads after an economy access."""
    build = Builder(FAST_PERIOD, 1)
    build.reset()
    read_zero_then_one(build, "tacc_steady0", "tacc_steady1")
    build.read(14, 2, mode=0)
    build.read(15, 3, label="tacc_first1")
    build.write(15, 3, 0b0101)
    build.read(14, 3, mode=0)
    build.read(15, 3, label="tacc_first0")
    build.idle()
    sequence = Sequence("access_fast", FAST_PERIOD, build.cycles, array=checkerboard_array())
    sequence.fine = [sequence.access_span(read.edge) for read in sequence.labelled().values()]
    return sequence


def access_economy_sequence():
    """Economy reads of word 63 after a read of the inverse word."""
    build = Builder(ECONOMY_PERIOD, 0)
    build.reset()
    read_zero_then_one(build, "tacc_read0", "tacc_read1")
    build.idle()
    sequence = Sequence("access_economy", ECONOMY_PERIOD, build.cycles, array=checkerboard_array())
    sequence.fine = [sequence.access_span(read.edge) for read in sequence.labelled().values()]
    return sequence


def wake_sequence():
    """Power-down after an economy write, released 2 ns before a read of word 63."""
    build = Builder(ECONOMY_PERIOD, 0)
    build.reset()
    build.read(14, 3)
    build.write(11, 3, checkerboard(11, 3))
    build.powerdown(4)
    build.read(15, 3, label="wake", lead={"pd": 2e-9})
    build.idle()
    sequence = Sequence("wake", ECONOMY_PERIOD, build.cycles, array=checkerboard_array())
    edge = sequence.labelled()["wake"].edge
    sequence.fine = [sequence.access_span(edge, lead=build.cycles[edge].lead["pd"] + FINE_LEAD)]
    return sequence


def power_sequence(pairs=8):
    """Alternating writes and checked reads in fast mode over whole cycles."""
    build = Builder(FAST_PERIOD, 1)
    build.reset()

    # warm up
    build.read(0, 0)
    build.read(0, 1)
    start = len(build.cycles)

    # write the inverse of a word, then read it
    for pair in range(pairs):
        row, select = split_address(17 + 5 * pair)
        build.write(row, select, inverse(checkerboard(row, select)))
        build.read(row, select)
    end = len(build.cycles)
    build.idle()

    sequence = Sequence("power", FAST_PERIOD, build.cycles, array=checkerboard_array())
    sequence.window = (start * FAST_PERIOD, end * FAST_PERIOD)
    sequence.fine = [sequence.access_span(edge, tail=ACCESS_WINDOW) for edge in range(start, end)]
    return sequence


def pd_current_sequence(settle=2e-6, average=0.5e-6):
    """A read, then power-down with the clock stopped after the PD edge."""
    build = Builder(FAST_PERIOD, 1)
    build.reset()
    build.read(0, 0)
    build.powerdown(1)
    sequence = Sequence("pd_current", FAST_PERIOD, build.cycles, array=checkerboard_array())
    sequence.stop = settle
    sequence.window = (settle - average, settle)
    return sequence


def retention_sequence(window=10e-6, stopped=2):
    """Settled retention, left by RET and then by PD, with reads, a write and RET raised while PD is low.

    The macro starts in retention with the clock stopped, from the solved
    retention state. RET falls with the clock still stopped, so the rails
    come back alone, and the first read is at the third edge after it. RET
    then rises while PD is low, with a write and a read, and stays high while
    PD enters and leaves retention with the clock running.
    """
    build = Builder(FAST_PERIOD, 1)
    build.idle(round(window / FAST_PERIOD), pd=1, ret=1, clock=False)

    # leave by RET, with the clock stopped and then two edges
    exit_edge = len(build.cycles)
    build.idle(stopped, pd=1, clock=False)
    build.idle(2, pd=1)
    build.read(15, 3, label="exit_read")
    build.read(0, 1)

    # raise RET while PD is low
    row, select = 7, 2
    build.add(ce=1, we=1, address=word_address(row, select), data=inverse(checkerboard(row, select)), ret=1)
    build.add(ce=1, we=0, address=word_address(row, select), ret=1)

    # enter with the clock running and leave by PD
    build.idle(2, pd=1, ret=1)
    build.idle(3, ret=1)
    build.add(ce=1, we=0, address=word_address(row, select), ret=1)
    build.read(15, 2)
    build.idle()

    sequence = Sequence("retention", FAST_PERIOD, build.cycles, array=checkerboard_array(), retained=True)
    sequence.window = (window / 5, sequence.edge_time(exit_edge) - FAST_PERIOD / 2)
    return sequence


def sense_array(bit):
    """Return the checkerboard with word 63 set to bit in every position and the rest of its columns opposite."""
    state = checkerboard_array()
    for position in range(BITS):
        column = column_of(position, SELECTS - 1)
        for row in range(ROWS):
            state[row][column] = bit if row == ROWS - 1 else 1 - bit
    return state


def sense_sequence(bit):
    """Word 63 read once right after reset, for the split at sense enable."""
    build = Builder(FAST_PERIOD, 1)
    build.reset(low=1)
    build.read(15, 3, label="split")
    sequence = Sequence(f"sense_read{bit}", FAST_PERIOD, build.cycles, array=sense_array(bit))

    # stop once the read's access is over
    edge = len(build.cycles) - 1
    sequence.stop = sequence.edge_time(edge) + ACCESS_WINDOW
    sequence.fine = [sequence.access_span(edge)]
    return sequence


def model_read_sequence():
    """A steady fast read of word 63 after a read of word 59, for the model's agreement."""
    build = Builder(FAST_PERIOD, 1)
    build.reset(low=1)
    build.read(14, 3)
    build.read(15, 3, label="model_read")
    sequence = Sequence("model_read", FAST_PERIOD, build.cycles, array=checkerboard_array())

    # stop once the read's access is over
    edge = len(build.cycles) - 1
    sequence.stop = sequence.edge_time(edge) + ACCESS_WINDOW
    sequence.fine = [sequence.access_span(edge)]
    return sequence


SEQUENCES = {
    "func_fast": fast_function_sequence,
    "func_economy": economy_function_sequence,
    "access_fast": access_fast_sequence,
    "access_economy": access_economy_sequence,
    "wake": wake_sequence,
    "power": power_sequence,
    "pd_current": pd_current_sequence,
    "retention": retention_sequence,
    "sense_read0": lambda: sense_sequence(0),
    "sense_read1": lambda: sense_sequence(1),
    "model_read": model_read_sequence,
}


def sequence_for(name):
    """Return the sequence of one bench."""
    if name not in SEQUENCES:
        raise KeyError(f"no stimulus for bench {name}")
    return SEQUENCES[name]()


# include file

def seconds(value):
    """Return a time in SPICE notation, to the picosecond."""
    return f"{value * 1e9:.4f}n"


def level_text(level):
    return "{vdd}" if level else "0"


def pin_points(sequence, pin):
    """Return the PWL (time, level) points of one input pin."""
    cycles = sequence.cycles
    points = [(0.0, cycles[0].level(pin))]
    for edge in range(1, len(cycles)):
        old = cycles[edge - 1].level(pin)
        new = cycles[edge].level(pin)
        if new == old:
            continue
        change = sequence.edge_time(edge) - cycles[edge].lead.get(pin, sequence.period / 2)
        start = change - EDGE / 2
        if start <= points[-1][0]:
            raise ValueError(f"{pin} changes twice within one edge at {change:.3e} s")
        points.append((start, old))
        points.append((change + EDGE / 2, new))
    return points


def clock_points(sequence):
    """Return the PWL points of CLK: rising at each clocked edge, falling half a period later."""
    points = [(0.0, 0)]
    for edge, cycle in enumerate(sequence.cycles):
        if not cycle.clock:
            continue
        rise = sequence.edge_time(edge)
        fall = rise + sequence.period / 2
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0)]
    return points


def pwl_source(pin, points, per_line=6):
    """Return the lines of one PWL voltage source."""
    pairs = [f"{seconds(time)} {level_text(level)}" for time, level in points]
    lines = [f"vs_{pin} s_{pin} 0 pwl("]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[start:start + per_line]))
    lines[-1] += ")"
    return lines


def fine_points(spans, spacing=FINE_SPACING):
    """Return PWL points with a corner every spacing inside each span and none between spans.

    Every corner is a breakpoint. ngspice takes its next step at a tenth of
    the distance to the following corner and with backward Euler, so the
    spacing sets both the step size and how much of the span is integrated
    at first order.
    """
    points = [(0.0, 0)]
    for start, end in sorted(spans):
        if start <= points[-1][0]:
            raise ValueError(f"fine span starting at {start:.4e} s overlaps the one before")
        count = max(1, round((end - start) / spacing))
        for index in range(count + 1):
            points.append((start + index * (end - start) / count, index % 2))
    return points


def initial_condition_lines(state, per_line=4, level_high="{vdda}", low="0"):
    """Return .ic lines that set both storage nodes of every cell."""
    entries = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = storage_nodes(row, column)
            high = state[row][column]
            entries.append(f"v({q})={level_high if high else low}")
            entries.append(f"v({qb})={low if high else level_high}")
    return [".ic " + " ".join(entries[start:start + per_line]) for start in range(0, len(entries), per_line)]


def include_text(sequence, level_high="{vdda}", low="0"):
    """Return the include file of one bench, with the stored levels of its .ic state."""
    reads = sequence.reads()
    stop = sequence.stop_time()
    lines = [
        f"* generated by homram.pattern for bench {sequence.name}",
        f"* {len(sequence.cycles)} cycles of {seconds(sequence.period)}s, {len(reads)} reads checked",
        f".param stim_period={seconds(sequence.period)} stim_cycles={len(sequence.cycles)} stim_stop={seconds(stop)}",
    ]

    # pass measurement times to the deck
    for read in reads:
        if read.label:
            lines.append(f".csparam {read.label}_edge={sequence.edge_time(read.edge):.6e}")
            lines.append(f".csparam {read.label}_sample={sequence.sample_time(read.edge):.6e}")
            for bit in range(BITS):
                lines.append(f".csparam {read.label}_bit{bit}={(read.value >> bit) & 1}")
    if sequence.name == "wake":
        wake = sequence.labelled()["wake"]
        release = sequence.edge_time(wake.edge) - sequence.cycles[wake.edge].lead["pd"]
        lines.append(f".csparam wake_release={release:.6e}")
    if sequence.window:
        lines.append(f".csparam window_from={sequence.window[0]:.6e} window_to={sequence.window[1]:.6e}")

    # drive the pins
    for pin in PINS:
        points = clock_points(sequence) if pin == "clk" else pin_points(sequence, pin)
        lines += pwl_source(pin, points)

    # force fine steps around the measured accesses on a node of its own
    if sequence.fine:
        lines += pwl_source("fine", fine_points(sequence.fine))

    # set the array state
    if sequence.array:
        lines += initial_condition_lines(sequence.array, level_high=level_high, low=low)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m homram.pattern", description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the BENCH.inc files")
    parser.add_argument("benches", nargs="*", help="benches to write (default: all)")
    options = parser.parse_args(argv)

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in options.benches or SEQUENCES:
        try:
            sequence = sequence_for(name)
            text = include_text(sequence)
        except (KeyError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        path = folder / f"{name}.inc"
        path.write_text(text)
        print(f"wrote {path}: {len(sequence.cycles)} cycles, {len(sequence.reads())} reads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
