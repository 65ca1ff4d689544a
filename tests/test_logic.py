# ------------------------------------------------------------------------------
# test_logic.py -- kq_ctrl testbench runner and log parsing
# ------------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, ROOT
from kaza_quad import logic
from kaza_quad.logic import LogicError, main, parse_counts


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_known_counts():
    assert parse_counts(read("logic_known.log"), ("checks", "failures")) == {"checks": 26, "failures": 2}
    assert parse_counts(read("logic_reset_known.log"), ("samples", "unknown_outputs")) == {"samples": 409, "unknown_outputs": 1}


@pytest.mark.parametrize("name, says", [
    ("logic_garbled.log",   "garbled failures"),
    ("logic_no_finish.log", "did not reach"),
    ("logic_twice.log",     "2 failures lines"),
])
def test_bad_log_fails(name, says):
    with pytest.raises(LogicError, match=says):
        parse_counts(read(name), ("checks", "failures"))


def test_missing_count_fails():
    with pytest.raises(LogicError, match="no unknown_outputs line"):
        parse_counts(read("logic_known.log"), ("unknown_outputs",))


def test_empty_log_fails():
    with pytest.raises(LogicError):
        parse_counts("", ("failures",))


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def test_bench_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"failures": "0", "unknown_outputs": "0"}


def test_short_count_is_caught(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "kq_ctrl.sv"
    text = source.read_text()
    assert "READY_CYCLES - 1)" in text
    source.write_text(text.replace("READY_CYCLES - 1)", "READY_CYCLES - 2)"))
    monkeypatch.setattr(logic, "RTL", rtl)
    figures = logic.run_bench(tmp_path / "run")
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "kq_ctrl.sv").write_text("module kq_ctrl (\n")
    monkeypatch.setattr(logic, "RTL", rtl)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog failed" in captured.err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert main([]) == 1
    assert "iverilog is not installed" in capsys.readouterr().err
