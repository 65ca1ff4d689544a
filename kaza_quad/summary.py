# ------------------------------------------------------------------------------
# summary.py -- what a make target runs, and its main figures
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from kaza_quad.constants import ROOT
from kaza_quad.datasheet.rows import limit_text, unit_of
from kaza_quad.decks import FIGURE

LIMITS = ROOT / "signoff" / "kaza_quad.limits.toml"

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Minutes of one run at tt on an idle machine (design notes, entries 33 and
# 34). Each bench runs one process at a time, and the other corners take
# about as long.

BENCHES = {
    "osc": ("the model search for the trim code, then one 181 us transient of the whole macro "
            "(extracted core, kq_ctrl with its clock, both enables)", 6),
    "model_fit": ("block simulations of the extracted core at 27 C and 1.2 V over 32 codes, "
                  "the fit of both sections and the OpenVAF compile", 1.5),
}

# Main figures of each bench: figure, label
MAIN_FIGURES = {
    "osc": (
        ("freq_mhz",       "frequency"),
        ("amp_i_ua",       "I amplitude"),
        ("amp_q_ua",       "Q amplitude"),
        ("amp_match_pct",  "I-to-Q amplitude match"),
        ("thd_dbc",        "THD, worse of I and Q"),
        ("iq_phase_deg",   "I-to-Q angle"),
        ("idd_ma",         "supply current"),
        ("startup_us",     "start-up to 90 %"),
        ("env_ripple_pct", "envelope ripple"),
    ),
}

# Fitted parameters of one section: unit and meaning
SECTION_PARAMETERS = {
    "k":    ("A/A", "current gain of the pair into the next input"),
    "tau":  ("s",   "time constant of the pair's pole"),
    "tn":   ("s",   "time constant of the n mirror's pole"),
    "go":   ("S",   "output conductance of the pair, against the next input's impedance"),
    "coff": ("F",   "capacitance to ground of each open bank unit"),
    "rf":   ("Ohm", "series resistance of the FVF inputs"),
    "lf":   ("H",   "series inductance of the FVF inputs"),
    "r":    ("Ohm", "section resistor R, from the lone resistor's operating point"),
    "c0":   ("F",   "bank capacitance at code 0, fixed C included"),
}
MODEL_FIGURES = {
    "fit_residual_pct":   ("%", "rms misfit of transfers and impedances over the fit codes"),
    "fit_zero_phase_pct": ("%", "worst zero-phase frequency error against the block simulation"),
    "vctl_one":           ("V", "vctl at unity loop gain, from the block simulation"),
}


class SummaryError(Exception):
    """A run's log or the limits cannot be read."""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def printed_figures(path):
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SummaryError(f"{path}: no figure printed")
    return figures


def rows_of(bench, corner, limits=LIMITS):
    """{figure: [row, ...]} of the rows judged on bench at corner."""
    with open(limits, "rb") as handle:
        spec = tomllib.load(handle).get("spec", [])
    found = {}
    for row in spec:
        name, _, figure = row["figure"].partition(".")
        if name == bench and corner in row.get("corners", [corner]):
            found.setdefault(figure, []).append(row)
    return found


def aligned(header, rows):
    widths = [max(len(str(line[i])) for line in [header, *rows]) for i in range(len(header))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header, ["-" * width for width in widths], *rows])


# ------------------------------------------------------------------------------
# Before and after a run
# ------------------------------------------------------------------------------

def plan(bench, corner):
    what, minutes = BENCHES[bench]
    return (f"{bench} at {corner}: {what}. At tt this takes about {minutes:g} minutes. "
            f"The figures follow when it ends.")


def figure_table(bench, corner, log, limits=LIMITS):
    figures = printed_figures(log)
    rows = rows_of(bench, corner, limits)
    lines = []
    for figure, label in MAIN_FIGURES[bench]:
        if figure not in figures:
            raise SummaryError(f"{log}: no {figure} printed")
        judged = rows.get(figure, [])
        limit = "; ".join(f"{limit_text(row)} ({row['name']}{', stretch' if row.get('stretch') else ''})"
                          for row in judged) or "no row"
        lines.append([label, f"{figures[figure]:.{5 if figure == 'freq_mhz' else 4}g}", unit_of(figure), limit])
    return aligned(["Figure", "Value", "Unit", "Limit (row)"], lines)


def parameter_table(log):
    figures = printed_figures(log)
    lines = []
    for figure, (unit, meaning) in MODEL_FIGURES.items():
        if figure not in figures:
            raise SummaryError(f"{log}: no {figure} printed")
        lines.append([figure, f"{figures[figure]:.5g}", unit, meaning])
    for name, value in figures.items():
        match = re.fullmatch(r"([ab])_(\w+)", name)
        if not match:
            continue
        section, key = match.groups()
        if key in SECTION_PARAMETERS:
            unit, meaning = SECTION_PARAMETERS[key]
        elif re.fullmatch(r"cb[0-5]", key):
            unit, meaning = "F", f"bank weight of code bit {key[2]}"
        elif re.fullmatch(r"x[0-5][0-5]", key):
            unit, meaning = "F", f"coupling of bits {key[1]} and {key[2]}, while exactly one is on"
        else:
            raise SummaryError(f"{log}: {name} is no known model parameter")
        lines.append([name, f"{value:.5g}", unit, f"section {section.upper()}, {meaning}"])
    return aligned(["Parameter", "Value", "Unit", "Meaning"], lines), len(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaza_quad.summary",
                                     description="Say what a bench runs, or print its main figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--log", help="the run's command.log; without it, what the run does")
    args = parser.parse_args(argv)
    if args.log is None:
        print(plan(args.bench, args.corner))
        return 0
    try:
        if args.bench == "model_fit":
            text, count = parameter_table(args.log)
            print(f"The fit at {args.corner} gave these {count} figures (from {args.log}):\n\n{text}")
        else:
            text = figure_table(args.bench, args.corner, args.log)
            print(f"{args.bench} at {args.corner} gave these main figures (from {args.log}):\n\n{text}")
    except (SummaryError, OSError) as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
