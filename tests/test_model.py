"""Real-number model under Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PARAMETERS = ROOT / "tests" / "cases" / "model_params.svh"
REQUIRED = 2560
READS = 1280


def parameters(folder, **values):
    """Write homram_params.svh into folder, with some values replaced."""
    text = PARAMETERS.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(localparam real {name} = )[^;]+;", rf"\g<1>{value};", text)
        assert count == 1, f"{name} is not in {PARAMETERS.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "homram_params.svh").write_text(text)
    return folder


def value_of(name):
    match = re.search(rf"localparam real {name} = ([^;]+);", PARAMETERS.read_text())
    assert match, f"{name} is not in {PARAMETERS.name}"
    return float(match.group(1))


def make(target, folder):
    """Run one model target on the parameters in folder."""
    for tool in ("make", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    command = ["make", "-C", str(MODEL), target, f"PARAMS={folder}", f"OUT={folder / 'build'}"]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    return result


def run(target, folder):
    """Run one model target and return its output."""
    result = make(target, folder)
    assert result.returncode == 0, f"{target} exited with {result.returncode}"
    return result.stdout


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert match, f"no {name} line in the output"
    return float(match.group(1))


def runs(output):
    """Return the failures of each March run, by background and mode."""
    found = re.findall(r"^march: (checkerboard|inverse checkerboard) (fast|economy): "
                       r"(\d+) operations, (\d+) failures$", output, re.MULTILINE)
    assert len(found) == 4, f"{len(found)} March runs reported, not 4"
    return {(background, mode): (int(operations), int(failures))
            for background, mode, operations, failures in found}


def test_march_passes(tmp_path):
    output = run("march-icarus", parameters(tmp_path))
    assert figure(output, "march_operations") == REQUIRED
    assert figure(output, "march_required") == REQUIRED
    assert figure(output, "march_failures") == 0
    assert all(result == (640, 0) for result in runs(output).values())


def test_read_gives_the_access_time_of_the_equation(tmp_path):
    output = run("read-icarus", parameters(tmp_path))
    names = ("T_CLOCK_NS", "T_DECODE_NS", "T_SAE_NS", "T_RESOLVE_NS", "T_OUTPUT_NS")
    expected = sum(value_of(name) for name in names)
    assert figure(output, "tacc_ns") == pytest.approx(expected, abs=1e-3)
    assert figure(output, "dout_known") == 1


def test_offset_above_the_split_fails_every_read(tmp_path):
    split = value_of("SLEW_BL_MV_NS") * (value_of("T_SAE_NS") - value_of("T_WORDLINE_NS")) * value_of("MUX_TRANSFER")
    output = run("march-icarus", parameters(tmp_path, OFFSET_MV=f"{split + 10.0:.1f}"))
    assert figure(output, "march_operations") == REQUIRED
    assert figure(output, "march_failures") == READS


def test_slow_restore_fails_economy_only(tmp_path):
    restore = value_of("T_PRECHARGE_NS") + 0.3
    output = run("march-icarus", parameters(tmp_path, T_RESTORE_NS=f"{restore:.2f}"))
    assert figure(output, "march_failures") == READS // 2
    for (background, mode), (operations, failures) in runs(output).items():
        assert operations == 640
        assert failures == (320 if mode == "economy" else 0), f"{background} {mode}"


def test_missing_parameter_fails_the_build(tmp_path):
    folder = parameters(tmp_path)
    path = folder / "homram_params.svh"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "T_RESTORE_NS" not in line))
    result = make("read-icarus", folder)
    assert result.returncode != 0
    assert "T_RESTORE_NS" in result.stdout + result.stderr
