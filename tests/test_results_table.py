"""Results table from synthetic run folders"""

import csv
import json

import pytest

import results_table
from results_table import BEGIN, END

LABEL = "CI run of commit 0000000"


def passing(row):
    """Return a figure that meets the row with some room."""
    if row.maximum is not None:
        return row.maximum / 2 if row.maximum else 0.0
    return row.minimum + 500.0


def places(row):
    if row.samples and not row.statistic:
        return [f"{corner} sample {sample}" for corner in row.corners for sample in range(1, row.samples + 1)]
    if row.statistic:
        return [f"{corner}, 3sigma of {row.samples} samples" for corner in row.corners]
    return list(row.corners)


def write_run(folder, config, figures=None, skip=(), verdict="OPEN", checks=None, extra=()):
    """Write values.csv and report.json of a run; figures maps a row to {place: value}."""
    figures = figures or {}
    rows = results_table.config_rows(config, results_table.ROOT / results_table.CONFIGS[config])
    (folder / "spec").mkdir(parents=True)
    items = []
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(results_table.COLUMNS)
        for row in rows:
            if row.name in skip:
                items.append({"name": row.name, "status": "fail", "text": "not built"})
                continue
            chosen = {where: passing(row) for where in places(row)}
            chosen.update(figures.get(row.name, {}))
            for where, value in chosen.items():
                writer.writerow([row.name, where, value, row.unit, "schematic"])
            if not row.stretch:
                judged = results_table.Row(**{**row.__dict__, "values": [
                    results_table.Value(where, value, row.unit) for where, value in chosen.items()]})
                met = results_table.status(judged) == "met"
                items.append({"name": row.name, "status": "pass" if met else "fail", "text": ""})
        for line in extra:
            writer.writerow(line)
    report = {"verdict": verdict, "checks": {"spec": {"status": "open", "items": items}, **(checks or {})}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


NOT_BUILT = ("model_agreement", "model_march_icarus", "model_march_verilator", "logic_bench", "logic_reset",
             "flow_drc", "flow_antenna", "flow_setup", "flow_hold")


@pytest.fixture
def runs(tmp_path):
    def make(homram=None, core=None, **options):
        home = write_run(tmp_path / "homram", "homram", skip=NOT_BUILT, **(homram or {}))
        array = write_run(tmp_path / "array", "array", verdict="PASS")
        drawn = write_run(tmp_path / "core", "core", verdict="PASS", **(core or {}))
        return home, array, drawn
    return make


def table_of(home, array, core, capsys):
    code = results_table.main(["--homram", str(home), "--array", str(array), "--core", str(core), "--label", LABEL])
    output = capsys.readouterr()
    rows = {}
    for line in output.out.splitlines():
        if line.startswith("| ") and not line.startswith("| Row |"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return code, output, rows


def about(name, config="homram"):
    rows = results_table.config_rows(config, results_table.ROOT / results_table.CONFIGS[config])
    return next(row.about for row in rows if row.name == name)


def test_every_row_met_or_not_measured(runs, capsys):
    code, output, rows = table_of(*runs(), capsys)
    assert code == 0
    assert output.out.startswith(f"From the {LABEL}, where `signoff run signoff/homram.toml` ended SIGNOFF OPEN")
    assert len(rows) == 31
    for name in NOT_BUILT:
        assert rows[about(name)][5] == "not measured"
        assert rows[about(name)][2] == ""
    assert rows[about("access_fast")][1:] == ["at most 5 ns", "2.500 ns", "all 5 corners", "extracted array", "met"]
    assert rows[about("rsnm")][4] == "bitcell schematic"
    assert rows[about("model_agreement")][4] == "model and extracted array"
    assert rows[about("flow_setup")][4] == "OpenROAD flow"
    assert rows[about("logic_reset")][4] == "RTL"
    assert rows[about("core_function", "core")][4] == "extracted core"
    assert rows[about("array_function", "array")][4] == "extracted array"
    assert rows[about("sense_offset") + " (design's own row)"][4] == "extracted sense amplifier"
    own = about("ret_level") + " (design's own row)"
    assert rows[own][1:] == ["at least 0.7 V", "500.7 V", "all 5 corners", "extracted array", "met"]
    assert rows[about("ret_hold") + " (design's own row)"][4] == "bitcell schematic"


def test_worst_figure_and_place(runs, capsys):
    home, array, core = runs(homram={"figures": {
        "access_fast": {"ss": 3.11373, "ff": 1.51367},
        "sense_margin": {"ss sample 1": 207.84, "fs sample 2": 221.17},
        "rsnm": {"sf, 3sigma of 30 samples": 328.3353876702938},
    }})
    code, _, rows = table_of(home, array, core, capsys)
    assert code == 0
    assert rows[about("access_fast")][2:4] == ["3.114 ns", "ss"]
    assert rows[about("sense_margin")][2:4] == ["207.8 mV", "ss sample 1"]
    assert rows[about("rsnm")][2:4] == ["328.3 mV", "sf, 3 sigma of 30 samples"]


def test_missed_and_stretch(runs, capsys):
    home, array, core = runs(homram={"figures": {
        "access_fast": {"ss": 6.2}, "access_fast_stretch": {"ss": 6.2}, "pd_current": {"tt": 75.0}}})
    code, _, rows = table_of(home, array, core, capsys)
    assert code == 0
    assert rows[about("access_fast")][2:] == ["6.200 ns", "ss", "extracted array", "missed"]
    assert rows[about("access_fast_stretch")][1] == "at most 3.5 ns, stretch"
    assert rows[about("access_fast_stretch")][5] == "missed (stretch, gates nothing)"
    assert rows[about("pd_current")][5] == "missed (stretch, gates nothing)"


def test_corner_without_figure_is_missed(tmp_path, capsys):
    home = write_run(tmp_path / "homram", "homram", skip=NOT_BUILT)
    lines = (home / "spec" / "values.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("wake,fs,")]
    (home / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    report = json.loads((home / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "wake":
            item["status"] = "fail"
    (home / "report.json").write_text(json.dumps(report))
    array = write_run(tmp_path / "array", "array", verdict="PASS")
    core = write_run(tmp_path / "core", "core", verdict="PASS")
    code, _, rows = table_of(home, array, core, capsys)
    assert code == 0
    assert rows[about("wake")][5] == "missed (no figure at fs)"


def test_unknown_row_fails(runs, capsys):
    home, array, core = runs(homram={"extra": [["no_such_row", "tt", "1.0", "", "schematic"]]})
    code, output, _ = table_of(home, array, core, capsys)
    assert code == 1
    assert "no_such_row" in output.err


def test_unparsed_value_fails(runs, capsys):
    home, array, core = runs(homram={"extra": [["wake", "tt", "fast", "ns", "schematic"]]})
    code, output, _ = table_of(home, array, core, capsys)
    assert code == 1
    assert "unparsed value" in output.err


def test_missing_values_fails(tmp_path, capsys):
    array = write_run(tmp_path / "array", "array", verdict="PASS")
    core = write_run(tmp_path / "core", "core", verdict="PASS")
    code, output, _ = table_of(tmp_path / "absent", array, core, capsys)
    assert code == 1
    assert "values.csv is missing" in output.err


def test_disagreement_with_signoff_fails(runs, capsys):
    home, array, core = runs()
    report = json.loads((home / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "wake":
            item["status"] = "fail"
    (home / "report.json").write_text(json.dumps(report))
    code, output, _ = table_of(home, array, core, capsys)
    assert code == 1
    assert "signoff failed row wake" in output.err


def test_layout_checks_in_heading(runs, capsys):
    checks = {"drc": {"status": "pass", "items": []}, "lvs": {"status": "pass", "items": []},
              "faults": {"status": "pass", "items": [{"name": "precharge_via", "status": "pass"}]}}
    home, array, core = runs(core={"checks": checks})
    code, output, _ = table_of(home, array, core, capsys)
    assert code == 0
    assert ("`signoff run signoff/core.toml` ended SIGNOFF PASS (DRC passed, LVS passed, "
            "planted faults caught: 1 of 1).") in output.out


def test_write_replaces_between_markers(runs, tmp_path, capsys):
    home, array, core = runs()
    document = tmp_path / "page.md"
    document.write_text(f"# Page\n\nBefore.\n\n{BEGIN}\nold table\n{END}\n\nAfter.\n")
    arguments = ["--homram", str(home), "--array", str(array), "--core", str(core), "--label", LABEL, "--write", "--document", str(document)]
    assert results_table.main(arguments) == 0
    first = document.read_text()
    assert "old table" not in first
    assert first.startswith(f"# Page\n\nBefore.\n\n{BEGIN}\nFrom the {LABEL}")
    assert first.endswith(f"\n\n{END}\n\nAfter.\n")
    assert f"wrote {document}" in capsys.readouterr().out

    # write again: the same page
    assert results_table.main(arguments) == 0
    assert document.read_text() == first


def test_write_without_markers_writes_nothing(runs, tmp_path, capsys):
    home, array, core = runs()
    marked = tmp_path / "marked.md"
    marked.write_text(f"{BEGIN}\nold\n{END}\n")
    bare = tmp_path / "bare.md"
    bare.write_text("no markers\n")
    code = results_table.main(["--homram", str(home), "--array", str(array), "--core", str(core), "--label", LABEL, "--write",
                               "--document", str(marked), "--document", str(bare)])
    assert code == 1
    assert "expected one line each" in capsys.readouterr().err
    assert marked.read_text() == f"{BEGIN}\nold\n{END}\n"
