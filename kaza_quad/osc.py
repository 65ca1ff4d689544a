# ------------------------------------------------------------------------------
# osc.py -- figures of the whole-macro oscillator bench
# ------------------------------------------------------------------------------

import os
import sys
import traceback
from pathlib import Path

from kaza_quad.measure import MeasurementError, WaveformError, load_osc, measure_osc

USAGE = "usage: python3 -m kaza_quad.osc [osc.dat or its folder], default $SIGNOFF_DIR/osc.dat"


def _plain(text):
    # The bench runner reads every 'name = number' line as a figure, so a
    # message must never hold an equals sign.
    return str(text).replace("=", " is ")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1 or any(arg.startswith("-") for arg in args):
        print(USAGE, file=sys.stderr)
        return 2

    # waveform file
    if args:
        path = Path(args[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "osc.dat"
    else:
        print("osc: no waveform file given and SIGNOFF_DIR is not set", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2

    # figures, printed only when all of them are valid
    figures = {}
    try:
        figures = measure_osc(load_osc(path))
    except WaveformError as error:
        print(_plain(f"osc: {error}"), file=sys.stderr)
        return 2
    except MeasurementError as error:
        print(_plain(f"osc: {error}"), file=sys.stderr)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(_plain(f"osc: measurement failed: {type(error).__name__}: {error}"), file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
