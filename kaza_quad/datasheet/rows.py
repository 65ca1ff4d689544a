# ------------------------------------------------------------------------------
# rows.py -- limits, units and the worst figure of each row
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from kaza_quad.datasheet.inputs import BENCH_SOURCES, Config, bench_log, printed_figures, run_folders, source_of

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

UNIT_SUFFIXES = {
    "pct": "%", "us": "us", "ns": "ns", "ms": "ms", "hz": "Hz", "mhz": "MHz", "deg": "deg", "dbc": "dBc",
    "db": "dB", "ma": "mA", "ua": "uA", "na": "nA", "ohm": "Ohm", "um2": "um2", "ff": "fF", "v": "V",
}

# The agreement compares the model with the whole macro's transistors
FIGURE_SOURCES = {"model.freq_agreement_pct": "model against extracted core, other blocks schematic"}


# ------------------------------------------------------------------------------
# Numbers and words
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return "not run"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def cell_text(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, (int, float)):
        return number(float(value)) if math.isfinite(value) else str(value)
    if isinstance(value, list):
        return ", ".join(cell_text(item) for item in value)
    return str(value)


def words(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def unit_of(name):
    return UNIT_SUFFIXES.get(name.rsplit("_", 1)[-1].lower(), "") if "_" in name else ""


def at_text(at):
    """{temp = 27, vdd = 1.2} as '27 C and 1.2 V'."""
    units = {"temp": "C", "vdd": "V"}
    parts = []
    for key, value in at.items():
        values = value if isinstance(value, list) else [value]
        parts.append(" or ".join(f"{number(item)} {units.get(key, key)}" for item in values))
    return words(parts)


def conditions(where):
    """'ss temp=27 vdd=1.2' as 'ss (27 C, 1.2 V)'; samples are counted apart."""
    corner, *rest = where.split()
    found = []
    for token in rest:
        key, _, value = token.partition("=")
        if key == "temp" and value:
            found.append(f"{value} C")
        elif key == "vdd" and value:
            found.append(f"{value} V")
        elif value:
            found.append(f"{key} {value}")
    return f"{corner} ({', '.join(found)})" if found else corner


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return "no limit"


def badness(row, value):
    """How far a value lies beyond the row's limits, so the worst is the largest."""
    terms = []
    if row.get("max") is not None:
        terms.append(value - row["max"])
    if row.get("min") is not None:
        terms.append(row["min"] - value)
    return max(terms) if terms else abs(value)


def meets(row, value):
    return ((row.get("min") is None or value >= row["min"])
            and (row.get("max") is None or value <= row["max"]))


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    row: dict
    config: Config
    corner: str
    where: str = ""
    value: float = None
    unit: str = ""
    source: str = ""
    samples: int = 0

    @property
    def stretch(self):
        return bool(self.row.get("stretch"))

    @property
    def status(self):
        if self.value is None:
            text = "not run"
        elif self.row.get("min") is None and self.row.get("max") is None:
            text = "reported"
        else:
            text = "met" if meets(self.row, self.value) else "missed"
        return f"{text} (stretch)" if self.stretch else text

    @property
    def missed(self):
        return self.value is None or not self.status.startswith(("met", "reported"))

    @property
    def figure(self):
        if self.value is None:
            return "not run"
        text = number(self.value)
        return f"{text} (worst of {self.samples} samples)" if self.samples > 1 and self.row.get("samples") else text


def judged_corners(config, row):
    return row.get("corners") or [corner["name"] for corner in config.corners]


def judge(config, row):
    """One cell per judged corner, holding the worst value seen there."""
    bench = row["figure"].split(".")[0]
    cells = []
    for corner in judged_corners(config, row):
        records = [value for value in config.values if value.row == row["name"] and value.corner == corner]
        cell = Cell(row, config, corner, unit=row.get("unit", ""))
        if records:
            worst = max(records, key=lambda record: badness(row, record.value))
            cell.where = conditions(worst.where)
            cell.value = worst.value
            cell.unit = worst.unit or cell.unit
            cell.samples = len(records)
            cell.source = FIGURE_SOURCES.get(row["figure"]) or source_of(config, bench, corner, worst.netlist)
        cells.append(cell)
    return cells


def figure_values(config, figure):
    """{corner: (value, source)} of a BENCH.NAME figure, from its row or from the bench logs."""
    bench, _, name = figure.partition(".")
    found = {}
    rows = [row for row in config.rows if row["figure"] == figure]
    if rows:
        for cell in judge(config, rows[0]):
            if cell.value is not None:
                found[cell.corner] = (cell.value, cell.source)
        return found
    for corner in (corner["name"] for corner in config.corners):
        printed = []
        for folder in run_folders(config, bench, corner):
            log = bench_log(folder)
            if log is not None:
                printed += printed_figures(log).get(name, [])
        if printed:
            source = FIGURE_SOURCES.get(figure) or BENCH_SOURCES.get(bench) or source_of(config, bench, corner, "schematic")
            found[corner] = (printed[-1], source)
    return found
