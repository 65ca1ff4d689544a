# ------------------------------------------------------------------------------
# datasheet.py -- datasheet and plots from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kaza_quad.decks import FIGURE
from kaza_quad.measure import REFERENCE_CLOCK_HZ, resample
from kaza_quad.trim import TARGET_HZ

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CONFIGS          = ("kaza_quad", "kq_core")
MAIN_CONFIG      = "kaza_quad"
CORE_CONFIG      = "kq_core"
DATASHEET        = "datasheet.md"
LAYOUT_PICTURE   = "doc/kq_core_layout.png"
CTRL_RTL         = "rtl/kq_ctrl.sv"
GENERATOR        = "make datasheet (python3 -m kaza_quad.datasheet)"
PLOT_CORNER      = "tt"

RESET_EN         = 0

SPECTRUM_SPAN_S  = 20e-6
MIN_SPECTRUM_S   = 10e-6
SPECTRUM_TOP_HZ  = 8e6
ZOOM_SPAN_S      = 3e-6
BAND_SPAN_S      = 1.5e-6
PLOT_DPI         = 80

PLOTS = {
    "osc":       "datasheet_osc.png",
    "spectrum":  "datasheet_spectrum.png",
    "freq_code": "datasheet_freq_code.png",
    "freq_temp": "datasheet_freq_temp.png",
}

UNIT_SUFFIXES = {
    "pct": "%", "us": "us", "ns": "ns", "ms": "ms", "hz": "Hz", "mhz": "MHz", "deg": "deg", "dbc": "dBc",
    "db": "dB", "ma": "mA", "ua": "uA", "na": "nA", "ohm": "Ohm", "um2": "um2", "ff": "fF", "v": "V",
}

# Benches whose figures do not come from a transistor netlist
BENCH_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed gate netlist"}

# The agreement compares the model with the whole macro's transistors
FIGURE_SOURCES = {"model.freq_agreement_pct": "model against extracted core, other blocks schematic"}
CORE_EXTRACTED = "extracted core, other blocks schematic"
EXTRACTED_CELL = re.compile(r"^\*\s*\S+, extracted\b", re.M)
TRIM_LINE = re.compile(r"^trim: code\s+(\d+), ([0-9.]+) MHz, error ([-+0-9.]+) %\s*$", re.M)


class DatasheetError(Exception):
    """An input of the datasheet is missing, unreadable or inconsistent."""


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file ({what})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None


