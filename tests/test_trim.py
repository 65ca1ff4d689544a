# ------------------------------------------------------------------------------
# test_trim.py -- trim code search on made-up frequency tables
# ------------------------------------------------------------------------------

import re
import tomllib

import numpy as np
import pytest

from conftest import CASES
from kaza_quad import decks, transient, trim
from kaza_quad.constants import RESET_CODE, ROOT
from kaza_quad.measure import MeasurementError, WaveformError
from kaza_quad.search import TrimError, bisect_code, error_pct_of, step_search


def _table(name):
    with open(CASES / name, "rb") as handle:
        case = tomllib.load(handle)
    assert len(case["freq_hz"]) == 64
    return case["start_code"], case["freq_hz"]


class Counted:
    """error_pct on a table, with a record of the codes asked for."""

    def __init__(self, table):
        self.table = table
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return error_pct_of(self.table[code])


# ------------------------------------------------------------------------------
# Step search
# ------------------------------------------------------------------------------

def test_crossing_outside_the_first_window():
    start, table = _table("trim_outside_window.toml")
    error = Counted(table)
    best, best_error, errors = step_search(start, error)

    # 1 MHz lies between 25 (+0.34 %) and 26 (-0.51 %)
    assert best == 25
    assert best_error == pytest.approx(0.3404, abs=1e-3)
    assert sorted(errors) == list(range(19, 27))
    assert len(error.asked) == len(set(error.asked))


def test_crossing_below_the_start():
    _, table = _table("trim_outside_window.toml")
    best, _, errors = step_search(31, Counted(table))
    assert best == 25
    assert min(errors) == 25 and max(errors) == 32


def test_start_at_the_best_code():
    _, table = _table("trim_outside_window.toml")
    error = Counted(table)
    best, _, errors = step_search(25, error)
    assert best == 25
    assert sorted(errors) == [24, 25, 26]


def test_start_beside_the_best_code():
    # The crossing lies inside the window, the nearer side wins.
    _, table = _table("trim_outside_window.toml")
    best, _, errors = step_search(26, Counted(table))
    assert best == 25
    assert sorted(errors) == [25, 26, 27]


def test_crossing_beyond_63_fails():
    start, table = _table("trim_beyond_63.toml")
    with pytest.raises(TrimError):
        step_search(start, Counted(table))


def test_crossing_below_0_fails():
    # The same table run backwards needs code -7.
    _, table = _table("trim_beyond_63.toml")
    backwards = [2e6 - f for f in reversed(table)]
    with pytest.raises(TrimError):
        step_search(3, Counted(backwards))


def test_start_code_out_of_range():
    _, table = _table("trim_outside_window.toml")
    for code in (-1, 64):
        with pytest.raises(TrimError):
            step_search(code, Counted(table))


# ------------------------------------------------------------------------------
# Binary search
# ------------------------------------------------------------------------------

def test_bisect_on_a_monotonic_table():
    _, table = _table("trim_outside_window.toml")
    assert bisect_code(lambda code: table[code]) == 25


def test_bisect_nearer_side():
    _, table = _table("trim_outside_window.toml")
    # 0.9997 MHz lies nearer code 25 (1.0034 MHz) than 26 (0.9949 MHz)
    assert bisect_code(lambda code: table[code], target_hz=0.9997e6) == 25
    assert bisect_code(lambda code: table[code], target_hz=0.9960e6) == 26


def test_bisect_beyond_the_bank_returns_the_end():
    _, table = _table("trim_beyond_63.toml")
    assert bisect_code(lambda code: table[code]) == 63


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def test_tran_deck_holds_the_code_and_trim_conditions(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    deck = decks.deck_text(transient.TRAN_DECK, header, netlist, code=41)
    lines = deck.splitlines()
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert ".temp 27" in lines[3:5] and ".param vdd=1.2" in lines[3:5]
    assert ".param code = 41" in lines
    assert "$ROOT" not in deck


def test_main_without_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) != 0
    assert "=" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Transient trace
# ------------------------------------------------------------------------------

