# ------------------------------------------------------------------------------
# test_model.py -- model fit on made-up sections, sweep reading, model search
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from kaza_quad import model
from kaza_quad.decks import DeckError
from kaza_quad.measure import load_columns
from kaza_quad.model import FitError
from kaza_quad.osc import OSC_DECK

# ------------------------------------------------------------------------------
# Made-up sections
# ------------------------------------------------------------------------------

R_OHM = 15.9e3

SECTION_A = {"k": -1.07, "tau": 20e-9, "tn": 10e-9, "go": 0.7e-6, "coff": 3e-15, "rf": 210.0, "lf": 6.5e-6,
             "r": R_OHM, "c0": 6.5e-12, "cb0": 71e-15, "cb1": 157e-15, "cb2": 310e-15, "cb3": 645e-15,
             "cb4": 1.28e-12, "cb5": 2.55e-12, "x01": 12e-15, "x12": 9e-15, "x23": 31e-15, "x34": 35e-15,
             "x45": 60e-15}
SECTION_B = dict(SECTION_A, k=1.06, tau=16e-9, go=0.1e-6, coff=4.3e-15, rf=193.0, lf=6.0e-6, c0=6.4e-12)
for _section in (SECTION_A, SECTION_B):
    for _i, _j in model.PAIRS:
        _section.setdefault(f"x{_i}{_j}", 0.0)


def made_up_sweeps(codes=model.FIT_CODES):
    """Sweeps that the model's own equations give for SECTION_A and SECTION_B.

    The replica that section B drives takes section A's input impedance.
    """
    f = np.logspace(np.log10(3e5), np.log10(3e6), 41)
    s = 2j * np.pi * f
    sweeps = {}
    for code in codes:
        c_a = model.bank_capacitance(SECTION_A, code)
        c_b = model.bank_capacitance(SECTION_B, code)
        _, z_a = model.section_response(SECTION_A, code, c_a, s, 0.0)
        _, z_b = model.section_response(SECTION_B, code, c_b, s, 0.0)
        h_a, _ = model.section_response(SECTION_A, code, c_a, s, z_b)
        h_b, _ = model.section_response(SECTION_B, code, c_b, s, z_a)
        sweeps[code] = {"f": f, "ha": h_a, "hb": h_b, "za": z_a, "zb": z_b, "zr": z_a}
    return sweeps