def read_report(path):
    report = read_json(path, "signoff report")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    for key, kind in (("version", str), ("name", str), ("verdict", str), ("figures", dict),
                      ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: not a signoff report, '{key}' is missing or malformed")
    return report


@dataclass
class Value:
    row: str
    where: str
    corner: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Every record of a signoff spec/values.csv."""
    path = Path(path)
    text = read_text(path, "signoff figures")
    reader = csv.DictReader(text.splitlines())
    needed = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames is None or reader.fieldnames != needed:
        raise DatasheetError(f"{path} line 1: expected the header {','.join(needed)}, found {','.join(reader.fieldnames or [])!r}")
    values = []
    for record in reader:
        line = reader.line_num
        if None in record or None in record.values():
            raise DatasheetError(f"{path} line {line}: {len(needed)} fields expected")
        if not record["row"] or not record["where"].split():
            raise DatasheetError(f"{path} line {line}: row or corner is empty")
        try:
            value = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path} line {line}: row {record['row']} has no number ({record['value']!r})") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {line}: row {record['row']} is not finite")
        values.append(Value(record["row"], record["where"], record["where"].split()[0], value,
                            record["unit"], record["netlist"]))
    return values


def read_pending(path):
    """(key, reason) for each row of signoff/pending."""
    rows = []
    for number, line in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path} line {number}: a key and its reason expected")
        rows.append((parts[0], parts[1].strip()))
    return rows


def read_columns(path, required, optional=(), min_rows=2):
    """Named numeric columns of a CSV file or of an ngspice wrdata file.

    Names are matched without case and without a v(...) wrapper. A required
    column that is absent fails, an optional one is left out.
    """
    path = Path(path)
    text = read_text(path, "plot data")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty file")

    def split(line):
        return [field.strip() for field in line.split(",")] if "," in line else line.split()

    number, header = lines[0][0], split(lines[0][1])
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header]
    missing = [name for name in required if name not in names]
    if missing:
        raise DatasheetError(f"{path} line {number}: no column {', '.join(missing)} in {' '.join(header)!r}")

    rows = []
    for number, line in lines[1:]:
        fields = split(line)
        if len(fields) != len(names):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: non-numeric field in {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise DatasheetError(f"{path}: {len(rows)} rows, at least {min_rows} expected")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not finite")
    return {name: data[:, names.index(name)] for name in (*required, *optional) if name in names}


def read_model_params(path):
    """{condition: {parameter: value}} and the top-level entries that are not conditions."""
    params = read_json(path, "fitted model parameters")
    if not isinstance(params, dict) or not params:
        raise DatasheetError(f"{path}: expected a mapping of conditions to fitted parameters")
    conditions = {key: flatten(value) for key, value in params.items() if isinstance(value, dict)}
    others = {key: value for key, value in params.items() if not isinstance(value, dict)}
    if not conditions:
        raise DatasheetError(f"{path}: no condition holds fitted parameters")
    return conditions, others


def flatten(mapping, prefix=""):
    """Nested parameters as one level, named outer.inner."""
    flat = {}
    for key, value in mapping.items():
        if isinstance(value, dict):
            flat.update(flatten(value, f"{prefix}{key}."))
        else:
            flat[f"{prefix}{key}"] = value
    return flat


def printed_figures(path):
    """'name = number' lines of a bench log, each name with every value it was printed with."""
    figures = {}
    for line in read_text(path, "bench log").splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


# ------------------------------------------------------------------------------
# Configurations and runs
# ------------------------------------------------------------------------------

@dataclass
class Config:
    name: str
    path: Path
    corners: list
    rows: list
    benches: dict
    own_rows: set
    run: Path = None
    report: dict = None
    values: list = field(default_factory=list)
    extracted: dict = field(default_factory=dict)

    @property
    def command(self):
        return f"signoff run signoff/{self.name}.toml"

    @property
    def spec_dir(self):
        return self.run / "spec"


def load_config(root, name):
    path = Path(root) / "signoff" / f"{name}.toml"
    own = read_toml(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, rows = [], []
    for include in includes:
        limits = read_toml(Path(root) / include)
        corners += limits.get("corner", [])
        rows += limits.get("spec", [])
    corners += own.get("corner", [])
    rows += own.get("spec", [])
    if not corners:
        raise DatasheetError(f"{path}: no corner in the configuration or its limits")
    for corner in corners:
        if not {"name", "vdd", "temp"} <= set(corner):
            raise DatasheetError(f"{path}: a corner without a name, vdd or temp")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row without a name or figure")
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    return Config(name, path, corners, rows, benches, {row["name"] for row in own.get("spec", [])})


def attach_run(config, build):
    config.run = Path(build) / config.name
    config.report = read_report(config.run / "report.json")
    if config.report["name"] != config.name:
        raise DatasheetError(f"{config.run / 'report.json'}: a report of {config.report['name']}, not of {config.name}")
    config.values = read_values(config.spec_dir / "values.csv")


def run_folders(config, bench, corner):
    """Run folders of a bench at a corner, named CORNER or CORNER_..."""
    folder = config.spec_dir / bench
    if not folder.is_dir():
        return []
    return sorted(path for path in folder.iterdir()
                  if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))


def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def holds_extracted(config, bench, corner):
    key = (bench, corner)
    if key not in config.extracted:
        config.extracted[key] = any(
            (folder / "cells.spice").is_file() and EXTRACTED_CELL.search(read_text(folder / "cells.spice", "bench cells"))
            for folder in run_folders(config, bench, corner))
    return config.extracted[key]


def source_of(config, bench, corner, netlist):
    """Model, schematic or extracted, for a figure of a bench at a corner."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if netlist == "layout":
        return "extracted"
    if netlist == "schematic" and holds_extracted(config, bench, corner):
        return CORE_EXTRACTED
    return netlist


# ------------------------------------------------------------------------------
# Judging rows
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


def unit_of(name):
    return UNIT_SUFFIXES.get(name.rsplit("_", 1)[-1].lower(), "") if "_" in name else ""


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
    words = []
    for token in rest:
        key, _, value = token.partition("=")
        if key == "temp" and value:
            words.append(f"{value} C")
        elif key == "vdd" and value:
            words.append(f"{value} V")
        elif value:
            words.append(f"{key} {value}")
    return f"{corner} ({', '.join(words)})" if words else corner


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


def pending_reason(pending, key):
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Description": f"generated by {GENERATOR}"})
    pyplot().close(figure)


def read_osc(path):
    columns = read_columns(path, ("time", "iout", "qout"), ("ven", "en", "ready", "vready"), min_rows=100)
    if np.any(np.diff(columns["time"]) <= 0):
        raise DatasheetError(f"{path}: time does not increase")

    # benches/osc.sp writes the node voltages as ven and vready
    if "vready" in columns:
        columns.setdefault("ready", columns.pop("vready"))
    return columns


def band(t, x, span=BAND_SPAN_S):
    """Least and greatest value of x in spans of time longer than one cycle."""
    bins = max(int((t[-1] - t[0]) / span), 1)
    edges = np.linspace(t[0], t[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, bins - 1)
    low = np.full(bins, np.inf)
    high = np.full(bins, -np.inf)
    np.minimum.at(low, index, x)
    np.maximum.at(high, index, x)
    keep = np.isfinite(low)
    return 0.5 * (edges[:-1] + edges[1:])[keep], low[keep], high[keep]


def plot_osc(columns, path):
    plt = pyplot()
    t = columns["time"]
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(7.0, 5.0))

    # whole record as min-max bands, with the logic levels
    for name, color in (("iout", "tab:blue"), ("qout", "tab:orange")):
        centres, low, high = band(t, columns[name])
        whole.fill_between(centres * 1e6, low * 1e6, high * 1e6, color=color, alpha=0.5, lw=0, label=name)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("current (uA)")
    logic = whole.twinx()
    enable = columns.get("ven", columns.get("en"))
    if enable is not None:
        logic.plot(t * 1e6, enable, lw=1.0, color="tab:green", label="en")
    if "ready" in columns:
        logic.plot(t * 1e6, columns["ready"], lw=1.0, color="tab:red", label="ready")
    logic.set_ylabel("logic (V)")
    lines = whole.get_legend_handles_labels()
    extra = logic.get_legend_handles_labels()
    whole.legend(lines[0] + extra[0], lines[1] + extra[1], loc="lower center", bbox_to_anchor=(0.5, 1.0),
                 fontsize=7, ncol=4, frameon=False)

    # last cycles, to show the quadrature
    last = t >= t[-1] - ZOOM_SPAN_S
    zoom.plot(t[last] * 1e6, columns["iout"][last] * 1e6, color="tab:blue", label="iout (I)")
    zoom.plot(t[last] * 1e6, columns["qout"][last] * 1e6, color="tab:orange", label="qout (Q)")
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("current (uA)")
    zoom.legend(loc="lower left", fontsize=7, ncol=2)
    for axes in (whole, zoom):
        axes.grid(alpha=0.3)
    save(figure, path)


def spectrum(t, x, span=SPECTRUM_SPAN_S):
    """Hann-windowed spectrum in dBc over whole cycles at the end of the record."""
    span = min(span, t[-1] - t[0])
    if span < MIN_SPECTRUM_S:
        raise DatasheetError(f"the record spans {span * 1e6:.3g} us, {MIN_SPECTRUM_S * 1e6:g} us of settled output needed")

    # whole cycles, from the mean crossings
    late = t >= t[-1] - span
    level = np.mean(x[late])
    rising = np.flatnonzero((x[late][:-1] < level) & (x[late][1:] >= level))
    if len(rising) < 3:
        raise DatasheetError(f"fewer than three cycles in the last {span * 1e6:.3g} us")
    times = t[late][rising]
    f_hz = (len(times) - 1) / (times[-1] - times[0])
    cycles = int(math.floor(span * f_hz))
    length = cycles / f_hz

    # coherent grid, so the fundamental sits in bin `cycles`
    points = cycles * 64
    grid = t[-1] - length + np.arange(points) * (length / points)
    samples = resample(t, x, grid)
    window = np.hanning(points)
    magnitude = np.abs(np.fft.rfft((samples - np.mean(samples)) * window))
    frequency = np.fft.rfftfreq(points, length / points)
    carrier = magnitude[cycles]
    if carrier <= 0:
        raise DatasheetError("no fundamental in the spectrum")
    return frequency, 20 * np.log10(np.maximum(magnitude / carrier, 1e-12)), length


def plot_spectrum(columns, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.0, 3.2))
    length = None
    for name, color in (("iout", "tab:blue"), ("qout", "tab:orange")):
        frequency, level, length = spectrum(columns["time"], columns[name])
        keep = frequency <= SPECTRUM_TOP_HZ
        axes.plot(frequency[keep] / 1e6, level[keep], lw=0.8, color=color, label=name)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-120, 5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)
    return length


