# ------------------------------------------------------------------------------
# osc.py -- whole-macro oscillator bench at the trimmed code
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

from kaza_quad.constants import ROOT
from kaza_quad.decks import DeckError, bench_main, plain
from kaza_quad.measure import VCTL_BUDGETS_MV, MeasurementError, load_osc, measure_osc, measure_ready, vctl_ripple_mv
from kaza_quad.model import run_at_code

OSC_DECK      = ROOT / "benches" / "osc.sp"
COSIM_TOP     = "kq_ctrl_cosim"
COSIM_SOURCES = (ROOT / "rtl" / "kq_ctrl.sv", ROOT / "rtl" / "kq_ctrl_cosim.sv")

USAGE = """usage: python3 -m kaza_quad.osc            command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set
       python3 -m kaza_quad.osc osc.dat    figures of one waveform file (or of the osc.dat in a folder)"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def osc_figures(waves, need_ready):
    """measure_osc, then the ready figures. When ready never rises, or rises
    while disabled, its figures are left out and the others still stand."""
    figures = measure_osc(waves)
    if waves.vctl is not None:
        ripple = vctl_ripple_mv(waves.t, waves.vctl, figures["freq_mhz"] * 1e6)
        for k, value in ripple.items():
            figures[f"vctl_{k}f0_mv"] = value
        print(plain("osc: vctl ripple " + ", ".join(f"{ripple[k]:.3g} mV at {k} f0 (budget {VCTL_BUDGETS_MV[k]:g} mV)"
                                                     for k in ripple)), file=sys.stderr)
    if waves.ready is None and not need_ready:
        return figures
    try:
        figures.update(measure_ready(waves))
    except MeasurementError as error:
        print(plain(f"osc: {error}"), file=sys.stderr)
    return figures


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def compile_logic(folder):
    """kq_ctrl for d_cosim, compiled into the folder that the deck runs in."""
    if shutil.which("iverilog") is None:
        raise DeckError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(folder / f"{COSIM_TOP}.vvp"), *map(str, COSIM_SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise DeckError(f"iverilog failed on {COSIM_TOP}: {(done.stdout + done.stderr).strip()[:160]}")


def run_bench(folder, header, netlist):
    """The whole macro at the corner, at the code that its production trim gives."""
    compile_logic(Path(folder) / OSC_DECK.stem)

    # Code 28 runs near 0.85 MHz at ss, too slow for the nine-cycle gate, so
    # every corner runs at its own trimmed code.
    code, printed = run_at_code(OSC_DECK, folder, header, netlist)
    figures = {"code": code}
    figures.update(printed)
    figures.update(osc_figures(load_osc(Path(folder) / OSC_DECK.stem / "osc.dat"), need_ready=True))
    return figures


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    return bench_main("osc", USAGE, lambda path: osc_figures(load_osc(Path(path)), need_ready=False), run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
