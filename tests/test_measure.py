# ------------------------------------------------------------------------------
# test_measure.py -- oscillator measurements on known waveforms
# ------------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib

import numpy as np
import pytest

from conftest import CASES, EDGE_S, VDD, read_case, synthesize, write_dat
from kaza_quad import measure, osc
from kaza_quad.measure import (MeasurementError, NoOscillation, WaveformError,
                               count_frequency, env_ripple_pct, load_osc, measure_osc, measure_ready)

FIGURE_LINE = re.compile(r"^\s*[a-z_0-9]+\s*=\s*[-+0-9.eE]+")


def _check_figures(figures, case):
    expect = case["expect"]
    tolerance = case["tolerance"]
    assert list(figures) == list(measure.FIGURES)
    for name, value in expect.items():
        assert figures[name] == pytest.approx(value, abs=tolerance[name]), name


def _printed(text):
    return [line for line in text.splitlines() if FIGURE_LINE.match(line)]


# ------------------------------------------------------------------------------
# Known pair
# ------------------------------------------------------------------------------

def test_known_pair(osc_case):
    waves, case = osc_case("osc_known_pair.toml")
    _check_figures(measure_osc(waves), case)


def test_known_pair_through_main(osc_file, capsys):
    path, case = osc_file("osc_known_pair.toml")
    assert osc.main([str(path)]) == 0
    lines = _printed(capsys.readouterr().out)
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines}
    assert list(figures) == list(measure.FIGURES)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["freq_mhz"] == pytest.approx(1.0, abs=1e-4)


def test_swapped_pair_reads_minus_90(osc_case):
    waves, case = osc_case("osc_swapped.toml")
    figures = measure_osc(waves)
    _check_figures(figures, case)
    assert not 80.0 <= figures["iq_phase_deg"] <= 100.0


def test_first_enable_slower_sets_startup(osc_case):
    waves, case = osc_case("osc_first_enable_slower.toml")
    _check_figures(measure_osc(waves), case)


# ------------------------------------------------------------------------------
# Worse of I and Q
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["osc_i_larger.toml", "osc_q_larger.toml",
                                  "osc_hd2_i_worse.toml", "osc_hd2_q_worse.toml"])
def test_unequal_outputs_take_the_worse(osc_case, name):
    waves, case = osc_case(name)
    _check_figures(measure_osc(waves), case)


# ------------------------------------------------------------------------------
# Overshoot and settling, worse enable
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["osc_overshoot_first.toml", "osc_overshoot_second.toml"])
def test_overshoot_and_settling_take_the_worse_enable(osc_case, name):
    waves, case = osc_case(name)
    _check_figures(measure_osc(waves), case)


def test_settling_per_enable(osc_case):
    waves, _ = osc_case("osc_overshoot_first.toml")
    (first, first_settle), (second, second_settle) = measure.settling(waves.t, waves.iout, waves.en)
    assert first > second + 5.0
    assert first_settle == pytest.approx(31.983, abs=0.2)
    assert second_settle == pytest.approx(29.966, abs=0.2)


# ------------------------------------------------------------------------------
# Sustained-oscillation gate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["osc_ringdown.toml", "osc_slow_ringdown.toml", "osc_flat.toml"])
def test_no_oscillation_prints_nothing(osc_case, osc_file, capsys, name):
    waves, _ = osc_case(name)
    with pytest.raises(NoOscillation):
        measure_osc(waves)

    path, _ = osc_file(name)
    assert osc.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert _printed(captured.out) == []
    assert _printed(captured.err) == []


def test_slow_ringdown_ends_in_range(osc_case):
    # The slow ring-down would pass the amplitude rows, so only the gate stops it.
    waves, _ = osc_case("osc_slow_ringdown.toml")
    amplitude = measure.amp_ua(waves.t, waves.iout)
    assert 42.5 < amplitude < 57.5


# ------------------------------------------------------------------------------
# Envelope ripple
# ------------------------------------------------------------------------------

def test_ripple_over_the_long_window(osc_case):
    waves, case = osc_case("osc_ripple.toml")
    ripple = env_ripple_pct(waves.t, waves.iout, waves.qout)
    assert ripple == pytest.approx(case["expect"]["env_ripple_pct"], abs=case["tolerance"]["env_ripple_pct"])

    # a 10 us window on a crest reads far less
    start = (case["timeline"]["enable_us"][-1] + case["envelope"]["ripple_after_us"]) * 1e-6
    crest = start + 0.25 / case["envelope"]["ripple_hz"] + 5e-6
    crest = env_ripple_pct(waves.t, waves.iout, waves.qout, t_stop=crest, span=10e-6)
    assert crest < 2.0


