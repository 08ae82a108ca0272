"""Real-number model under Icarus"""

import hashlib
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from homram import model
from homram.table import InputError

MODEL = ROOT / "model"
PARAMETERS = ROOT / "tests" / "cases" / "model_params.txt"
REQUIRED = 2560
READS = 1280


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """Return one build folder for the Icarus binaries of every test."""
    return tmp_path_factory.mktemp("model_build")


def parameters(folder, **values):
    """Write the parameter file into folder, with some values replaced."""
    text = PARAMETERS.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^{name} \S+$", f"{name} {value}", text, flags=re.MULTILINE)
        assert count == 1, f"{name} is not in {PARAMETERS.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / model.PARAMETER_FILE).write_text(text)
    return folder


def value_of(name):
    match = re.search(rf"^{name} (\S+)$", PARAMETERS.read_text(), re.MULTILINE)
    assert match, f"{name} is not in {PARAMETERS.name}"
    return float(match.group(1))


def make(target, folder, build):
    """Run one model target on the parameters in folder."""
    for tool in ("make", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    command = ["make", "-C", str(MODEL), target, f"PARAMS={folder}", f"OUT={build}"]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    return result


def run(target, folder, build):
    """Run one model target and return its output."""
    result = make(target, folder, build)
    assert result.returncode == 0, f"{target} exited with {result.returncode}"
    return result.stdout


def fails(target, folder, build, *words):
    """Run one model target that must stop with an error line naming words."""
    result = make(target, folder, build)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    errors = [line for line in output.splitlines() if line.startswith("error:")]
    assert errors, "no error line"
    for word in words:
        assert any(word in line for line in errors), f"no error line names {word}"
    assert "tacc_ns" not in output
    return errors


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


def test_march_passes(tmp_path, build):
    output = run("march-icarus", parameters(tmp_path), build)
    assert figure(output, "march_operations") == REQUIRED
    assert figure(output, "march_required") == REQUIRED
    assert figure(output, "march_failures") == 0
    assert all(result == (640, 0) for result in runs(output).values())


def test_march_holds_retention_between_elements(tmp_path, build):
    output = run("march-icarus", parameters(tmp_path), build)
    clocks = re.findall(r"^march: retention for \d+ periods, CLK (stopped|running)$", output, re.MULTILINE)
    assert sorted(clocks) == ["running", "running", "stopped", "stopped"]
    assert re.findall(r"^march: retention: (\d+) failures$", output, re.MULTILINE) == ["0"] * 4
    assert figure(output, "march_failures") == 0


# Faults in the model's retention that the March must catch, each made by replacing one line
RETENTION_FAULTS = {
    "DOUT not clamped": ("            DOUT = 4'b0000;\n", ""),
    "words lost": ("            retention_count = retention_count + 1;\n",
                   "            retention_count = retention_count + 1;\n"
                   "            for (int index = 0; index < WORDS; index++)\n"
                   "                forget(6'(index));\n"),
}


@pytest.mark.parametrize("fault", sorted(RETENTION_FAULTS))
def test_march_catches_a_retention_fault(tmp_path, fault):
    old, new = RETENTION_FAULTS[fault]
    source = (MODEL / "homram.sv").read_text()
    assert source.count(old) == 1, f"the model has no single line for the fault {fault}"
    (tmp_path / "homram.sv").write_text(source.replace(old, new))

    # build the March on the changed model
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "march.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "march_tb", "-o", str(binary),
               str(MODEL / "march_tb.sv"), str(tmp_path / "homram.sv"), str(ROOT / "rtl" / "sequencer.sv")]
    print("running", " ".join(command))
    subprocess.run(command, check=True, timeout=600)
    folder = parameters(tmp_path / "params")
    result = subprocess.run(["vvp", "-n", str(binary), f"+homram_params={folder / model.PARAMETER_FILE}"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0
    assert figure(result.stdout, "march_failures") > 0


def test_sequencer_instance_has_every_port():
    ports = re.search(r"^SEQUENCER_PORTS := (.*?[^\\])$", (ROOT / "Makefile").read_text(),
                      re.MULTILINE | re.DOTALL)
    assert ports, "the Makefile sets no SEQUENCER_PORTS"
    names = ports.group(1).replace("\\\n", " ").split()
    deck = (ROOT / model.BLOCKS["sequencer"]).read_text().replace("\n+", " ")
    instance = re.search(r"^xseq (.*) sequencer$", deck, re.MULTILINE)
    assert instance, f"{model.BLOCKS['sequencer']} has no xseq instance"
    nodes = instance.group(1).split()
    assert len(nodes) == len(names)
    wiring = dict(zip(names, nodes))
    assert wiring["RET"] == "0"
    assert (wiring["RETON"], wiring["RETCL"]) == ("reton", "retcl")


def test_read_gives_the_access_time_of_the_equation(tmp_path, build):
    output = run("read-icarus", parameters(tmp_path), build)
    names = ("T_CLOCK_NS", "T_DECODE_NS", "T_SAE_NS", "T_RESOLVE_NS", "T_OUTPUT_NS")
    expected = sum(value_of(name) for name in names)
    assert figure(output, "tacc_ns") == pytest.approx(expected, abs=1e-3)
    assert figure(output, "dout_known") == 1


def test_written_parameters_reach_the_model(tmp_path, build):
    values = [("T_CLOCK_NS", 0.35, "a"), ("T_DECODE_NS", 1.25, "b"), ("T_WORDLINE_NS", 0.3, "c"),
              ("T_SAE_NS", 0.55, "d"), ("SLEW_BL_MV_NS", 3500.0, "e"), ("MUX_TRANSFER", 0.5, "f"),
              ("OFFSET_MV", 70.0, "g"), ("T_RESOLVE_NS", 0.08, "h"), ("T_OUTPUT_NS", 0.22, "i"),
              ("T_PRECHARGE_NS", 0.6, "j"), ("T_RESTORE_NS", 0.3, "k")]
    text = model.parameter_text(values, "tt")
    assert text.splitlines()[0].startswith("# homram model parameters at corner tt, generated by homram.model")
    (tmp_path / model.PARAMETER_FILE).write_text(text)
    output = run("read-icarus", tmp_path, build)
    assert figure(output, "tacc_ns") == pytest.approx(model.model_equation(values), abs=1e-3)


def test_offset_above_the_split_fails_every_read(tmp_path, build):
    split = value_of("SLEW_BL_MV_NS") * (value_of("T_SAE_NS") - value_of("T_WORDLINE_NS")) * value_of("MUX_TRANSFER")
    output = run("march-icarus", parameters(tmp_path, OFFSET_MV=f"{split + 10.0:.1f}"), build)
    assert figure(output, "march_operations") == REQUIRED
    assert figure(output, "march_failures") == READS


def test_slow_restore_fails_economy_only(tmp_path, build):
    restore = value_of("T_PRECHARGE_NS") + 0.3
    output = run("march-icarus", parameters(tmp_path, T_RESTORE_NS=f"{restore:.2f}"), build)
    assert figure(output, "march_failures") == READS // 2
    for (background, mode), (operations, failures) in runs(output).items():
        assert operations == 640
        assert failures == (320 if mode == "economy" else 0), f"{background} {mode}"


def test_missing_parameter_file_fails(tmp_path, build):
    fails("read-icarus", tmp_path, build, str(tmp_path / model.PARAMETER_FILE))
    fails("march-icarus", tmp_path, build, str(tmp_path / model.PARAMETER_FILE))


def test_missing_parameter_fails(tmp_path, build):
    folder = parameters(tmp_path)
    path = folder / model.PARAMETER_FILE
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "T_RESTORE_NS" not in line))
    fails("read-icarus", folder, build, "T_RESTORE_NS")


