# ------------------------------------------------------------------------------
# test_check_rules.py -- own LU.b and wide-line checks on small drawn cases
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

pya = pytest.importorskip("pya")

SCRIPT = ROOT / "layout" / "check_rules.py"


def _draw(path, boxes):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(str(path))


def _run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures


TIE    = ((1, 0), (0, 0, 1, 1))
TIE_SD = ((14, 0), (-0.03, -0.03, 1.03, 1.03))


def test_clean_case_passes(tmp_path):
    _draw(tmp_path / "clean.gds", [TIE, TIE_SD, ((1, 0), (10, 0, 12, 2)),
                                   ((10, 0), (0, 0, 20, 1)), ((10, 0), (0, 1.3, 20, 1.6))])
    code, figures = _run(tmp_path / "clean.gds")
    assert code == 0
    assert float(figures["lu_b_far_um2"]) == 0


def test_far_n_plus_fails(tmp_path):
    _draw(tmp_path / "far.gds", [TIE, TIE_SD, ((1, 0), (30, 0, 32, 2))])
    code, figures = _run(tmp_path / "far.gds")
    assert code == 1
    assert float(figures["lu_b_far_um2"]) == pytest.approx(4.0)


def test_n_plus_in_well_needs_no_tie(tmp_path):
    _draw(tmp_path / "well.gds", [((1, 0), (30, 0, 32, 2)), ((31, 0), (29, -1, 33, 3))])
    code, _ = _run(tmp_path / "well.gds")
    assert code == 0


def test_narrow_space_beside_wide_metal2_fails(tmp_path):
    _draw(tmp_path / "wide.gds", [((10, 0), (0, 0, 20, 1)), ((10, 0), (0, 1.22, 20, 1.52))])
    code, figures = _run(tmp_path / "wide.gds")
    assert code == 1
    assert int(figures["metal2_wide_0.39_errors"]) > 0


def test_short_run_beside_wide_metal2_passes(tmp_path):
    _draw(tmp_path / "short.gds", [((10, 0), (0, 0, 20, 1)), ((10, 0), (5, 1.22, 5.8, 1.52))])
    code, _ = _run(tmp_path / "short.gds")
    assert code == 0
