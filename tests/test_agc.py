# ------------------------------------------------------------------------------
# test_agc.py -- amplitude loop margin on synthetic injection records
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, _time_axis, read_case
from kaza_quad import agc
from kaza_quad.measure import MeasurementError, NoOscillation, WaveformError

FIGURE_LINE = re.compile(r"^\s*[a-z_0-9]+\s*=\s*[-+0-9.eE]+")
HEADER = ("time", "vctl", "vota", "iout")


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def loop_response(case, f_hz):
    """T of a double integrator with one zero, placed for the case's crossover and margin."""
    loop = case["loop"]
    wc = 2 * math.pi * loop["crossover_khz"] * 1e3
    wz = wc / math.tan(math.radians(loop["pm_deg"]))
    gain = loop["scale"] * wc ** 2 / math.hypot(1, wc / wz)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return loop["sign"] * gain * (1 + s / wz) / s ** 2


def synthesize(case, seed=7):
    """(t, vctl, vota, iout) in steady state from the probe's start."""
    timeline = case["timeline"]
    nodes = case["nodes"]
    t = _time_axis(timeline["stop_us"] * 1e-6, timeline["step_ns"] * 1e-9, seed)
    start = timeline["tinj_us"] * 1e-6
    amplitude = case["probe"]["amp_mv"] * 1e-3
    on = t > start

    # Tones as ratios of the probe, vctl = vinj / (1 + T) and vota = -T vctl.
    vctl = np.zeros_like(t)
    vota = np.zeros_like(t)
    for f_hz, gain in zip(agc.TONES_HZ, loop_response(case, agc.TONES_HZ)):
        carrier = -1j * amplitude * np.exp(2j * math.pi * f_hz * (t[on] - start))
        vctl[on] += np.real(carrier / (1 + gain))
        vota[on] += np.real(-gain * carrier / (1 + gain))

    # operating point, drift, detector ripple and noise
    rng = np.random.default_rng(seed)
    drift = nodes["drift_mv"] * 1e-3 * t / t[-1]
    ripple = nodes["ripple_uv"] * 1e-6 * np.sin(2 * math.pi * nodes["ripple_hz"] * t)
    vctl += nodes["vctl_v"] + drift + rng.normal(0, 1e-6, len(t))
    vota += nodes["vctl_v"] + drift + ripple + rng.normal(0, 1e-6, len(t))

    iout = nodes["iout_ua"] * 1e-6 * np.sin(2 * math.pi * nodes["freq_hz"] * t)
    return t, vctl, vota, iout


def write_dat(columns, path, header=HEADER):
    """agc.dat in the form ngspice wrdata writes with wr_singlescale and wr_vecnames."""
    data = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<16s}" for name in header)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def agc_file(tmp_path):
    def build(name):
        case = read_case(name)
        return write_dat(synthesize(case), tmp_path / "agc.dat"), case
    return build


def _printed(text):
    return [line for line in text.splitlines() if FIGURE_LINE.match(line)]


def _figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in _printed(text)}