def test_ripple_window_must_follow_the_enable(osc_case):
    waves, _ = osc_case("osc_known_pair.toml")
    short = waves.t <= 100e-6
    for name in ("t", "iout", "qout", "idd", "en"):
        setattr(waves, name, getattr(waves, name)[short])
    with pytest.raises(MeasurementError):
        measure_osc(waves)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    with pytest.raises(WaveformError):
        load_osc(tmp_path / "osc.dat")
    assert osc.main([str(tmp_path / "osc.dat")]) != 0
    assert _printed(capsys.readouterr().out) == []


@pytest.mark.parametrize("name", [
    "garbled_text.dat", "garbled_columns.dat", "garbled_time.dat",
    "garbled_header.dat", "garbled_short.dat", "empty.dat",
])
def test_garbled_file(name, capsys):
    with pytest.raises(WaveformError):
        load_osc(CASES / name)
    assert osc.main([str(CASES / name)]) != 0
    assert _printed(capsys.readouterr().out) == []


def test_columns_read_by_name(osc_case, tmp_path):
    waves, _ = osc_case("osc_known_pair.toml")
    data = np.column_stack((waves.t, waves.qout, waves.iout, waves.en, waves.idd))
    lines = [" time qout iout ven idd"] + [" ".join(f"{x: .8e}" for x in row) for row in data]
    (tmp_path / "osc.dat").write_text("\n".join(lines) + "\n")
    loaded = load_osc(tmp_path)
    assert np.allclose(loaded.iout, waves.iout, rtol=1e-7, atol=1e-15)
    assert np.allclose(loaded.en, waves.en, rtol=1e-7)


# ------------------------------------------------------------------------------
# Reciprocal counter
# ------------------------------------------------------------------------------

def _count_case():
    with open(CASES / "count_sine.toml", "rb") as handle:
        case = tomllib.load(handle)
    step = case["step_ns"] * 1e-9
    stop = case["stop_us"] * 1e-6
    t = np.arange(0.0, stop + step / 2, step)
    phase = math.radians(case["phase_deg"])
    x = case["offset_ua"] * 1e-6 + case["amp_ua"] * 1e-6 * np.sin(2 * math.pi * case["freq_hz"] * t + phase)
    return t, x, case


def test_count_frequency_known_sine():
    t, x, case = _count_case()
    f_hz = case["freq_hz"]
    reference = measure.REFERENCE_CLOCK_HZ

    # exact rising crossings of the mean, the last 21 of the record
    phase = math.radians(case["phase_deg"])
    crossings = (np.arange(200) - phase / (2 * math.pi)) / f_hz
    crossings = crossings[(crossings > 0) & (crossings <= t[-1])][-21:]
    ticks = math.floor(crossings[-1] * reference) - math.floor(crossings[0] * reference)
    expected = 20 * reference / ticks

    counted = count_frequency(t, x)
    assert counted == pytest.approx(expected, rel=1e-9)
    assert counted == pytest.approx(f_hz, rel=1.1 / ticks)


def test_count_frequency_record_ends_at_a_crossing():
    # The model's table transient writes a 5 ns step. Stopped 42 ns after a
    # rising crossing, the last crossing passes the Schmitt band at the level
    # of the second half but not at the level of the counted cycles.
    _, _, case = _count_case()
    f_hz = case["freq_hz"]
    phase = math.radians(case["phase_deg"])
    t = np.arange(0.0, 60e-6, 5e-9)
    crossings = (np.arange(200) - phase / (2 * math.pi)) / f_hz
    end = crossings[crossings < t[-1] - 1e-6][-1] + 42e-9
    t = t[t <= end]
    x = case["offset_ua"] * 1e-6 + case["amp_ua"] * 1e-6 * np.sin(2 * math.pi * f_hz * t + phase)
    assert count_frequency(t, x) == pytest.approx(f_hz, rel=1e-3)


def test_count_frequency_other_reference():
    t, x, case = _count_case()
    assert count_frequency(t, x, f_ref_hz=96e6) == pytest.approx(case["freq_hz"], rel=1e-3)


def test_count_frequency_needs_cycles():
    t, x, _ = _count_case()
    short = t <= 30e-6
    with pytest.raises(MeasurementError):
        count_frequency(t[short], x[short])
    with pytest.raises(MeasurementError):
        count_frequency(t, np.full_like(t, 1e-6))


