# ------------------------------------------------------------------------------
# agc.py -- amplitude loop crossover and phase margin
# ------------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaza_quad.constants import ROOT
from kaza_quad.decks import bench_main, plain
from kaza_quad.measure import AMP_TARGET_A, MeasurementError, NoOscillation, amp_ua, load_columns, resample
from kaza_quad.model import run_at_code

AGC_DECK = ROOT / "benches" / "agc.sp"

USAGE = """usage: python3 -m kaza_quad.agc            command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set
       python3 -m kaza_quad.agc agc.dat    figures of one waveform file (or of the agc.dat in a folder)"""

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

# The tones and window must follow fbase and tinj in benches/agc.sp. A tone
# the deck does not inject fails the probe floor below.
TONES_HZ       = (12.5e3, 25e3, 50e3, 100e3, 200e3)
WINDOW_S       = 80e-6
GRID_POINTS    = 8000
PROBE_FLOOR_V  = 50e-6
AGC_VECTORS    = {"time": "t", "vctl": "vctl", "v(vctl)": "vctl",
                  "vota": "vota", "v(vctl_ota)": "vota", "iout": "iout"}

FIGURES = ("agc_crossover_khz", "agc_pm_deg")


@dataclass
class LoopRecord:
    path: Path
    t: np.ndarray
    vctl: np.ndarray
    vota: np.ndarray
    iout: np.ndarray


@dataclass
class LoopGain:
    tones_hz: np.ndarray
    gain: np.ndarray
    probe_v: np.ndarray
    iout_ua: float


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def load_agc(path):
    """Read an agc.dat, or the agc.dat in a folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "agc.dat"
    columns = load_columns(path, AGC_VECTORS)
    return LoopRecord(path, columns["t"], columns["vctl"], columns["vota"], columns["iout"])


# ------------------------------------------------------------------------------
# Tone demodulation
# ------------------------------------------------------------------------------

def tone_phasors(t, signals, tones_hz=TONES_HZ, span=WINDOW_S, t_stop=None):
    """Peak phasors of each signal at each tone over the span ending at t_stop.

    The tones are fitted jointly with an offset and a slope, so a slow drift of
    the operating point does not leak into the lowest tone.
    """
    t = np.asarray(t, dtype=float)
    stop = float(t[-1]) if t_stop is None else float(t_stop)
    start = stop - span
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"the {span * 1e6:g} us analysis window lies outside the record")
    for f_hz in tones_hz:
        periods = span * f_hz
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise MeasurementError(f"the {span * 1e6:g} us window holds no whole number of {f_hz / 1e3:g} kHz periods")

    # uniform grid, cell centres
    step = span / GRID_POINTS
    grid = start + (np.arange(GRID_POINTS) + 0.5) * step
    phase = 2 * math.pi * np.outer(grid - start, tones_hz)
    basis = np.column_stack([np.ones_like(grid), (grid - start) / span - 0.5, np.cos(phase), np.sin(phase)])

    count = len(tones_hz)
    phasors = []
    for x in signals:
        coefficients, *_ = np.linalg.lstsq(basis, resample(t, x, grid), rcond=None)
        phasors.append(coefficients[2:2 + count] - 1j * coefficients[2 + count:])
    return phasors


def loop_gain(record, tones_hz=TONES_HZ, span=WINDOW_S):
    """T = -V(vctl_ota) / V(vctl) at each tone, over the last span of the record."""
    t = record.t
    try:
        iout_ua = amp_ua(t, record.iout)
    except MeasurementError as error:
        raise NoOscillation(f"no sustained oscillation: {error}") from None
    if iout_ua <= 0.5 * AMP_TARGET_A * 1e6:
        raise NoOscillation(f"no sustained oscillation: iout amplitude {iout_ua:.2f} uA in the last 10 us")

    vctl, vota = tone_phasors(t, (record.vctl, record.vota), tones_hz, span)
    probe = np.abs(vctl - vota)
    if np.any(probe < PROBE_FLOOR_V):
        weakest = int(np.argmin(probe))
        raise MeasurementError(f"probe tone at {tones_hz[weakest] / 1e3:g} kHz is {probe[weakest] * 1e6:.1f} uV, at least {PROBE_FLOOR_V * 1e6:g} uV needed")
    return LoopGain(np.asarray(tones_hz, dtype=float), -vota / vctl, probe, iout_ua)


# ------------------------------------------------------------------------------
# Crossover and margin
# ------------------------------------------------------------------------------

def wrap_deg(angle):
    """Angle wrapped to (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def margins(loop):
    """(crossover Hz, phase margin deg) at every unity crossing of |T| between tones."""
    x = np.log(loop.tones_hz)
    level = np.log(np.abs(loop.gain))
    angle = np.degrees(np.unwrap(np.angle(loop.gain)))
    found = []
    for k in range(len(x) - 1):
        if (level[k] > 0) == (level[k + 1] > 0):
            continue
        position = x[k] - level[k] * (x[k + 1] - x[k]) / (level[k + 1] - level[k])
        found.append((math.exp(position), wrap_deg(180.0 + float(np.interp(position, x, angle)))))
    return found


def measure_agc(record):
    """Crossover in kHz and phase margin in degrees, the worst if |T| crosses unity more than once."""
    loop = loop_gain(record)
    found = margins(loop)
    if not found:
        low, high = loop.tones_hz[0] / 1e3, loop.tones_hz[-1] / 1e3
        raise MeasurementError(f"|T| does not cross unity between {low:g} and {high:g} kHz (from {abs(loop.gain[0]):.3g} to {abs(loop.gain[-1]):.3g})")
    crossover_hz, pm_deg = min(found, key=lambda item: item[1])
    return {"agc_crossover_khz": crossover_hz / 1e3, "agc_pm_deg": pm_deg}, loop


def tone_table(loop):
    lines = [f"{'tone kHz':>10s} {'|T|':>9s} {'angle deg':>10s} {'probe mV':>9s}"]
    for f_hz, gain, probe in zip(loop.tones_hz, loop.gain, loop.probe_v):
        lines.append(f"{f_hz / 1e3:10.2f} {abs(gain):9.4f} {math.degrees(np.angle(gain)):10.2f} {probe * 1e3:9.4f}")
    lines.append(f"iout amplitude {loop.iout_ua:.2f} uA")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figures_of(path, code=None):
    """Figures of one agc.dat (or the agc.dat in a folder), with the tone table printed first."""
    figures, loop = measure_agc(load_agc(path))
    for line in tone_table(loop):
        print(plain(line))
    printed = {} if code is None else {"code": code}
    printed.update((name, figures[name]) for name in FIGURES)
    return printed


def run_bench(folder, header, netlist):
    """The whole macro with the probe, at the code that the corner's production trim gives."""
    code, _ = run_at_code(AGC_DECK, folder, header, netlist)
    return figures_of(Path(folder) / AGC_DECK.stem / "agc.dat", code)


def main(argv=None):
    return bench_main("agc", USAGE, figures_of, run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
