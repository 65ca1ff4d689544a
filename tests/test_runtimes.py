# ------------------------------------------------------------------------------
# test_runtimes.py -- run times read from a made-up sign-off folder
# ------------------------------------------------------------------------------

import os

import pytest

from kaza_quad import runtimes


def _run(folder, start, end, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cmd").write_text("ngspice -b run.sp\n")
    (folder / name).write_text("done\n")
    os.utime(folder / f"{name}.cmd", (start, start))
    os.utime(folder / name, (end, end))


def test_runs_and_sums(tmp_path):
    _run(tmp_path / "kaza_quad" / "spec" / "section_ac" / "tt_sample_1", 1000, 1120)
    _run(tmp_path / "kaza_quad" / "spec" / "section_ac" / "tt_sample_2", 1000, 1060)
    _run(tmp_path / "kaza_quad" / "spec" / "osc" / "tt", 1000, 1600, "command.log")
    _run(tmp_path / "kaza_quad" / "faults" / "iout_from_section_b", 2000, 2900)
    _run(tmp_path / "kaza_quad" / "faults" / "iout_from_section_b" / "run" / "spec" / "osc" / "tt", 2010, 2850,
         "command.log")
    found = runtimes.runs(tmp_path)
    assert len(found) == 5
    text = runtimes.table(found)
    lines = text.splitlines()
    assert lines[2] == "| kaza_quad | faults | iout_from_section_b | 1 | 14.0 | 15.0 |"
    assert "| kaza_quad | spec | osc | 1 | 10.0 | 10.0 |" in lines
    assert "| kaza_quad | spec | section_ac | 2 | 3.0 | 2.0 |" in lines
    assert lines[-1] == "| all | | | 4 | 27.0 | |"


def test_a_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "kaza_quad" / "spec" / "osc" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m kaza_quad.osc\n")
    with pytest.raises(runtimes.RuntimeReadError):
        runtimes.runs(tmp_path)
    with pytest.raises(runtimes.RuntimeReadError):
        runtimes.runs(tmp_path / "empty")
