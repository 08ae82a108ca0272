"""Paths of the corner-crossings script"""

import argparse
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_defaults_lie_in_the_project_from_a_subfolder(monkeypatch):
    crossings = load_script()
    monkeypatch.chdir(ROOT / "doc")
    root, doc = crossings.locate(argparse.Namespace(root=None, doc=None))
    assert root == Path("build/crossings")
    assert doc == ROOT / "doc" / "crossings.md"


def test_given_paths_are_taken_from_the_current_folder(monkeypatch):
    crossings = load_script()
    monkeypatch.chdir(ROOT / "doc")
    root, doc = crossings.locate(argparse.Namespace(root="../build/elsewhere", doc="trial.md"))
    assert root == Path("build/elsewhere")
    assert doc == ROOT / "doc" / "trial.md"


def test_root_outside_the_project_is_refused(monkeypatch, tmp_path, capsys):
    crossings = load_script()
    monkeypatch.chdir(ROOT / "doc")
    assert crossings.main(["table", "--root", str(tmp_path)]) == 2
    assert "outside the project" in capsys.readouterr().err
    assert Path.cwd() == ROOT / "doc"


def load_plot_script():
    spec = importlib.util.spec_from_file_location("retention_current", ROOT / "scripts" / "retention_current.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_retention_runs_at_the_four_crossings_without_samples():
    crossings = load_script()
    runs = [run for run in crossings.plan() if run[0].startswith("retention_")]
    assert [run[3] for run in runs] == ["ss_hot", "ff_hot_low", "ss_rc_low", "ff_rc_high"]
    for run in runs:
        assert run[2] == ["retention", "ret_hold"]
        assert "--samples" not in crossings.command(Path("build/crossings"), *run)


def test_only_selects_a_group_and_refuses_an_unknown_one():
    crossings = load_script()
    chosen = crossings.selected(crossings.plan(), ["retention"])
    assert chosen and all(run[0].startswith("retention_") for run in chosen)
    assert len(crossings.selected(crossings.plan(), [])) == len(crossings.plan())
    try:
        crossings.selected(crossings.plan(), ["retain"])
    except SystemExit as error:
        assert "no group retain" in str(error)
    else:
        raise AssertionError("an unknown group was accepted")


def test_command_benches_get_no_deck_copy():
    crossings = load_script()
    config = crossings.tomllib.loads((ROOT / crossings.CONFIG).read_text())
    names = [bench["name"] for bench in crossings.deck_benches(config)]
    assert "retention" not in names
    assert "ret_hold" in names
    assert crossings.log_name("retention") == "command.log"
    assert crossings.log_name("ret_hold") == "run.log"


def test_hold_summary_takes_the_mean_less_3_sigma():
    crossings = load_script()
    mean, sigma, low, least = crossings.hold_summary([(1, {"hold_mv": 200.0}), (2, {"hold_mv": 210.0}),
                                                       (3, {"hold_mv": 190.0})])
    assert (mean, sigma, least) == (200.0, 10.0, 190.0)
    assert low == 170.0
    assert crossings.hold_summary([(1, {"hold_mv": 200.0}), (2, {})]) is None
    assert crossings.hold_summary([(1, {"hold_mv": 200.0})]) is None


def test_retention_without_runs_lists_every_crossing_as_a_miss(tmp_path):
    crossings = load_script()
    config = crossings.tomllib.loads((ROOT / crossings.CONFIG).read_text())
    lines, misses = crossings.retention_section(tmp_path, config, "0" * 16, alone=True)
    assert "## Retention" in lines
    for corner in crossings.RETENTION_CROSSINGS:
        assert any(f"retention_{corner} did not end with exit 0 (not run)" in miss for miss in misses)
        assert any(f"ret_hold at {corner}: 0 samples" in miss for miss in misses)
        assert any(f"row ret_level at {corner}: not run" in miss for miss in misses)
    assert all(miss.startswith("Retention") for miss in misses)


def test_splice_replaces_the_section_and_its_misses():
    crossings = load_script()
    page = "\n".join(["# Corner crossings", "", "## Fast read", "", "text", "", "## Misses", "",
                      "- Row access_fast at ss: missed.", "- Retention, old miss.", ""])
    once = crossings.splice(page, ["## Retention", "", "first", ""], ["Retention, new miss."])
    assert once.count("## Retention") == 1
    assert once.index("## Fast read") < once.index("## Retention") < once.index("## Misses")
    assert "- Row access_fast at ss: missed." in once
    assert "old miss" not in once and "- Retention, new miss." in once
    twice = crossings.splice(once, ["## Retention", "", "second", ""], [])
    assert twice.count("## Retention") == 1 and "second" in twice and "first" not in twice
    assert "new miss" not in twice
    clean = crossings.splice("\n".join(["# Corner crossings", "", "## Misses", "", "- Retention, old.", ""]), [], [])
    assert "No row, relation or sample missed at any crossing." in clean


def test_plot_reads_each_current_from_signoff_values_and_fails_without_one(tmp_path):
    plot = load_plot_script()
    values = tmp_path / "tt" / "spec" / "values.csv"
    values.parent.mkdir(parents=True)
    values.write_text("row,where,value,unit,netlist\nret_current,tt temp=-20.0,2.5,nA,schematic\n"
                      "ret_level,tt temp=-20.0,1.2,V,schematic\n")
    assert plot.figure(tmp_path, "tt", -20, "retention") == 2.5
    for bench, corner, words in (("pd_current", "tt", "0 values of row pd_current"), ("retention", "fs", "is missing")):
        try:
            plot.figure(tmp_path, corner, -20, bench)
        except SystemExit as error:
            assert words in str(error)
        else:
            raise AssertionError(f"{bench} at {corner} gave a figure without a value")
    values.write_text("row,where,value,unit,netlist\nret_current,tt temp=-20.0,-0.1,nA,schematic\n")
    try:
        plot.figure(tmp_path, "tt", -20, "retention")
    except SystemExit as error:
        assert "log axis" in str(error)
    else:
        raise AssertionError("a negative current was plotted")


def test_plot_runs_tt_over_temperature_and_fs_at_85_c():
    plot = load_plot_script()
    planned = plot.commands(Path("/tmp/runs"), 4)
    assert [(corner, points) for corner, points, _ in planned] == [("tt", [-20, 27, 85]), ("fs", [85])]
    assert "temp=-20,27,85" in planned[0][2] and "temp=85" in planned[1][2]
    assert all("-j" in words and "4" in words for _, _, words in planned)


def test_sample_figures_include_those_of_the_post_step(tmp_path):
    crossings = load_script()
    for sample, margin in ((1, "250.5"), (2, "240.0")):
        folder = tmp_path / "spec" / "ret_hold" / f"ss_hot_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("No. of Data Rows : 601\n")
        (folder / "post.log").write_text(f"supply_mv = 700.0\nhold_mv = {margin}\n")
    records = crossings.sample_records(tmp_path, "ret_hold", "ss_hot")
    assert [(sample, figures["hold_mv"]) for sample, figures in records] == [(1, 250.5), (2, 240.0)]