def write_sweep(path, sweep):
    names = ["frequency", *model.SWEEP_COLUMNS]
    lines = [" " + "".join(f"{name:<18s}" for name in names)]
    for row in range(len(sweep["f"])):
        values = [sweep["f"][row]]
        for key in ("ha", "hb", "za", "zb", "zr"):
            values += [sweep[key][row].real, sweep[key][row].imag]
        lines.append(" " + " ".join(f"{value: .10e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_made_up_sections_come_back():
    fitted = model.fit({"r_lone_ohm": R_OHM, "vctl_v": 0.55}, made_up_sweeps())
    for name, truth in (("a", SECTION_A), ("b", SECTION_B)):
        for key in ("k", "tau", "tn", "rf", "lf"):
            assert fitted[name][key] == pytest.approx(truth[key], rel=1e-3), (name, key)
        assert fitted[name]["go"] == pytest.approx(truth["go"], abs=1e-9)
        assert fitted[name]["coff"] == pytest.approx(truth["coff"], abs=1e-17)
        for code in range(64):
            assert model.bank_capacitance(fitted[name], code) == pytest.approx(
                model.bank_capacitance(truth, code), rel=1e-4), (name, code)
    assert fitted["residual_pct"] < 1e-3
    assert fitted["zero_phase_error_pct"] < 1e-3


def test_fit_through_written_sweeps(tmp_path):
    sweeps = made_up_sweeps()
    read = {code: model.load_sweep(write_sweep(tmp_path / f"model_ac_{code}.dat", sweep))
            for code, sweep in sweeps.items()}
    fitted = model.fit({"r_lone_ohm": R_OHM, "vctl_v": 0.55}, read)
    assert fitted["a"]["k"] == pytest.approx(SECTION_A["k"], rel=1e-3)
    assert fitted["zero_phase_error_pct"] < 0.01


def test_too_few_codes_fail():
    with pytest.raises(FitError):
        model.fit({"r_lone_ohm": R_OHM, "vctl_v": 0.55}, made_up_sweeps(codes=(0, 9, 18, 27, 36, 45, 54, 63)))


def test_zero_phase_of_a_known_loop():
    f = np.logspace(5, 7, 401)
    s = 2j * np.pi * f
    rc = 1 / (2 * np.pi * 1.0e6)
    section = (1 - s * rc) / (1 + s * rc)
    assert model.zero_phase_hz(f, -section * section) == pytest.approx(1.0e6, rel=1e-4)
    with pytest.raises(FitError):
        model.zero_phase_hz(f, np.ones_like(s))


# ------------------------------------------------------------------------------
# Block simulation output
# ------------------------------------------------------------------------------

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FitError):
        model.load_sweep(tmp_path / "model_ac_25.dat")


@pytest.mark.parametrize("name", ["model_ac_garbled.dat", "model_ac_short.dat"])
def test_garbled_sweep_fails(name):
    with pytest.raises(FitError):
        model.load_sweep(CASES / name)


def test_deck_sweeps_the_fit_codes():
    loops = [line.split()[2:] for line in model.FIT_DECK.read_text().splitlines()
             if line.strip().startswith("foreach code")]
    assert len(loops) == 1
    assert tuple(int(code) for code in loops[0]) == model.FIT_CODES


def test_missing_figures_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run_spice", lambda deck, folder: {"vctl_v": 0.55})
    with pytest.raises(FitError):
        model.block_simulation(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_block_deck_at_other_conditions(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(model, "run_spice", lambda deck, folder: decks.append(deck) or {})
    with pytest.raises(FitError):
        model.block_simulation(tmp_path, "header.spice", "cells.spice", temp_c=-40, vdd_v=1.14)
    lines = decks[0].splitlines()
    assert lines[1:5] == [".include header.spice", ".include cells.spice", ".temp -40", ".param vdd=1.14"]


# ------------------------------------------------------------------------------
# Model runs and search
# ------------------------------------------------------------------------------

def test_model_deck_holds_one_instance_per_case():
    fitted = {"a": SECTION_A, "b": SECTION_B, "vctl_one": 0.55}
    deck = model.model_deck("/tmp/kq_osc.osdi", [(fitted, 0), (fitted, 25), (fitted, 63)])
    lines = deck.splitlines()
    assert lines[0] == "kaza-quad model transient"
    assert "pre_osdi /tmp/kq_osc.osdi" in lines
    assert sum(line.startswith("N") for line in lines) == 3
    # code 25 is 011001, code5 first
    assert "N1  ir1 en1 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 i1 q1 vdd 0 kq1" in lines
    assert "Rc1_0  vdd  c1_0  1k" in lines and "Rc1_1  0  c1_1  1k" in lines
    with pytest.raises(DeckError):
        model.model_deck("/tmp/kq_osc.osdi", [(fitted, 64)])


def test_search_on_a_monotonic_table():
    table = [1.3e6 * (1 - 0.0085 * code) for code in range(64)]
    # 1 MHz lies between 27 (1.00163 MHz) and 28 (0.99060 MHz)
    assert model.model_code(table) == 27
    assert model.model_code([f + 0.5e6 for f in table]) == 63


def test_main_without_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) != 0
    assert model.main(["--fit-only"]) != 0
    assert model.main(["--bad"]) == 2
    assert "=" not in capsys.readouterr().out


def test_model_transient_follows_the_section_equations(tmp_path):
    # The closed loop of the made-up sections, each loading the other, must
    # oscillate at its zero-phase frequency, and stay silent with en low.
    fitted = {"a": SECTION_A, "b": SECTION_B, "vctl_one": 0.55}
    osdi = model.compile_model(tmp_path / "osdi")
    f = np.logspace(np.log10(3e5), np.log10(3e6), 2001)
    s = 2j * np.pi * f
    expected = []
    for code in (5, 40):
        c_a = model.bank_capacitance(SECTION_A, code)
        c_b = model.bank_capacitance(SECTION_B, code)
        _, z_a = model.section_response(SECTION_A, code, c_a, s, 0.0)
        _, z_b = model.section_response(SECTION_B, code, c_b, s, 0.0)
        h_a, _ = model.section_response(SECTION_A, code, c_a, s, z_b)
        h_b, _ = model.section_response(SECTION_B, code, c_b, s, z_a)
        expected.append(model.zero_phase_hz(f, h_a * h_b))
    measured = model.model_frequencies(tmp_path / "run", osdi, [(fitted, 5), (fitted, 40)])
    assert measured == pytest.approx(expected, rel=0.002)


def test_run_at_code_takes_the_model_code(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(model, "model_search", lambda folder, header, netlist: (31, {}, [], None))
    monkeypatch.setattr(model, "run_spice", lambda deck, folder: runs.append((deck, folder)) or {"idd_ma": 0.7})
    code, printed = model.run_at_code(OSC_DECK, tmp_path, "header.spice", "cells.spice")
    assert (code, printed) == (31, {"idd_ma": 0.7})
    deck, folder = runs[0]
    assert folder == tmp_path / "osc"
    assert ".param code = 31" in deck.splitlines()
    assert ".temp 27" not in deck


@pytest.mark.parametrize("enable, oscillates", [("pwl(0 0 1u 0 1.001u 1.2)", True), ("dc 0", False),
                                                ("dc 1.2", False)])
def test_model_starts_only_from_the_enable_edge(tmp_path, enable, oscillates):
    fitted = {"a": SECTION_A, "b": SECTION_B, "vctl_one": 0.55}
    osdi = model.compile_model(tmp_path / "osdi")
    deck = model.model_deck(osdi, [(fitted, 25)]).replace("pwl(0 0 1u 0 1.001u 1.2)", enable)
    model.run_spice(deck, tmp_path / "run")
    trace = load_columns(tmp_path / "run" / "model_tran.dat", {"time": "t", "iout0": "iout"})
    late = trace["t"] > 60e-6
    peak = np.max(np.abs(trace["iout"][late]))
    if oscillates:
        assert peak == pytest.approx(50e-6, rel=0.03)
    else:
        assert peak < 1e-9


# ------------------------------------------------------------------------------
# Fits near one code
# ------------------------------------------------------------------------------

def test_fit_near_one_code_keeps_the_bank_shape():
    reference = model.fit({"r_lone_ohm": R_OHM, "vctl_v": 0.55}, made_up_sweeps())

    # every capacitor 2 % larger, as a temperature moves them, and a slower pair
    global SECTION_A, SECTION_B
    saved = SECTION_A, SECTION_B
    try:
        SECTION_A = {key: value * (1.02 if key in model.BANK_NAMES else 1.0) for key, value in saved[0].items()}
        SECTION_A["tau"] = 23e-9
        SECTION_B = {key: value * (1.02 if key in model.BANK_NAMES else 1.0) for key, value in saved[1].items()}
        codes = model.local_codes(25)
        fitted = model.fit({"r_lone_ohm": R_OHM, "vctl_v": 0.57}, made_up_sweeps(codes), reference)
        truth = {"a": SECTION_A, "b": SECTION_B}
    finally:
        SECTION_A, SECTION_B = saved

    assert codes == (24, 25, 26)
    assert fitted["a"]["tau"] == pytest.approx(23e-9, rel=1e-3)
    for name in ("a", "b"):
        for code in codes:
            assert model.bank_capacitance(fitted[name], code) == pytest.approx(
                model.bank_capacitance(truth[name], code), rel=1e-4), (name, code)
    assert fitted["zero_phase_error_pct"] < 1e-3
    assert model.local_codes(0) == (0, 1) and model.local_codes(63) == (62, 63)


def test_code_list_of_the_block_simulation():
    deck = "title\n.control\n  foreach code 0 1 2 63\n  end\n.endc\n"
    assert "  foreach code 24 25 26\n" in model.with_codes(deck, (24, 25, 26))
    with pytest.raises(FitError):
        model.with_codes("title\n.end\n", (25,))
    with pytest.raises(DeckError):
        model.with_codes(deck, (64,))


def test_benches_of_one_corner_share_one_model_search(tmp_path, monkeypatch):
    calls = []

    def search(folder, header, netlist):
        calls.append(folder)
        return 27, {"vctl_one": 0.55}, [1.0e6 + code for code in range(64)], Path(folder) / "osdi" / "kq_osc.osdi"

    monkeypatch.setattr(model, "model_search", search)
    header, netlist, other = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "other.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist.write_text("* The cells of bench osc\n.subckt kq_core a b\n.ends\n")
    other.write_text("* The cells of bench osc\n.subckt kq_core a c\n.ends\n")
    trim_header = tmp_path / "trim_header.spice"
    trim_header.write_text("* tt temp=27 vdd=1.2\n.lib models.lib mos_tt\n.temp -40\n.param vdd=1.14\n")

    config = tmp_path / "kaza_quad" / "spec"
    first = model.corner_search(config / "osc" / "tt", header, netlist)
    second = model.corner_search(config / "agc" / "tt", trim_header, netlist)
    assert first == second and first[0] == 27 and len(calls) == 1
    assert calls[0].parent == tmp_path / "kaza_quad" / "model_search"
    assert "model search in" in (config / "agc" / "tt" / "model_search.txt").read_text()

    # other cells, or a folder outside a sign-off run, search on their own
    model.corner_search(config / "powerup" / "tt", header, other)
    model.corner_search(tmp_path / "manual", header, netlist)
    assert len(calls) == 3 and calls[2] == tmp_path / "manual" / "model"
