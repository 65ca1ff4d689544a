# ------------------------------------------------------------------------------
# trim.py -- production trim search and its command bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from kaza_quad.decks import CODE_MAX, CODE_MIN, ROOT, DeckError, check_code, deck_text, run_spice, simulation_main
from kaza_quad.measure import (AMP_TARGET_A, MIN_CYCLES, SETTLED_SPAN_S, MeasurementError,
                               amp_ua, count_frequency, load_columns, whole_cycles)

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

RESET_CODE    = 25
TARGET_HZ     = 1.0e6
COUNT_CYCLES  = 20

TRAN_DECK   = ROOT / "benches" / "trim_tran.sp"
TRACE_FILE  = "trim_iout.dat"
POINTS_FILE = "trim_points.csv"


class TrimError(DeckError):
    """The trim cannot land a code, so no figure is valid."""


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def _sign(value):
    return (value > 0) - (value < 0)


def _check_code(code):
    try:
        check_code(code)
    except DeckError as error:
        raise TrimError(str(error)) from None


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


def transient_frequency_hz(code, header, netlist, folder):
    run = Path(folder) / f"code_{code:02d}"
    run_spice(deck_text(TRAN_DECK, header, netlist, code), run)
    f_hz = trace_frequency_hz(run / TRACE_FILE)
    print(f"trim: code {code:2d}, {f_hz / 1e6:.5f} MHz, error {error_pct_of(f_hz):+.3f} %", file=sys.stderr)
    return f_hz


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def trim(folder, header, netlist):
    """Code from the model at 27 C and 1.2 V, then the step search on transients."""
    from kaza_quad.model import model_search, write_csv
    folder = Path(folder)

    # binary search on the model
    model_code, _, table, _ = model_search(folder / "model", header, netlist)

    # transients at the code and its neighbours, and on
    frequencies = {}

    def error_at(code):
        if code not in frequencies:
            frequencies[code] = transient_frequency_hz(code, header, netlist, folder)
        return error_pct_of(frequencies[code])

    best, error, _ = step_search(model_code, error_at)
    untrimmed = error_at(RESET_CODE)
    write_csv(folder / POINTS_FILE, ("code", "transistor_hz", "model_hz"),
              [(code, frequencies[code], table[code]) for code in sorted(frequencies)])
    return {
        "freq_error_pct": error,
        "untrimmed_error_pct": untrimmed,
        "code": best,
        "model_code": model_code,
        "model_code_offset": best - model_code,
        "transient_runs": len(frequencies),
        "model_error_pct": error_pct_of(table[best]),
        "model_untrimmed_error_pct": error_pct_of(table[RESET_CODE]),
    }


USAGE = "usage: python3 -m kaza_quad.trim, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set"


def main(argv=None):
    return simulation_main("trim", USAGE, {(): trim}, argv)


if __name__ == "__main__":
    sys.exit(main())