# ------------------------------------------------------------------------------
# Ready flag
# ------------------------------------------------------------------------------

def with_ready(name):
    """Waveforms of a case with its ready column, 1 ns edges."""
    case = read_case(name)
    waves = synthesize(case)
    edges = sorted([(x * 1e-6, 1) for x in case["ready"]["rise_us"]] + [(x * 1e-6, 0) for x in case["ready"]["fall_us"]])
    times = [0.0]
    levels = [0.0]
    for time, level in edges:
        times += [time, time + EDGE_S]
        levels += [levels[-1], VDD * level]
    times.append(waves.t[-1] + 1)
    levels.append(levels[-1])
    return dataclasses.replace(waves, ready=np.interp(waves.t, times, levels)), case


def write_with_ready(waves, path):
    write_dat(waves, path)
    lines = path.read_text().splitlines()
    lines[0] += f"{'vready':<16s}"
    lines[1:] = [f"{line}{value: .8e} " for line, value in zip(lines[1:], waves.ready)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_ready_margin(osc_case):
    waves, case = with_ready("osc_ready.toml")
    figures = measure_ready(waves)
    for name, value in case["ready_expect"].items():
        assert figures[name] == pytest.approx(value, abs=case["ready_tolerance"][name]), name
    settle_second = measure.settling(waves.t, waves.iout, waves.en)[1][1]
    assert figures["ready_margin_us"] == pytest.approx(figures["ready_delay_us"] - settle_second)


def test_ready_margin_through_main(tmp_path, capsys):
    waves, case = with_ready("osc_ready.toml")
    path = write_with_ready(waves, tmp_path / "osc.dat")
    assert load_osc(path).ready is not None
    assert osc.main([str(path)]) == 0
    lines = _printed(capsys.readouterr().out)
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines}
    assert list(figures) == list(measure.FIGURES) + ["ready_margin_us", "ready_delay_us"]
    assert figures["ready_margin_us"] == pytest.approx(case["ready_expect"]["ready_margin_us"], abs=0.2)


def test_missing_ready_column_fails(osc_case):
    waves, _ = osc_case("osc_known_pair.toml")
    with pytest.raises(WaveformError, match="no ready column"):
        measure_ready(waves)
    with pytest.raises(WaveformError, match="no ready column"):
        osc.osc_figures(waves, need_ready=True)


@pytest.mark.parametrize("name, says", [
    ("osc_ready_never.toml",          "never rises"),
    ("osc_ready_while_disabled.toml", "while disabled"),
])
def test_bad_ready_has_no_figure(capsys, name, says):
    waves, _ = with_ready(name)
    with pytest.raises(MeasurementError, match=says):
        measure_ready(waves)
    figures = osc.osc_figures(waves, need_ready=True)
    assert list(figures) == list(measure.FIGURES)
    assert says in capsys.readouterr().err



# ------------------------------------------------------------------------------
# vctl ripple
# ------------------------------------------------------------------------------

def test_vctl_ripple_components():
    f_hz = 1.0e6
    t = np.arange(0.0, 40e-6, 5e-9)
    vctl = (0.55 + 0.8e-3 * np.sin(2 * np.pi * f_hz * t) + 0.1e-3 * np.cos(4 * np.pi * f_hz * t + 0.3)
            + 0.3e-3 * np.sin(8 * np.pi * f_hz * t) + 0.5e-3 * np.sin(6 * np.pi * f_hz * t))
    ripple = measure.vctl_ripple_mv(t, vctl, f_hz)
    assert ripple == pytest.approx({1: 0.8, 2: 0.1, 4: 0.3}, abs=2e-3)
    assert set(ripple) == set(measure.VCTL_BUDGETS_MV)


def test_osc_prints_vctl_ripple_when_saved(osc_case, capsys):
    waves, _ = osc_case("osc_known_pair.toml")
    f_hz = measure.frequency_hz(waves.t, waves.iout)
    waves.vctl = 0.55 + 0.2e-3 * np.sin(4 * np.pi * f_hz * waves.t)
    figures = osc.osc_figures(waves, need_ready=False)
    assert figures["vctl_2f0_mv"] == pytest.approx(0.2, abs=5e-3)
    assert figures["vctl_1f0_mv"] < 0.01 and figures["vctl_4f0_mv"] < 0.01
    err = capsys.readouterr().err
    assert "vctl ripple" in err and "budget 0.25 mV" in err and "=" not in err
