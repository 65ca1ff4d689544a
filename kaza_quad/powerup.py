# ------------------------------------------------------------------------------
# powerup.py -- start-up after a supply ramp with en held high
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from kaza_quad.constants import ROOT
from kaza_quad.decks import bench_main
from kaza_quad.measure import (STARTUP_FRACTION, MeasurementError, WaveformError, amp_ua, check_sustained,
                               envelope, frequency_hz, iq_phase_deg, load_columns)
from kaza_quad.model import run_at_code

POWERUP_DECK = ROOT / "benches" / "powerup.sp"

USAGE = """usage: python3 -m kaza_quad.powerup                command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set
       python3 -m kaza_quad.powerup powerup.dat    figures of one waveform file (or of the powerup.dat in a folder)"""

POWERUP_VECTORS = {"time": "t", "iout": "iout", "qout": "qout", "vsupply": "vdd"}
RAMP_SETTLED    = 0.999


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def load_powerup(path):
    """Columns of a powerup.dat, or of the powerup.dat in a folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "powerup.dat"
    return load_columns(path, POWERUP_VECTORS)


def ramp_end_s(t, vdd):
    """First time the supply comes within 0.1 % of its final level."""
    t = np.asarray(t, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    final = float(vdd[-1])
    if final <= 0:
        raise WaveformError("the supply never rises")
    reached = np.flatnonzero(vdd >= RAMP_SETTLED * final)
    return float(t[reached[0]])


def measure_powerup(columns):
    """Ramp end, settled amplitude, the time from the ramp end to 90 % of it,
    and the angle by which I leads Q once settled."""
    t, iout, qout = columns["t"], columns["iout"], columns["qout"]
    check_sustained(t, iout, qout)

    ramp_end = ramp_end_s(t, columns["vdd"])
    f_hz = frequency_hz(t, iout)
    settled = amp_ua(t, iout, f_hz=f_hz) * 1e-6
    centres, amplitude = envelope(t, iout, f_hz, float(t[0]), float(t[-1]))
    reached = np.flatnonzero((amplitude >= STARTUP_FRACTION * settled) & (centres >= ramp_end))
    if not len(reached):
        raise MeasurementError("iout never reaches 90 % of its settled amplitude after the supply ramp")

    # An envelope already above 90 % at the end of the ramp counts as zero.
    startup = max(0.0, float(centres[reached[0]]) - ramp_end)
    return {"powerup_ramp_us": ramp_end * 1e6, "powerup_amp_ua": settled * 1e6, "powerup_startup_us": startup * 1e6,
            "powerup_iq_phase_deg": iq_phase_deg(t, iout, qout, f_hz=f_hz)}


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def run_bench(folder, header, netlist):
    """Supply ramp with en high, at the code that the corner's production trim gives."""
    code, _ = run_at_code(POWERUP_DECK, folder, header, netlist)
    figures = {"code": code}
    figures.update(measure_powerup(load_powerup(Path(folder) / POWERUP_DECK.stem)))
    return figures


def main(argv=None):
    return bench_main("powerup", USAGE, lambda path: measure_powerup(load_powerup(path)), run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
