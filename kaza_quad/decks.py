# ------------------------------------------------------------------------------
# decks.py -- ngspice deck assembly, runs and bench entry points
# ------------------------------------------------------------------------------

import numbers
import os
import re
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

from kaza_quad.constants import CODE_MAX, CODE_MIN, ROOT, TRIM_TEMP_C, TRIM_VDD_V
from kaza_quad.measure import MeasurementError, WaveformError

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SPICE_FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                           r"|no such command|unable to open|undefined parameter|too (few|many) parameters", re.I)


class DeckError(Exception):
    """A deck cannot be assembled or its simulation failed, so no figure is valid."""


def check_code(code):
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not CODE_MIN <= code <= CODE_MAX:
        raise DeckError(f"code {code!r} lies outside {CODE_MIN} to {CODE_MAX}")


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def deck_text(bench, header, netlist, code=None, at_trim_point=True, temp_c=None, vdd_v=None):
    """A bench with the corner's header and cells, held at 27 C and 1.2 V
    unless at_trim_point is false, when it keeps the corner's own. temp_c and
    vdd_v, when given, set the temperature and supply instead."""
    lines = Path(bench).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if code is not None:
        check_code(code)
        body, count = re.subn(r"(?im)^\.param\s+code\s*=\s*\d+\s*$", f".param code = {int(code)}", body)
        if count != 1:
            raise DeckError(f"{bench} must hold exactly one '.param code = N' line")

    # The header sets the corner's own temperature and supply. The later
    # lines win in ngspice, so the trim runs at 27 C and 1.2 V at every corner.
    if at_trim_point:
        temp_c = TRIM_TEMP_C if temp_c is None else temp_c
        vdd_v = TRIM_VDD_V if vdd_v is None else vdd_v
    conditions = []
    if temp_c is not None:
        conditions.append(f".temp {float(temp_c):g}")
    if vdd_v is not None:
        conditions.append(f".param vdd={float(vdd_v):g}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *conditions, body]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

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
        raise DeckError(f"ngspice failed in {folder}: {reason}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ------------------------------------------------------------------------------
# Command bench helpers
# ------------------------------------------------------------------------------

def plain(text):
    """text with no equals sign: the bench runner reads every 'name = number'
    line as a figure, so no message may hold one."""
    return str(text).replace("=", " is ")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set")
    return value


def bench_main(name, usage, from_file, from_bench, argv=None):
    """Entry point of a command bench that can also read one waveform file.

    from_file(path) and from_bench(folder, header, netlist) return the
    figures, which are printed only when all of them are valid. A bad
    waveform file gives exit code 2, a failed measurement or run 1, and an
    unexpected crash 2.
    """
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1 or any(arg.startswith("-") for arg in args):
        print(usage, file=sys.stderr)
        return 2
    try:
        if args:
            figures = from_file(args[0])
        else:
            figures = from_bench(setting("SIGNOFF_DIR"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    except WaveformError as error:
        print(plain(f"{name}: {error}"), file=sys.stderr)
        return 2
    except (MeasurementError, DeckError) as error:
        print(plain(f"{name}: {error}"), file=sys.stderr)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(plain(f"{name}: measurement failed: {type(error).__name__}: {error}"), file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


def simulation_main(name, usage, benches, argv=None):
    """Entry point of a command bench that only simulates.

    benches maps each accepted argument tuple to the bench function, which
    takes (folder, header, netlist) and returns the figures. A failed run or
    measurement gives exit code 1 and prints no figure.
    """
    args = tuple(sys.argv[1:] if argv is None else argv)
    if args not in benches:
        print(usage, file=sys.stderr)
        return 2
    try:
        figures = benches[args](setting("SIGNOFF_DIR"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    except (DeckError, MeasurementError, WaveformError) as failure:
        print(plain(f"{name}: no figure, {failure}"), file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def print_figures(figures):
    for figure, value in figures.items():
        print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.6g}")
