# ------------------------------------------------------------------------------
# inputs.py -- readers of a sign-off run and its configurations
# ------------------------------------------------------------------------------

import csv
import fnmatch
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kaza_quad.decks import FIGURE

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
REPORT_KEYS    = (("version", str), ("name", str), ("verdict", str), ("figures", dict), ("checks", dict),
                  ("inputs", dict))

# Benches whose figures do not come from a transistor netlist
BENCH_SOURCES  = {"model": "model", "logic": "RTL", "flow": "routed gate netlist"}

CORE_EXTRACTED = "extracted core, other blocks schematic"
EXTRACTED_CELL = re.compile(r"^\*\s*\S+, extracted\b", re.M)


class DatasheetError(Exception):
    """An input of the datasheet is missing, unreadable or inconsistent."""


# ------------------------------------------------------------------------------
# Files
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
    for key, kind in REPORT_KEYS:
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: not a signoff report, '{key}' is missing or malformed")
    return report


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
# Values and pending rows
# ------------------------------------------------------------------------------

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
    if reader.fieldnames is None or reader.fieldnames != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1: expected the header {','.join(VALUES_HEADER)}, "
                             f"found {','.join(reader.fieldnames or [])!r}")
    values = []
    for record in reader:
        line = reader.line_num
        if None in record or None in record.values():
            raise DatasheetError(f"{path} line {line}: {len(VALUES_HEADER)} fields expected")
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


def pending_reason(pending, key):
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# ------------------------------------------------------------------------------
# Configurations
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


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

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
