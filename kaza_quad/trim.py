# ------------------------------------------------------------------------------
# trim.py -- production trim search and its command bench
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kaza_quad.measure import (AMP_TARGET_A, MIN_CYCLES, SETTLED_SPAN_S, MeasurementError, WaveformError,
                               amp_ua, count_frequency, load_columns, whole_cycles)

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CODE_MIN      = 0
CODE_MAX      = 63
CENTRE_CODE   = 28
TARGET_HZ     = 1.0e6
TRIM_TEMP_C   = 27
TRIM_VDD_V    = 1.2
COUNT_CYCLES  = 20

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = ROOT / "benches" / "trim_ac.sp"
TRAN_DECK = ROOT / "benches" / "trim_tran.sp"
TRACE_FILE = "trim_iout.dat"

FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SPICE_FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                           r"|no such command|unable to open|undefined parameter|too (few|many) parameters", re.I)


class TrimError(Exception):
    """The trim cannot land a code, so no figure is valid."""


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def _sign(value):
    return (value > 0) - (value < 0)


def _check_code(code):
    if not isinstance(code, (int, np.integer)) or not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code!r} lies outside {CODE_MIN} to {CODE_MAX}")


def step_search(code, error_pct):
    """Best code near code, given error_pct(code) in % (frequency falls as the code rises).

    Returns (best code, its error, {code: error} of every code evaluated).
    """
    _check_code(code)
    errors = {}

    def error_at(c):
        if c not in errors:
            errors[c] = float(error_pct(c))
            if not math.isfinite(errors[c]):
                raise TrimError(f"the error at code {c} is not a finite number")
        return errors[c]

    # first window
    window = [c for c in (code - 1, code, code + 1) if CODE_MIN <= c <= CODE_MAX]
    signs = {_sign(error_at(c)) for c in window}

    # One sign over the window, so the crossing lies outside it. Step on from
    # the end with the smaller error until the sign changes.
    if len(signs) == 1 and 0 not in signs:
        sign = signs.pop()
        low, high = window[0], window[-1]
        direction = 1 if abs(error_at(high)) < abs(error_at(low)) else -1
        c = high if direction > 0 else low
        while _sign(error_at(c)) == sign:
            if c == (CODE_MAX if direction > 0 else CODE_MIN):
                raise TrimError(f"the error keeps its sign ({error_at(c):+.3f} %) up to code {c}, the end of the bank")
            c += direction

    best = min(errors, key=lambda c: (abs(errors[c]), c))
    return best, errors[best], errors


def bisect_code(frequency_hz, target_hz=TARGET_HZ, low=CODE_MIN, high=CODE_MAX):
    """Code whose frequency is nearest target_hz, for a frequency that falls as the code rises.

    A target outside the range returns the end code, so the step search that
    follows is left to fail at the end of the bank.
    """
    cache = {}

    def f(c):
        if c not in cache:
            cache[c] = float(frequency_hz(c))
        return cache[c]

    if f(low) <= target_hz:
        return low
    if f(high) >= target_hz:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if f(middle) > target_hz:
            low = middle
        else:
            high = middle
    return low if f(low) - target_hz < target_hz - f(high) else high


def error_pct_of(f_hz, target_hz=TARGET_HZ):
    return 100.0 * (f_hz / target_hz - 1.0)


# ------------------------------------------------------------------------------
# Deck assembly and runs
# ------------------------------------------------------------------------------

def deck_text(bench, header, netlist, code=None, at_trim_point=True):
    """A bench with the corner's header and cells, held at 27 C and 1.2 V
    unless at_trim_point is false, when it keeps the corner's own."""
    lines = Path(bench).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if code is not None:
        _check_code(code)
        body, count = re.subn(r"(?im)^\.param\s+code\s*=\s*\d+\s*$", f".param code = {code}", body)
        if count != 1:
            raise TrimError(f"{bench} must hold exactly one '.param code = N' line")

    # The header sets the corner's own temperature and supply. The later
    # lines win in ngspice, so the trim runs at 27 C and 1.2 V at every corner.
    trim_point = [f".temp {TRIM_TEMP_C}", f".param vdd={TRIM_VDD_V}"] if at_trim_point else []
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *trim_point, body]) + "\n"


