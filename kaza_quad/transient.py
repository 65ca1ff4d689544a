# ------------------------------------------------------------------------------
# transient.py -- trim transient and its counted frequency
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from kaza_quad.constants import ROOT
from kaza_quad.decks import deck_text, run_spice
from kaza_quad.measure import (AMP_TARGET_A, MIN_CYCLES, SETTLED_SPAN_S, MeasurementError, amp_ua,
                               count_frequency, load_columns, whole_cycles)
from kaza_quad.search import error_pct_of

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

COUNT_CYCLES = 20
TRAN_DECK    = ROOT / "benches" / "trim_tran.sp"
TRACE_FILE   = "trim_iout.dat"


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


def transistor_frequency(folder, header, netlist, code, temp_c=None, vdd_v=None):
    """Whole-macro transient at code, at the corner's own conditions unless given."""
    at_trim_point = temp_c is not None
    run_spice(deck_text(TRAN_DECK, header, netlist, code, at_trim_point=at_trim_point, temp_c=temp_c, vdd_v=vdd_v),
              folder)
    return trace_frequency_hz(Path(folder) / TRACE_FILE)