def _write_trace(path, t, iout):
    lines = [" time            iout            "] + [f" {a: .8e}  {b: .8e} " for a, b in zip(t, iout)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_frequency(tmp_path):
    t = np.arange(0.0, 60e-6 + 5e-9, 10e-9)
    f_hz = 0.9931e6
    envelope = 1 / (1 + np.exp(-(t - 12e-6) / 1.5e-6))
    path = _write_trace(tmp_path / transient.TRACE_FILE, t, 50e-6 * envelope * np.sin(2 * np.pi * f_hz * t))
    assert transient.trace_frequency_hz(path) == pytest.approx(f_hz, rel=1.1 / 960)


def test_trace_frequency_of_an_untrimmed_slow_corner(tmp_path):
    t = np.arange(0.0, 60e-6 + 5e-9, 10e-9)
    f_hz = 0.8213e6
    envelope = 1 / (1 + np.exp(-(t - 12e-6) / 1.5e-6))
    path = _write_trace(tmp_path / transient.TRACE_FILE, t, 50e-6 * envelope * np.sin(2 * np.pi * f_hz * t))
    assert transient.trace_frequency_hz(path) == pytest.approx(f_hz, rel=1.1 / 960)


def test_slow_ringdown_fails(tmp_path):
    t = np.arange(0.0, 60e-6 + 5e-9, 10e-9)
    path = _write_trace(tmp_path / transient.TRACE_FILE, t, 60e-6 * np.exp(-t / 12e-6) * np.sin(2 * np.pi * 0.82e6 * t))
    with pytest.raises(MeasurementError):
        transient.trace_frequency_hz(path)


def test_trace_without_oscillation_fails(tmp_path):
    t = np.arange(0.0, 60e-6 + 5e-9, 10e-9)
    path = _write_trace(tmp_path / transient.TRACE_FILE, t, 2e-6 * np.exp(-t / 5e-6) * np.sin(2 * np.pi * 1e6 * t))
    with pytest.raises(MeasurementError):
        transient.trace_frequency_hz(path)
    with pytest.raises(WaveformError):
        transient.trace_frequency_hz(tmp_path / "missing.dat")


# ------------------------------------------------------------------------------
# Trim on the model
# ------------------------------------------------------------------------------

def test_trim_from_the_model_code(tmp_path, monkeypatch):
    # The model lands two codes below the transistors' crossing.
    _, table = _table("trim_outside_window.toml")
    model_table = [f * 1.017 for f in table]
    asked = []

    def search(folder, header, netlist):
        return bisect_code(lambda code: model_table[code]), {}, model_table, None

    def transient(code, header, netlist, folder):
        asked.append(code)
        return table[code]

    monkeypatch.setattr(trim, "corner_search", search)
    monkeypatch.setattr(trim, "transient_frequency_hz", transient)
    figures = trim.trim(tmp_path, "header.spice", "cells.spice")
    assert figures["model_code"] == 27
    assert figures["code"] == 25
    assert figures["model_code_offset"] == -2
    assert figures["freq_error_pct"] == pytest.approx(0.3404, abs=1e-3)
    assert figures["untrimmed_error_pct"] == pytest.approx(error_pct_of(table[RESET_CODE]))
    assert len(asked) == len(set(asked))
    rows = (tmp_path / trim.POINTS_FILE).read_text().splitlines()
    assert rows[0] == "code,transistor_hz,model_hz"
    assert [int(row.split(",")[0]) for row in rows[1:]] == sorted(set(asked))


# ------------------------------------------------------------------------------
# Command bench entry point
# ------------------------------------------------------------------------------

def test_simulation_main_prints_figures_or_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))

    def failing(folder, header, netlist):
        raise decks.DeckError("ngspice failed")

    assert decks.simulation_main("trim", "usage", {(): lambda *_: {"code": 25, "freq_error_pct": -0.3115}}, []) == 0
    assert capsys.readouterr().out.splitlines() == ["code = 25", "freq_error_pct = -0.3115"]
    assert decks.simulation_main("trim", "usage", {(): failing}, []) == 1
    assert capsys.readouterr().out == ""
    assert decks.simulation_main("trim", "usage", {(): failing}, ["--other"]) == 2


def test_reset_code_is_the_rtl_reset_code():
    rtl = (ROOT / "rtl" / "kq_ctrl.sv").read_text()
    match = re.search(r"\bRESET_CODE\s*=\s*(?:\d+'[dD])?(\d+)", rtl)
    assert match and int(match.group(1)) == RESET_CODE