def run_spice(deck, folder):
    """Run one deck with ngspice -b in folder, and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    log = folder / "run.log"

    # A manual run needs the kit's start-up file beside the deck, and PDK set
    # for it even where the shell names another kit.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if "SPICE_USERINIT_DIR" not in environment and not (folder / ".spiceinit").exists():
        init = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if init.is_file():
            shutil.copy(init, folder / ".spiceinit")

    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if SPICE_FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0][:160] if failures else f"exit code {done.returncode}"
        raise TrimError(f"ngspice failed in {folder}: {reason}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ------------------------------------------------------------------------------
# Transistor transient at one code
# ------------------------------------------------------------------------------

def trace_frequency_hz(path):
    """Counted frequency of a trim transient, once the oscillation is sustained."""
    trace = load_columns(path, {"time": "t", "iout": "iout"})
    t, iout = trace["t"], trace["iout"]

    # The untrimmed code runs near 0.82 MHz at ss, where 10 us can hold only
    # eight cycles, so the nine-cycle check spans nine and a half periods of the
    # counted frequency once that is below 0.95 MHz.
    f_hz = count_frequency(t, iout, cycles=COUNT_CYCLES)
    span = max(SETTLED_SPAN_S, (MIN_CYCLES + 0.5) / f_hz)
    cycles = whole_cycles(t, iout, span=span)
    if cycles < MIN_CYCLES:
        raise MeasurementError(f"{path}: iout holds {cycles} whole cycles in the last {span * 1e6:.3g} us, {MIN_CYCLES} needed")
    amplitude = amp_ua(t, iout, span=span)
    if amplitude <= 0.5 * AMP_TARGET_A * 1e6:
        raise MeasurementError(f"{path}: iout amplitude {amplitude:.2f} uA in the last {span * 1e6:.3g} us, more than half the target needed")
    return f_hz


def transient_error_pct(code, header, netlist, folder):
    run = Path(folder) / f"code_{code:02d}"
    run_spice(deck_text(TRAN_DECK, header, netlist, code), run)
    f_hz = trace_frequency_hz(run / TRACE_FILE)
    error = error_pct_of(f_hz)
    print(f"trim: code {code:2d}, {f_hz / 1e6:.5f} MHz, error {error:+.3f} %", file=sys.stderr)
    return error


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def coarse_search(folder, header, netlist):
    """Code from the zero-phase frequency of the broken loop, with the AC figures."""
    ac = run_spice(deck_text(AC_DECK, header, netlist), Path(folder) / "ac")
    for name in ("code", "f_code_hz", "f_centre_hz"):
        if name not in ac:
            raise TrimError(f"the AC search printed no {name}")
    coarse = int(round(ac["code"]))
    _check_code(coarse)
    return coarse, ac


def run_at_code(deck, folder, header, netlist):
    """Run deck at the corner's own temperature and supply, with the code that
    the coarse search lands at 27 C and 1.2 V on the corner's process.

    Returns (code, the deck's printed figures). The deck runs in folder/NAME,
    NAME being the deck's file name without its suffix.
    """
    code, _ = coarse_search(folder, header, netlist)
    printed = run_spice(deck_text(deck, header, netlist, code, at_trim_point=False), Path(folder) / Path(deck).stem)
    return code, printed


def plain(text):
    """text with no equals sign: the bench runner reads every 'name = number'
    line as a figure, so no message may hold one."""
    return str(text).replace("=", " is ")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def trim(folder, header, netlist):
    """Coarse code from the AC bench, then the step search on transients."""
    folder = Path(folder)

    # coarse search on the zero-phase frequency
    coarse, ac = coarse_search(folder, header, netlist)

    # transients at the code and its neighbours, and on
    errors = {}

    def error_at(code):
        if code not in errors:
            errors[code] = transient_error_pct(code, header, netlist, folder)
        return errors[code]

    best, error, _ = step_search(coarse, error_at)
    untrimmed = error_at(CENTRE_CODE)
    return {
        "freq_error_pct": error,
        "untrimmed_error_pct": untrimmed,
        "code": best,
        "coarse_code": coarse,
        "transient_runs": len(errors),
        "ac_error_pct": error_pct_of(ac["f_code_hz"]),
        "untrimmed_ac_error_pct": error_pct_of(ac["f_centre_hz"]),
    }


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args:
        print("usage: python3 -m kaza_quad.trim, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set", file=sys.stderr)
        return 2
    try:
        figures = trim(setting("SIGNOFF_DIR"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    except (TrimError, MeasurementError, WaveformError) as failure:
        print(plain(f"trim: no figure, {failure}"), file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