def _fails_silently(path, capsys):
    assert agc.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert _printed(captured.out) == []
    assert _printed(captured.err) == []


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["agc_known_loop.toml", "agc_low_margin.toml"])
def test_known_loop(agc_file, capsys, name):
    path, case = agc_file(name)
    assert agc.main([str(path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert list(figures) == list(agc.FIGURES)
    for figure, value in case["expect"].items():
        assert figures[figure] == pytest.approx(value, abs=case["tolerance"][figure]), figure


def test_tones_read_the_synthesized_gain(agc_file):
    path, case = agc_file("agc_known_loop.toml")
    loop = agc.loop_gain(agc.load_agc(path))
    expected = loop_response(case, agc.TONES_HZ)
    assert np.allclose(np.abs(loop.gain), np.abs(expected), rtol=0.01)
    assert np.allclose(np.angle(loop.gain / expected), 0.0, atol=math.radians(0.5))
    assert np.allclose(loop.probe_v, 1e-3, rtol=0.01)


def test_folder_is_read(agc_file):
    path, _ = agc_file("agc_known_loop.toml")
    figures, _ = agc.measure_agc(agc.load_agc(path.parent))
    assert figures["agc_crossover_khz"] == pytest.approx(30.0, rel=0.03)


# ------------------------------------------------------------------------------
# Sign
# ------------------------------------------------------------------------------

def test_wrong_sign_reads_another_margin(agc_file, capsys):
    path, case = agc_file("agc_wrong_sign.toml")
    assert agc.main([str(path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["agc_pm_deg"] == pytest.approx(case["expect"]["agc_pm_deg"], abs=1.5)
    assert not 50.0 <= figures["agc_pm_deg"] <= 70.0


@pytest.mark.parametrize("angle, wrapped", [(180.0, 180.0), (-180.0, 180.0), (190.0, -170.0), (-90.0, -90.0), (540.0, 180.0)])
def test_wrap(angle, wrapped):
    assert agc.wrap_deg(angle) == pytest.approx(wrapped)


def test_every_crossing_is_found():
    gain = np.array([2.0, 0.5, 2.0, 0.5]) * np.exp(1j * np.radians([-100.0, -120.0, -140.0, -160.0]))
    loop = agc.LoopGain(np.array([12.5e3, 25e3, 50e3, 100e3]), gain, np.full(4, 1e-3), 50.0)
    found = agc.margins(loop)
    assert [f_hz / 1e3 for f_hz, _ in found] == pytest.approx([17.678, 35.355, 70.711], rel=1e-4)
    assert [pm for _, pm in found] == pytest.approx([70.0, 50.0, 30.0])


# ------------------------------------------------------------------------------
# No valid margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["agc_above_tones.toml", "agc_below_tones.toml", "agc_no_probe.toml"])
def test_no_crossing_fails(agc_file, capsys, name):
    path, _ = agc_file(name)
    with pytest.raises(MeasurementError):
        agc.measure_agc(agc.load_agc(path))
    _fails_silently(path, capsys)


def test_stopped_oscillator_fails(agc_file, capsys):
    path, _ = agc_file("agc_stopped.toml")
    with pytest.raises(MeasurementError):
        agc.measure_agc(agc.load_agc(path))
    _fails_silently(path, capsys)


def test_short_record_fails(tmp_path, capsys):
    case = read_case("agc_known_loop.toml")
    t, vctl, vota, iout = synthesize(case)
    keep = t <= 60e-6
    path = write_dat((t[keep], vctl[keep], vota[keep], iout[keep]), tmp_path / "agc.dat")
    with pytest.raises(MeasurementError):
        agc.measure_agc(agc.load_agc(path))
    _fails_silently(path, capsys)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    with pytest.raises(WaveformError):
        agc.load_agc(tmp_path / "agc.dat")
    _fails_silently(tmp_path / "agc.dat", capsys)


def _garble(path, how):
    lines = path.read_text().splitlines()
    if how == "text":
        lines[500] = lines[500].replace("e-", "x-", 1)
    elif how == "columns":
        lines[500] = " ".join(lines[500].split()[:-1])
    elif how == "time":
        lines[500], lines[501] = lines[501], lines[500]
    elif how == "header":
        lines[0] = " time vctl vpk iout"
    elif how == "truncated":
        lines = lines[:100]
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how", ["text", "columns", "time", "header", "truncated", "empty"])
def test_garbled_file(agc_file, capsys, how):
    path, _ = agc_file("agc_known_loop.toml")
    _garble(path, how)
    with pytest.raises(WaveformError):
        agc.load_agc(path)
    _fails_silently(path, capsys)


@pytest.mark.parametrize("name", ["garbled_text.dat", "garbled_header.dat", "empty.dat"])
def test_osc_files_are_refused(capsys, name):
    with pytest.raises(WaveformError):
        agc.load_agc(CASES / name)
    _fails_silently(CASES / name, capsys)


def test_columns_read_by_name(agc_file, tmp_path):
    path, case = agc_file("agc_known_loop.toml")
    t, vctl, vota, iout = synthesize(case)
    moved = write_dat((t, iout, vota, vctl), tmp_path / "moved.dat", header=("time", "iout", "v(vctl_ota)", "v(vctl)"))
    first, _ = agc.measure_agc(agc.load_agc(path))
    second, _ = agc.measure_agc(agc.load_agc(moved))
    assert second == pytest.approx(first)


def test_stopped_is_no_oscillation(agc_file):
    path, _ = agc_file("agc_stopped.toml")
    with pytest.raises(NoOscillation):
        agc.measure_agc(agc.load_agc(path))
