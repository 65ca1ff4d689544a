# ------------------------------------------------------------------------------
# osc.py -- whole-macro oscillator bench at the trimmed code
# ------------------------------------------------------------------------------

import sys
import traceback
from pathlib import Path

from kaza_quad.measure import MeasurementError, WaveformError, load_osc, measure_osc
from kaza_quad.decks import ROOT, DeckError, plain, run_at_code, setting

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
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1 or any(arg.startswith("-") for arg in args):
        print(USAGE, file=sys.stderr)
        return 2

    # figures, printed only when all of them are valid
    try:
        if args:
            figures = measure_osc(load_osc(Path(args[0])))
        else:
            figures = run_bench(setting("SIGNOFF_DIR"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    except WaveformError as error:
        print(plain(f"osc: {error}"), file=sys.stderr)
        return 2
    except (MeasurementError, DeckError) as error:
        print(plain(f"osc: {error}"), file=sys.stderr)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(plain(f"osc: measurement failed: {type(error).__name__}: {error}"), file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
