# ------------------------------------------------------------------------------
# trim.py -- production trim search and its command bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from kaza_quad.constants import RESET_CODE
from kaza_quad.decks import simulation_main
from kaza_quad.model import corner_search, write_csv
from kaza_quad.search import error_pct_of, step_search
from kaza_quad.transient import transient_frequency_hz

POINTS_FILE = "trim_points.csv"


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def trim(folder, header, netlist):
    """Code from the model at 27 C and 1.2 V, then the step search on transients."""
    folder = Path(folder)

    # binary search on the model
    model_code, _, table, _ = corner_search(folder, header, netlist)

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
