# ------------------------------------------------------------------------------
# conftest.py -- synthetic oscillator records for the measurement tests
# ------------------------------------------------------------------------------

import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from kaza_quad.measure import Waveforms  # noqa: E402

VDD = 1.2
EDGE_S = 1e-9
HEADER = ("time", "iout", "qout", "idd", "ven")


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def _merge(base, override):
    merged = dict(base)
    for key, value in override.items():
        if isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = _merge(merged[key], value)
        else:
            merged[key] = value
    return merged


def read_case(name):
    """A case file, merged onto the file named by its base key."""
    with open(CASES / name, "rb") as handle:
        case = tomllib.load(handle)
    base = case.pop("base", None)
    return _merge(read_case(base), case) if base else case


# ------------------------------------------------------------------------------
# Waveform synthesis
# ------------------------------------------------------------------------------

def _time_axis(stop, step, seed):
    # Jittered steps, as a variable-step simulator writes them.
    rng = np.random.default_rng(seed)
    count = int(1.2 * stop / step) + 10
    steps = step * (1 + 0.3 * rng.uniform(-1, 1, count))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def _enable(t, rises, falls):
    corners_t = [0.0]
    corners_v = [0.0]
    for edge in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
        time, level = edge
        corners_t += [time, time + EDGE_S]
        corners_v += [corners_v[-1], VDD * level]
    corners_t.append(t[-1] + 1)
    corners_v.append(corners_v[-1])
    return np.interp(t, corners_t, corners_v)


def _envelope(t, case, rises, falls):
    shape = case["envelope"]
    f_hz = case["signal"]["freq_hz"]
    width = shape["width_us"] * 1e-6
    off_decay = shape["off_decay_us"] * 1e-6
    stop = t[-1]
    env = np.zeros_like(t)

    # one logistic start-up for each enable, decay after each disable
    for index, rise in enumerate(rises):
        later = [fall for fall in falls if fall > rise]
        end = later[0] if later else stop + 1
        centre = rise + shape["centre_us"][index] * 1e-6
        inside = (t >= rise) & (t < end)
        grow = 1 / (1 + np.exp(-(t[inside] - centre) / width))

        # ring-down, loop gain below unity
        gain = shape.get("loop_gain", [1.0] * len(rises))[index]
        grow = grow * np.exp(-(1 - gain) * math.pi * f_hz * (t[inside] - rise))

        # overshoot held until bump_at_us after the edge, then decaying
        if "bump" in shape:
            since = (t[inside] - rise) * 1e6 - shape["bump_at_us"]
            grow = grow * (1 + shape["bump"][index] * np.exp(-np.clip(since, 0, None) / shape["bump_decay_us"]))
        env[inside] = grow

        if later:
            after = (t >= end) & (t < (rises[index + 1] if index + 1 < len(rises) else stop + 1))
            level = np.interp(end, t[inside], grow) if np.any(inside) else 0.0
            env[after] = level * np.exp(-(t[after] - end) / off_decay)

    # settled ringing of the amplitude loop
    ripple = shape.get("ripple_pct", 0.0)
    if ripple:
        start = rises[-1] + shape["ripple_after_us"] * 1e-6
        late = t >= start
        env[late] *= 1 + 0.005 * ripple * np.sin(2 * math.pi * shape["ripple_hz"] * (t[late] - start))
    return env


def synthesize(case, seed=11):
    """Waveforms of a case, with exactly known figures."""
    timeline = case["timeline"]
    signal = case["signal"]
    rises = [x * 1e-6 for x in timeline["enable_us"]]
    falls = [x * 1e-6 for x in timeline["disable_us"]]
    t = _time_axis(timeline["stop_us"] * 1e-6, timeline["step_ns"] * 1e-9, seed)
    en = _enable(t, rises, falls)
    env = _envelope(t, case, rises, falls)

    # carriers with a second and third harmonic
    w = 2 * math.pi * signal["freq_hz"]
    lag = math.radians(signal["q_lag_deg"])
    outputs = []
    for name, phase in (("iout", 0.0), ("qout", lag)):
        part = case[name]
        k2 = 10 ** (part["h2_dbc"] / 20)
        k3 = 10 ** (part["h3_dbc"] / 20)
        carrier = (np.sin(w * t - phase) + k2 * np.cos(2 * (w * t - phase))
                   + k3 * np.sin(3 * (w * t - phase)))
        outputs.append(part["amp_ua"] * 1e-6 * env * carrier + part.get("offset_ua", 0.0) * 1e-6)
    iout, qout = outputs
    if signal.get("swap", False):
        iout, qout = qout, iout

    # supply current with a 2 f0 ripple that averages out
    idd = signal["idd_ma"] * 1e-3 * (1 + 0.05 * np.sin(2 * w * t))
    return Waveforms(Path(case.get("name", "synthetic")), list(HEADER), t, iout, qout, idd, en)


def write_dat(waves, path):
    """osc.dat in the form ngspice wrdata writes with wr_singlescale and wr_vecnames."""
    data = np.column_stack((waves.t, waves.iout, waves.qout, waves.idd, waves.en))
    lines = [" " + "".join(f"{name:<16s}" for name in HEADER)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

@pytest.fixture
def osc_case():
    def build(name):
        case = read_case(name)
        return synthesize(case), case
    return build


@pytest.fixture
def osc_file(tmp_path):
    def build(name):
        case = read_case(name)
        return write_dat(synthesize(case), tmp_path / "osc.dat"), case
    return build