@pytest.mark.parametrize("value", ["0.4x", "nan", "0..4", "4e", "", "0.4 0.5"])
def test_garbled_value_fails(tmp_path, build, value):
    fails("read-icarus", parameters(tmp_path, T_RESTORE_NS=value), build, "T_RESTORE_NS")


def test_unknown_or_repeated_parameter_fails(tmp_path, build):
    folder = parameters(tmp_path)
    path = folder / model.PARAMETER_FILE
    path.write_text(path.read_text() + "T_SETTLE_NS 0.2\nT_CLOCK_NS 0.3\n")
    fails("read-icarus", folder, build, "T_SETTLE_NS", "T_CLOCK_NS")


# the sources that model/Makefile hashes into its stamp
STAMPED = ["model/homram.sv", "model/march_tb.sv", "model/read_tb.sv", "rtl/sequencer.sv"]


def test_binaries_of_other_sources_are_refused(tmp_path):
    for source in STAMPED:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text(f"// {source}\n")
    build = tmp_path / model.MODEL_BUILD
    build.mkdir(parents=True)
    with pytest.raises(InputError, match="make model"):
        model.check_model_build(tmp_path)

    # hash the sources as make model does
    lines = [f"{hashlib.sha256((tmp_path / source).read_bytes()).hexdigest()}  {source}"
             for source in STAMPED]
    (build / model.MODEL_STAMP).write_text("\n".join(lines) + "\n")
    for _, binary in model.MODEL_RUNS.values():
        (build / binary).parent.mkdir(parents=True, exist_ok=True)
        (build / binary).write_text("")
        (build / binary).chmod(0o755)
    model.check_model_build(tmp_path)

    (tmp_path / "rtl/sequencer.sv").write_text("// changed\n")
    with pytest.raises(InputError, match="rtl/sequencer.sv"):
        model.check_model_build(tmp_path)

    (tmp_path / "model/read_tb.sv").unlink()
    with pytest.raises(InputError, match="model/read_tb.sv"):
        model.check_model_build(tmp_path)

    (build / model.MODEL_STAMP).write_text("")
    with pytest.raises(InputError, match="empty"):
        model.check_model_build(tmp_path)
