# ------------------------------------------------------------------------------
# test_summary.py -- make sim and make model summaries
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES
from kaza_quad import model, summary


def test_plan_names_the_bench_and_its_time():
    text = summary.plan("osc", "ss")
    assert text.startswith("osc at ss:") and "minutes" in text


def test_osc_table_gives_units_limits_and_stretch_rows():
    text = summary.figure_table("osc", "tt", CASES / "summary_osc.log")
    lines = {line.split("  ")[0]: line for line in text.splitlines()}
    assert "50.7" in lines["I amplitude"] and "uA" in lines["I amplitude"] and "42.5 to 57.5 (amp_i)" in lines["I amplitude"]
    assert "at most -40 (thd)" in lines["THD, worse of I and Q"]
    assert "at most -50 (thd_typical, stretch)" in lines["THD, worse of I and Q"]
    assert "at most 1 (idd)" in lines["supply current"]
    assert "no row" in lines["frequency"] and "MHz" in lines["frequency"]


def test_supply_current_row_is_judged_at_tt_only():
    text = summary.figure_table("osc", "ss", CASES / "summary_osc.log")
    line = next(line for line in text.splitlines() if line.startswith("supply current"))
    assert "no row" in line


def test_a_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("freq_mhz = 1.0\n")
    with pytest.raises(summary.SummaryError):
        summary.figure_table("osc", "tt", log)
    with pytest.raises(summary.SummaryError):
        summary.figure_table("osc", "tt", tmp_path / "missing.log")


def test_every_fitted_parameter_has_a_unit(tmp_path):
    names = ["fit_residual_pct", "fit_zero_phase_pct", "vctl_one"]
    for section in ("a", "b"):
        names += [f"{section}_{key}" for key in (*model.STRUCTURE[:-2], "r", *model.BANK_NAMES)]
    log = tmp_path / "command.log"
    log.write_text("".join(f"{name} = 1.5e-12\n" for name in names))
    text, count = summary.parameter_table(log)
    assert count == len(names)
    for line in text.splitlines()[2:]:
        assert line.split()[2] in ("%", "V", "A/A", "s", "S", "F", "Ohm", "H"), line


def test_an_unknown_parameter_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fit_residual_pct = 0.3\nfit_zero_phase_pct = 0.08\nvctl_one = 0.55\na_q = 1\n")
    with pytest.raises(summary.SummaryError):
        summary.parameter_table(log)
