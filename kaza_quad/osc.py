# ------------------------------------------------------------------------------
# osc.py -- whole-macro oscillator bench at the trimmed code
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from kaza_quad.decks import ROOT, bench_main, run_at_code
from kaza_quad.measure import load_osc, measure_osc

OSC_DECK = ROOT / "benches" / "osc.sp"

USAGE = """usage: python3 -m kaza_quad.osc            command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set
       python3 -m kaza_quad.osc osc.dat    figures of one waveform file (or of the osc.dat in a folder)"""


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def run_bench(folder, header, netlist):
    """The whole macro at the corner, at the code that its production trim gives."""
    # Code 28 runs near 0.85 MHz at ss, too slow for the nine-cycle gate, so
    # every corner runs at its own trimmed code.
    code, printed = run_at_code(OSC_DECK, folder, header, netlist)
    figures = {"code": code}
    figures.update(printed)
    figures.update(measure_osc(load_osc(Path(folder) / OSC_DECK.stem / "osc.dat")))
    return figures


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    return bench_main("osc", USAGE, lambda path: measure_osc(load_osc(Path(path))), run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
