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
