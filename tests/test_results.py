# ------------------------------------------------------------------------------
# test_results.py : results table kinds, limits and netlists
# ------------------------------------------------------------------------------
import pathlib

import pytest

from cayo import results

CONFIG = "tests/cases/results/config.toml"
ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run_folder(base, name, extracted, lines):
    folder = base / name
    (folder / "spec").mkdir(parents=True)
    if extracted:
        (folder / "cells" / "int_bal").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,value,unit,where,netlist\n" + "".join(lines))
    return folder


def test_kinds_and_limits():
    table = results.rows(CONFIG, results.read_toml(CONFIG))
    assert table["cutoff"]["kind"] == "specification"
    assert table["im3_stretch"]["kind"] == "specification, stretch"
    assert table["cm_shift"]["kind"] == "project"
    assert table["core_im3"]["kind"] == "project, stretch"
    assert results.bound(table["cutoff"]) == "14 to 26"
    assert results.bound(table["cm_shift"]) == "<= 500"


def test_whole_run_table(tmp_path, capsys):
    run_folder(tmp_path, "config", True, ["cutoff,18.4,kHz,tt,extracted\n",
                                          "cm_shift,132.7,nA,ss_cold,extracted\n"])
    assert results.main([str(tmp_path), "--config", CONFIG, "--whole"]) == 0
    out = capsys.readouterr().out
    assert "| cm_shift | nA | <= 500 | project |" in out
    assert "| core_im3 | dBc | <= -62 | project, stretch | not measured" in out
    assert "int_bal extracted, other cells schematic" in out


def test_typical_runs_name_their_netlists(tmp_path, capsys):
    run_folder(tmp_path, "config.sim.ac", True, ["cutoff,18.4,kHz,tt,x\n"])
    run_folder(tmp_path, "config.sim.cmstep", False, ["cm_shift,120,nA,tt,x\n"])
    assert results.main([str(tmp_path), "--config", CONFIG]) == 0
    lines = capsys.readouterr().out.splitlines()
    cutoff = next(line for line in lines if line.startswith("| cutoff | 18.4"))
    shift = next(line for line in lines if line.startswith("| cm_shift | 120"))
    assert "| specification |" in cutoff and "int_bal extracted" in cutoff
    assert "| project |" in shift and "| schematics |" in shift


@pytest.mark.parametrize("text", ["[[spec]]\nname = 'x'\n", "include = 'missing.toml'\n", "not toml ==\n"])
def test_unreadable_configuration_fails(tmp_path, capsys, text):
    config = tmp_path / "broken.toml"
    config.write_text(text)
    assert results.main([str(tmp_path), "--config", str(config)]) == 1
    assert "results:" in capsys.readouterr().err


def test_no_values_fails(tmp_path, capsys):
    assert results.main([str(tmp_path), "--config", CONFIG, "--whole"]) == 1