def plot_freq_code(model, points, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    order = np.argsort(model["code"])
    axes.plot(model["code"][order], model["model_hz"][order] / 1e6, color="tab:blue", label="model")
    axes.plot(points["code"], points["transistor_hz"] / 1e6, "o", color="tab:red", label="transistors")
    axes.axhline(TARGET_HZ / 1e6, color="gray", lw=0.8, ls=":")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def plot_freq_temp(columns, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    order = np.argsort(columns["temp_c"])
    axes.plot(columns["temp_c"][order], columns["model_hz"][order] / 1e6, "o-", color="tab:blue", label="model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# ------------------------------------------------------------------------------
# Markdown helpers
# ------------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def words(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def sentence(text):
    text = text.strip().rstrip(".")
    return text[:1].upper() + text[1:] + "."


def readme_section(readme, title):
    """Body of a '## N Title' section of the README."""
    match = re.search(rf"^## \d+ {re.escape(title)}\s*$(.*?)(?=^## |\Z)", readme, re.M | re.S)
    if not match:
        raise DatasheetError(f"README.md: no section '{title}'")
    return match.group(1)


def readme_diagram(readme):
    match = re.search(r"^```\s*$(.*?)^```\s*$", readme_section(readme, "Block diagram"), re.M | re.S)
    if not match:
        raise DatasheetError("README.md: the block diagram section holds no diagram")
    return match.group(1).strip("\n")


def readme_table(readme, title):
    lines = [line for line in readme_section(readme, title).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"README.md: the section '{title}' holds no table")
    return "\n".join(lines)


def readme_area(readme):
    match = re.search(r"\(kq_core\.area_um2\) is ([0-9.]+) um2", readme)
    return float(match.group(1)) if match else None


# ------------------------------------------------------------------------------
# Datasheet sections
# ------------------------------------------------------------------------------

class Datasheet:
    def __init__(self, root, build, out):
        self.root = Path(root)
        self.build = Path(build)
        self.out = Path(out)
        self.readme = read_text(self.root / "README.md", "project README")
        self.pending = read_pending(self.root / "signoff" / "pending")
        self.configs = {name: load_config(self.root, name) for name in CONFIGS}
        for config in self.configs.values():
            attach_run(config, self.build)
        self.main = self.configs[MAIN_CONFIG]
        self.core = self.configs[CORE_CONFIG]
        self.cells = {(config.name, row["name"]): judge(config, row)
                      for config in self.configs.values() for row in config.rows}
        self.figure_count = 0
        self.plots = {}

    def build_label(self):
        try:
            return str(self.build.resolve().relative_to(self.root.resolve()))
        except ValueError:
            return str(self.build)

    def run_folder_label(self, config, path):
        return f"{config.name}/{path.relative_to(config.run).as_posix()}"

    def caption(self, text, config, source):
        self.figure_count += 1
        return (f"*Figure {self.figure_count}. {sentence(text)} Plotted by `make datasheet` from `{config.command}` "
                f"({source}).*")

    def picture(self, key, title, text, config, source):
        name = PLOTS[key]
        return f"![{title}]({name})\n\n" + self.caption(text, config, source)

    # 1 Description

    def description(self):
        rows = len(self.main.rows) + len(self.core.rows)
        return "\n".join([
            "## 1 Description",
            "",
            f"kaza-quad is a trimmed {TARGET_HZ / 1e6:.3f} MHz quadrature sine oscillator hard macro on IHP SG13G2. "
            "Its loop is two first-order CDTA allpass sections, one taken at its non-inverting output and one at its "
            "inverting output, so the loop has positive feedback at f0 and negative feedback at DC. Flipped-voltage-"
            "follower current mirrors hold each section's p and n inputs at a low impedance, and a degenerated "
            "transconductance pair turns their current difference back into output currents. An amplitude loop of a "
            "full-wave peak detector and an integrating OTA sets the tail current of both pairs. One 6-bit binary "
            "cap_cmim bank per section, driven by one code, trims the frequency, which falls as the code rises. "
            "The I output leads the Q output by a quarter period.",
            "",
            "The block diagram of the macro is shown below.",
            "",
            "```",
            readme_diagram(self.readme),
            "```",
            "",
            f"Every figure in this datasheet is taken from the sign-off runs in {self.build_label()}, and each names "
            f"the netlist that produced it. The {rows} rows of section 4 are judged there. The runs and their inputs "
            "are listed in section 10.",
        ])

    # 2 Pins

    def pins(self):
        return "\n".join([
            "## 2 Pins",
            "",
            "The macro's pins are listed below.",
            "",
            readme_table(self.readme, "Pins"),
        ])

    # 3 Operating conditions

    def operating_conditions(self):
        corners = self.main.corners
        rows = [[corner["name"], corner.get("process", ""), number(corner["vdd"]), number(corner["temp"]),
                 corner.get("res", "typical"), corner.get("cap", "typical"), corner.get("hbt", "typical")]
                for corner in corners]
        supply = sorted(corner["vdd"] for corner in corners)
        temps = sorted(corner["temp"] for corner in corners)
        lines = [
            "## 3 Operating conditions",
            "",
            f"The macro operates from {number(supply[0])} to {number(supply[-1])} V over {number(temps[0])} to "
            f"{number(temps[-1])} C. Every row is judged at the corners in the table below, which are the "
            "specification's.",
            "",
            table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors", "Bipolars"], rows),
        ]
        core_names = [corner["name"] for corner in self.core.corners]
        if self.core.corners != corners:
            lines += ["", f"The core alone is judged at {words(core_names)}, with the conditions of its own limits."]
        fixed = {}
        for row in self.main.rows:
            if row.get("at"):
                fixed.setdefault(at_text(row["at"]), []).append(row["name"])
        for at, names in fixed.items():
            subject = f"The rows {words(names)} are" if len(names) > 1 else f"The row {names[0]} is"
            lines += ["", f"{subject} judged at {at} at the process of each corner."]
        return "\n".join(lines)

    # 4 Electrical characteristics

    def characteristics(self):
        rows = []
        fewer = []
        for config in self.configs.values():
            for row in config.rows:
                for index, cell in enumerate(self.cells[(config.name, row["name"])]):
                    about = row.get("about", "")
                    name = (f"`{row['name']}`<br>{about}" if about else f"`{row['name']}`") if index == 0 else ""
                    rows.append([name, cell.where or cell.corner,
                                 limit_text(row), cell.figure, cell.unit, cell.source or "not run", cell.status,
                                 config.name])
                if row.get("corners") and len(row["corners"]) < len(config.corners):
                    fewer.append([row["name"], words(row["corners"]), row.get("reason", "none given")])
        own = sorted(name for config in self.configs.values() for name in config.own_rows)
        origin = (f"The limits are the specification's, except those of {words(own)}, which are the project's own."
                  if own else "The limits are the specification's.")
        lines = [
            "## 4 Electrical characteristics",
            "",
            "The table below gives every row at each corner where it is judged, with the worst figure seen there. "
            f"{origin} Source names the netlist that produced the figure, and "
            "Run the configuration whose sign-off run judged it (section 10). A figure absent from the run is "
            "marked 'not run'. Stretch rows are printed and gate nothing.",
            "",
            table(["Row", "Corner", "Limit", "Figure", "Unit", "Source", "Status", "Run"], rows),
        ]
        if fewer:
            lines += ["", "The rows below are judged at fewer corners, for the reason given in their limits.", "",
                      table(["Row", "Corners", "Reason"], fewer)]
        lines += ["", self.waveforms()]
        return "\n".join(lines)

    def plot_corner(self):
        names = [corner["name"] for corner in self.main.corners]
        return PLOT_CORNER if PLOT_CORNER in names else names[0]

    def osc_record(self):
        corner = self.plot_corner()
        folders = run_folders(self.main, "osc", corner)
        if not folders:
            return None, corner
        records = sorted(path for folder in folders for path in folder.rglob("osc.dat"))
        if not records:
            raise DatasheetError(f"{self.main.spec_dir / 'osc'}: the run at {corner} left no osc.dat")
        return records[0], corner

    def waveforms(self):
        path, corner = self.osc_record()
        lines = ["### 4.1 Waveforms", ""]
        if path is None:
            lines.append(f"The osc bench was not run at {corner}, so no waveform is shown.")
            self.plots["osc"] = self.plots["spectrum"] = None
            return "\n".join(lines)
        columns = read_osc(path)
        self.plots["osc"] = (plot_osc, columns)
        self.plots["spectrum"] = (plot_spectrum, columns)
        length = spectrum(columns["time"], columns["iout"])[2]
        label = self.run_folder_label(self.main, path)
        source = source_of(self.main, "osc", corner, "schematic")
        logic = [name for name in ("en", "ready") if name in columns or (name == "en" and "ven" in columns)]
        ready = ("The ready output of kq_ctrl is plotted with en." if "ready" in columns else
                 "The record holds no ready column, because kq_ctrl is not in this run's bench, so only en is plotted.")
        lines += [
            f"The whole macro at {corner} ({source}) is shown below from en low through two enables, with the last "
            f"cycles drawn apart. {ready}",
            "",
            self.picture("osc", f"I and Q at {corner}", f"Whole macro at {corner} with {words(['iout', 'qout', *logic])}",
                         self.main, label),
            "",
            f"The spectrum below is taken over the last {length * 1e6:.1f} us of the same record, a whole number of "
            "cycles, with a Hann window, and is given relative to the fundamental.",
            "",
            self.picture("spectrum", "spectrum of I and Q", f"spectrum of iout and qout at {corner}", self.main, label),
        ]
        return "\n".join(lines)

    # 5 Trim

    def trim(self):
        config = self.main
        trim_rows = [row for row in config.rows if row["figure"].startswith("trim.")]
        trim_at = at_text(trim_rows[0].get("at", {})) if trim_rows else ""
        corners = [corner["name"] for corner in config.corners]

        # printed figures at each corner
        printed, points, logs = {}, {}, {}
        for corner in corners:
            for folder in run_folders(config, "trim", corner):
                log = bench_log(folder)
                if log is None:
                    raise DatasheetError(f"{folder}: the trim run left no log")
                logs[corner] = folder
                for name, values in printed_figures(log).items():
                    printed.setdefault(name, {})[corner] = values[-1]
                csv_points = folder / "trim_points.csv"
                if csv_points.is_file():
                    columns = read_columns(csv_points, ("code", "transistor_hz", "model_hz"), min_rows=1)
                    points[corner] = [(int(code), f_hz, model_hz) for code, f_hz, model_hz
                                      in zip(columns["code"], columns["transistor_hz"], columns["model_hz"])]
                else:
                    points[corner] = [(int(code), float(mhz) * 1e6, None)
                                      for code, mhz, _ in TRIM_LINE.findall(read_text(log, "trim log"))]

        lines = [
            "## 5 Trim",
            "",
            f"The trim runs at {trim_at or 'the corner'} at the process of each corner. The frequency is counted "
            f"from the output's zero crossings against a {REFERENCE_CLOCK_HZ / 1e6:g} MHz reference clock. The "
            "transistors run at the searched code and its two neighbours, the search steps on one code at a time "
            "while the error keeps its sign, and the code with the smallest error is kept. "
            + ("The code is searched on the model, and model_code_offset gives how many codes the model's code lay "
               "from the best transistor code." if "model_code_offset" in printed else
               "The code is searched on the section AC zero-phase frequency of the transistors, because the model "
               "is not in this run."),
        ]
        if not logs:
            lines += ["", "The trim bench was not run."]
            self.plots["freq_code"] = None
            return "\n".join(lines)

        figure_rows = [[name] + [number(printed[name].get(corner)) for corner in corners] + [unit_of(name)]
                       for name in printed]
        figure_rows.append(["source"] + [source_of(config, "trim", corner, "schematic") if corner in logs else "not run"
                                         for corner in corners] + [""])
        lines += ["", "The trim bench printed the figures below at each corner. The last line names the netlist "
                      "of the transistor runs.", "",
                  table(["Figure", *corners, "Unit"], figure_rows)]

        run_rows = []
        for corner in corners:
            for code, f_hz, model_hz in points.get(corner, []):
                error = 100 * (f_hz / TARGET_HZ - 1)
                run_rows.append([corner, code, f"{f_hz / 1e6:.5f}",
                                 "not run" if model_hz is None else f"{model_hz / 1e6:.5f}", f"{error:+.3f}"])
        if run_rows:
            lines += ["", f"The transistor runs of the search are listed below, each with its error against "
                          f"{TARGET_HZ / 1e6:.3f} MHz.", "",
                      table(["Corner", "Code", "Transistors (MHz)", "Model (MHz)", "Error (%)"], run_rows)]

        corner = self.plot_corner()
        lines += ["", self.freq_code(corner, logs.get(corner))]
        return "\n".join(lines)

    def freq_code(self, corner, trim_folder):
        config = self.main
        model_folders = run_folders(config, "model", corner)
        if "model" not in config.benches and not model_folders:
            self.plots["freq_code"] = None
            return "The frequency against code is not plotted, because the model bench is not in this run."
        if not model_folders:
            raise DatasheetError(f"{config.spec_dir / 'model'}: no run folder at {corner}")
        model_csv = model_folders[0] / "freq_code.csv"
        model = read_columns(model_csv, ("code", "model_hz"))
        if trim_folder is None:
            raise DatasheetError(f"{config.spec_dir / 'trim'}: no run folder at {corner}")
        points = read_columns(trim_folder / "trim_points.csv", ("code", "transistor_hz", "model_hz"), min_rows=1)
        self.plots["freq_code"] = (plot_freq_code, model, points)
        source = (f"{self.run_folder_label(config, model_csv)} and "
                  f"{self.run_folder_label(config, trim_folder / 'trim_points.csv')}")
        return "\n".join([
            f"The model's frequency against code at {corner} is plotted below with the transistor runs of the search.",
            "",
            self.picture("freq_code", "frequency against code", f"frequency against trim code at {corner}, model "
                         f"line and transistor points ({source_of(config, 'trim', corner, 'schematic')})",
                         config, source),
        ])

    # 6 Control logic

    def control(self):
        rtl = self.root / CTRL_RTL
        text = read_text(rtl, "kq_ctrl RTL")
        values = {}
        for name in ("READY_CYCLES", "RESET_CODE"):
            match = re.search(rf"\b{name}\s*=\s*(?:\d+'[dD])?(\d+)", text)
            if not match:
                raise DatasheetError(f"{rtl}: no {name} parameter")
            values[name] = int(match.group(1))
        ready_cycles, reset_code = values["READY_CYCLES"], values["RESET_CODE"]
        ready_us = ready_cycles / REFERENCE_CLOCK_HZ * 1e6
        registers = [
            ["en", "register", "1", str(RESET_EN), "runs the oscillator when high"],
            ["code[5:0]", "register", "6", str(reset_code), "trim code of both sections"],
            ["wr", "input", "1", "", "write strobe, loads en and code on the rising clock edge"],
            ["rst_n", "input", "1", "", "asynchronous reset, active low, released on the clock"],
            ["ready", "output", "1", "0", "high once the amplitude has settled after an enable"],
        ]
        lines = [
            "## 6 Control logic",
            "",
            "kq_ctrl holds the enable and the trim code in one register, clocked by the microcontroller's reference "
            "clock, and drives en and code[5:0] of the analog blocks through the kit's standard-cell buffers. Its "
            "register and signals are listed below.",
            "",
            table(["Signal", "Kind", "Bits", "Reset", "Function"], registers),
            "",
            f"ready rises {ready_cycles} reference-clock cycles after the write that enables the macro, which is "
            f"{ready_us:.1f} us at the highest reference clock of {REFERENCE_CLOCK_HZ / 1e6:g} MHz. It drops on the "
            "write that disables the macro, and its count restarts when a write changes the code while the macro "
            "is enabled, because the amplitude settles again. A write that changes nothing leaves ready alone.",
        ]
        if "logic" not in self.main.benches and not (self.main.spec_dir / "logic").is_dir():
            reason = pending_reason(self.pending, "kq_ctrl")
            lines += ["", f"kq_ctrl is not in this run. {sentence(reason) if reason else ''}".rstrip()]

        figures = ["logic.failures", "logic.unknown_outputs", "flow.setup_slack_ns", "flow.hold_slack_ns",
                   "flow.violations", "osc.ready_margin_us"]
        rows = []
        for figure in figures:
            found = figure_values(self.main, figure)
            limit_rows = [row for row in self.main.rows if row["figure"] == figure]
            limit = limit_text(limit_rows[0]) if limit_rows else "no row"
            if not found:
                rows.append([figure, "", limit, "not run", unit_of(figure), "not run"])
            for corner, (value, source) in found.items():
                rows.append([figure, corner, limit, number(value), unit_of(figure), source])
        lines += ["", "The logic bench, the reset test, the flow and the whole-macro bench gave the figures below.",
                  "", table(["Figure", "Corner", "Limit", "Value", "Unit", "Source"], rows)]
        return "\n".join(lines)

    # 7 Layout

    def layout(self):
        picture = self.root / LAYOUT_PICTURE
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no such file (written by make layout)")
        report = self.core.report
        area = report["figures"].get("kq_core.area_um2")
        area_source = f"`{self.core.command}`"
        if area is None:
            area = readme_area(self.readme)
            area_source = "the kaza-quad README (section Layout)"
            if area is None:
                raise DatasheetError(f"{self.core.run / 'report.json'}: no kq_core.area_um2, and none in README.md")
        rows = []
        for name in ("drc", "lvs", "pex"):
            check = report["checks"].get(name)
            if check is None:
                rows.append([name, "not run", ""])
                continue
            for item in check.get("items", []):
                rows.append([name, item.get("status", ""), item.get("text", "")])
        link = os.path.relpath(picture, self.out).replace(os.sep, "/")
        self.figure_count += 1
        return "\n".join([
            "## 7 Layout",
            "",
            "kq_core is the drawn block. It holds sections A and B with their trim banks, drawn with the kit's "
            "PCells as mirror images about the centre line. The R segments of both sections are interleaved in one "
            "row with dummies at the ends, and the fixed C and both banks share one common-centroid array of unit "
            "capacitors inside a ring of dummies. kq_peak, kq_ota and kq_bias are simulated as schematics.",
            "",
            f"The core's area is {area:.0f} um2, from {area_source}. Its DRC, LVS and extraction in that run "
            "gave the results below.",
            "",
            table(["Check", "Status", "Result"], rows),
            "",
            f"![kq_core layout]({link})",
            "",
            f"*Figure {self.figure_count}. The kq_core layout, written by `make layout` ({LAYOUT_PICTURE}).*",
        ])

    # 8 Model

    def model(self):
        config = self.main
        corners = [corner["name"] for corner in config.corners]
        rows = []
        for figure in ("model.freq_agreement_pct", "model.temp_drift_pct"):
            found = figure_values(config, figure)
            limit_rows = [row for row in config.rows if row["figure"] == figure]
            limit = limit_text(limit_rows[0]) if limit_rows else "no row"
            sources = sorted({source for _, source in found.values()})
            rows.append([figure, limit] + [number(found[corner][0]) if corner in found else "not run"
                                           for corner in corners] + [unit_of(figure), words(sources) or "not run"])
        lines = [
            "## 8 Model",
            "",
            "The Verilog-A model holds each section as gm, R and C and the amplitude loop as one state variable. "
            "It is fitted from block simulations at the corner, and its frequency is compared with a transistor "
            "transient of the whole macro at the same code. Its agreement and its temperature drift at the trimmed "
            "code are given below.",
            "",
            table(["Figure", "Limit", *corners, "Unit", "Source"], rows),
        ]
        folders = {corner: run_folders(config, "model", corner) for corner in corners}
        if "model" not in config.benches and not any(folders.values()):
            reason = pending_reason(self.pending, "model")
            lines += ["", f"The model bench is not in this run. {sentence(reason) if reason else ''}".rstrip()]
            self.plots["freq_temp"] = None
            return "\n".join(lines)

        # fitted parameters
        missing = [corner for corner in corners if not folders[corner]]
        if missing:
            lines += ["", f"The model bench was not run at {words(missing)}."]
        for corner in corners:
            if not folders[corner]:
                continue
            path = folders[corner][0] / "model_params.json"
            fits, others = read_model_params(path)
            names = []
            for fit in fits.values():
                names += [name for name in fit if name not in names]
            param_rows = [[name] + [cell_text(fit.get(name)) for fit in fits.values()] for name in names]
            param_rows += [[key, cell_text(value)] + [""] * (len(fits) - 1) for key, value in others.items()]
            lines += ["", f"The parameters fitted at {corner} ({self.run_folder_label(config, path)}) are listed "
                          "below for each condition.", "", table(["Parameter", *fits], param_rows)]

        # drift plot
        corner = self.plot_corner()
        if not folders[corner]:
            raise DatasheetError(f"{config.spec_dir / 'model'}: no run folder at {corner}")
        path = folders[corner][0] / "freq_temp.csv"
        columns = read_columns(path, ("temp_c", "model_hz"))
        self.plots["freq_temp"] = (plot_freq_temp, columns)
        lines += ["", f"The model's frequency against temperature at the trimmed code at {corner} is plotted below.",
                  "", self.picture("freq_temp", "frequency against temperature",
                                   f"model frequency against temperature at the trimmed code at {corner}",
                                   config, self.run_folder_label(config, path))]
        return "\n".join(lines)

    # 9 Rows not met

    def not_met(self):
        rows = []
        matched = set()
        for config in self.configs.values():
            for row in config.rows:
                cells = self.cells[(config.name, row["name"])]
                if not any(cell.missed for cell in cells):
                    continue
                key = f"{config.name}:spec:{row['name']}"
                reason = None
                for pattern, text in self.pending:
                    if fnmatch.fnmatchcase(key, pattern):
                        reason = text
                        matched.add(pattern)
                        break
                measured = [cell for cell in cells if cell.value is not None]
                if measured:
                    worst = max(measured, key=lambda cell: badness(row, cell.value))
                    figure = f"{number(worst.value)} {worst.unit} at {worst.where or worst.corner}".replace("  ", " ")
                else:
                    figure = "not run"
                if reason is None:
                    reason = "stretch row, gates nothing" if row.get("stretch") else "no pending row"
                rows.append([row["name"] + (" (stretch)" if row.get("stretch") else ""), figure,
                             limit_text(row), reason])
        others = [[key, reason] for key, reason in self.pending if key not in matched]
        lines = [
            "## 9 Rows not met",
            "",
            "The rows below are missed or not run at one corner at least. Each is given with its worst figure in "
            "this run and the reason recorded for it.",
            "",
            table(["Row", "Figure", "Limit", "Reason"], rows) if rows else "Every row is met.",
        ]
        if others:
            lines += ["", "The parts, crossings and other items below are still open.", "",
                      table(["Item", "Reason"], others)]
        return "\n".join(lines)

    # 10 Runs

    def runs(self):
        rows = []
        inputs = {}
        for config in self.configs.values():
            report = config.report
            not_run = report.get("not_run") or []
            rows.append([f"`{config.command}`", report["version"], report["verdict"],
                         "yes" if report.get("release") else "no", words(not_run) if not_run else "none"])
            for path, digest in report["inputs"].items():
                inputs.setdefault(path, []).append((config.name, str(digest)[:16]))
        input_rows = [[path, ", ".join(sorted({digest for _, digest in seen})), words(sorted({name for name, _ in seen}))]
                      for path, seen in sorted(inputs.items())]
        return "\n".join([
            "## 10 Runs",
            "",
            f"The figures come from the two sign-off runs below, read from {self.build_label()}.",
            "",
            table(["Command", "signoff", "Verdict", "Release", "Checks not run"], rows),
            "",
            "The runs recorded the inputs below, each with the first 16 digits of its SHA-256.",
            "",
            table(["Input", "SHA-256", "Run"], input_rows),
        ])

    # Whole document

    def text(self):
        sections = [self.description(), self.pins(), self.operating_conditions(), self.characteristics(), self.trim(),
                    self.control(), self.layout(), self.model(), self.not_met(), self.runs()]
        head = [
            f"<!-- Generated by {GENERATOR}. Do not edit by hand. -->",
            "# kaza-quad datasheet",
            "",
            f"This file is generated by `make datasheet` (python3 -m kaza_quad.datasheet) from the sign-off run in "
            f"{self.build_label()} and must not be edited by hand.",
        ]
        return "\n\n".join(["\n".join(head), *sections]) + "\n"

    def write(self):
        text = self.text()
        self.out.mkdir(parents=True, exist_ok=True)
        for key, name in PLOTS.items():
            plan = self.plots.get(key)
            path = self.out / name
            if plan is None:
                path.unlink(missing_ok=True)
                continue
            plan[0](*plan[1:], path)
        (self.out / DATASHEET).write_text(text)
        return self.out / DATASHEET


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaza_quad.datasheet",
                                     description="Write the datasheet and its plots from a sign-off run.")
    parser.add_argument("--build", default="build/signoff", help="folder holding kaza_quad/ and kq_core/ of the run")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--root", default=".", help="project root, for signoff/, README.md and the layout picture")
    args = parser.parse_args(argv)
    root = Path(args.root)
    build = Path(args.build) if Path(args.build).is_absolute() else root / args.build
    out = Path(args.out) if Path(args.out).is_absolute() else root / args.out
    try:
        path = Datasheet(root, build, out).write()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
