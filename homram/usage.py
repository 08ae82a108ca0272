"""Run time and peak memory of a simulation"""

import os
import resource
import sys
from pathlib import Path

RECORD = "usage.txt"
SIMULATOR = "ngspice"
KEYS = ("cpu_s", "peak_mb")
ANCESTORS = 6


class UsageError(Exception):
    """A usage record that is missing or malformed."""


def simulator_pid(start=None, proc=Path("/proc")):
    """Return the pid of the nearest ngspice process above this one."""
    pid = os.getppid() if start is None else start
    for _ in range(ANCESTORS):
        if pid <= 1:
            break
        if (proc / str(pid) / "comm").read_text().strip() == SIMULATOR:
            return pid
        fields = (proc / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()
        pid = int(fields[1])
    raise UsageError(f"no {SIMULATOR} process above pid {os.getpid()}")


def measure(pid, proc=Path("/proc")):
    """Return (CPU seconds, peak resident MB) of a live process."""
    fields = (proc / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()
    ticks = os.sysconf("SC_CLK_TCK")
    # utime and stime are fields 14 and 15 of stat, 12 and 13 after the name
    cpu = (int(fields[11]) + int(fields[12])) / ticks
    peak = None
    for line in (proc / str(pid) / "status").read_text().splitlines():
        if line.startswith("VmHWM:"):
            peak = int(line.split()[1]) / 1024
    if peak is None:
        raise UsageError(f"no VmHWM for pid {pid}")
    return cpu, peak


def record_line(label, cpu, peak):
    return f"{label} cpu_s={cpu:.2f} peak_mb={peak:.1f}"


def record_children(label, folder="."):
    """Append the CPU time and peak memory of this process's finished children to the record."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    line = record_line(label, used.ru_utime + used.ru_stime, used.ru_maxrss / 1024)
    with open(Path(folder) / RECORD, "a") as record:
        record.write(line + "\n")
    print(f"usage: {line}")


def parse_line(line):
    """Return (label, CPU seconds, peak MB) of one record line."""
    words = line.split()
    if len(words) != 1 + len(KEYS):
        raise UsageError(f"usage line {line!r} has {len(words)} fields, expected {1 + len(KEYS)}")
    values = {}
    for word in words[1:]:
        key, _, text = word.partition("=")
        if key not in KEYS or key in values:
            raise UsageError(f"usage line {line!r}: unexpected field {word!r}")
        try:
            values[key] = float(text)
        except ValueError:
            raise UsageError(f"usage line {line!r}: {text!r} is not a number") from None
        if not values[key] >= 0:
            raise UsageError(f"usage line {line!r}: {key} is negative or not a number")
    return words[0], values["cpu_s"], values["peak_mb"]


def read_record(folder):
    """Return the (label, CPU seconds, peak MB) lines of a run folder's record."""
    path = Path(folder) / RECORD
    if not path.is_file():
        raise UsageError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise UsageError(f"{path} is empty")
    return [parse_line(line) for line in lines]


def totals(folder):
    """Return the CPU seconds summed and the peak MB of the largest simulation of one run."""
    entries = read_record(folder)
    return sum(cpu for _, cpu, _ in entries), max(peak for _, _, peak in entries)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    label = argv[0] if argv else SIMULATOR
    try:
        cpu, peak = measure(simulator_pid())
    except (OSError, UsageError, ValueError, IndexError) as error:
        print(f"error: usage of {label} not recorded: {error}", file=sys.stderr)
        return 1
    line = record_line(label, cpu, peak)
    with open(RECORD, "a") as record:
        record.write(line + "\n")
    print(f"usage: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
