# ------------------------------------------------------------------------------
# sections.py -- datasheet sections, whole text and files
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import os
import re
import sys
from pathlib import Path

from kaza_quad.constants import REFERENCE_CLOCK_HZ, TARGET_HZ
from kaza_quad.datasheet.inputs import (DatasheetError, attach_run, bench_log, load_config, pending_reason,
                                        printed_figures, read_columns, read_model_params, read_pending, read_text,
                                        run_folders, source_of)
from kaza_quad.datasheet.macro import read_parts
from kaza_quad.datasheet.plots import (GENERATOR, PLOTS, plot_freq_code, plot_freq_temp, plot_osc, plot_spectrum,
                                       read_osc, spectrum)
from kaza_quad.datasheet.rows import (at_text, badness, cell_text, figure_values, judge, limit_text, number, unit_of,
                                      words)

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CONFIGS        = ("kaza_quad", "kq_core")
MAIN_CONFIG    = "kaza_quad"
CORE_CONFIG    = "kq_core"
DATASHEET      = "datasheet.md"
LAYOUT_PICTURE = "doc/kq_core_layout.png"
PLOT_CORNER    = "tt"

TRIM_LINE = re.compile(r"^trim: code\s+(\d+), ([0-9.]+) MHz, error ([-+0-9.]+) %\s*$", re.M)


# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def sentence(text):
    text = text.strip().rstrip(".")
    return text[:1].upper() + text[1:] + "."


def readme_area(readme):
    match = re.search(r"\(kq_core\.area_um2\) is ([0-9.]+) um2", readme)
    return float(match.group(1)) if match else None


# ------------------------------------------------------------------------------
# Inputs of one datasheet
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, root, build, out):
        self.root = Path(root)
        self.build = Path(build)
        self.out = Path(out)
        self.readme = read_text(self.root / "README.md", "project README")
        self.parts = read_parts(self.root)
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
        return f"![{title}]({PLOTS[key]})\n\n" + self.caption(text, config, source)

    def plot_corner(self):
        names = [corner["name"] for corner in self.main.corners]
        return PLOT_CORNER if PLOT_CORNER in names else names[0]


# ------------------------------------------------------------------------------
# 1 Description
# ------------------------------------------------------------------------------

def description(sheet):
    rows = len(sheet.main.rows) + len(sheet.core.rows)
    return "\n".join([
        "## 1 Description",
        "",
        f"kaza-quad is a trimmed {TARGET_HZ / 1e6:.3f} MHz quadrature sine oscillator hard macro on IHP SG13G2, "
        "with I leading Q by 90 degrees.",
        "",
        sheet.parts["Description"],
        "",
        sheet.parts["Block diagram"],
        "",
        f"Every figure in this datasheet is taken from the sign-off runs in {sheet.build_label()}, and each names "
        f"the netlist that produced it. The {rows} rows of section 4 are judged there. The runs and their inputs "
        "are listed in section 10.",
    ])


# ------------------------------------------------------------------------------
# 2 Pins
# ------------------------------------------------------------------------------

def pins(sheet):
    return "\n".join(["## 2 Pins", "", sheet.parts["Pins"]])


# ------------------------------------------------------------------------------
# 3 Operating conditions
# ------------------------------------------------------------------------------

# Runs of the powerup deck with its ramp and record lengthened, made once by
# hand on the extracted core and recorded in the design notes, entry 18
POWER_UP_RAMPS = (
    "With en held high while vdd ramps, start-up is held at every corner for a 10 us ramp by the rows "
    "powerup_startup and powerup_function. Ramps of 50 us at tt, ss and ff and of 100 us at ff were run once "
    "outside CI on the extracted core, and reached 90 % of the amplitude 5.6, 8.1, 6.8 and 5.4 us after the ramp "
    "(design notes, entry 18). No slower ramp was run, so with a slower supply en is raised only once vdd is "
    "within range, as kq_ctrl does from reset."
)


def operating_conditions(sheet):
    corners = sheet.main.corners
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
    lines += ["", POWER_UP_RAMPS]
    core_names = [corner["name"] for corner in sheet.core.corners]
    if sheet.core.corners != corners:
        lines += ["", f"The core alone is judged at {words(core_names)}, with the conditions of its own limits."]
    fixed = {}
    for row in sheet.main.rows:
        if row.get("at"):
            fixed.setdefault(at_text(row["at"]), []).append(row["name"])
    for at, names in fixed.items():
        subject = f"The rows {words(names)} are" if len(names) > 1 else f"The row {names[0]} is"
        lines += ["", f"{subject} judged at {at} at the process of each corner."]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# 4 Electrical characteristics
# ------------------------------------------------------------------------------

def characteristics(sheet):
    rows = []
    fewer = []
    for config in sheet.configs.values():
        for row in config.rows:
            for index, cell in enumerate(sheet.cells[(config.name, row["name"])]):
                about = row.get("about", "")
                name = (f"`{row['name']}`<br>{about}" if about else f"`{row['name']}`") if index == 0 else ""
                rows.append([name, cell.where or cell.corner, limit_text(row), cell.figure, cell.unit,
                             cell.source or "not run", cell.status, config.name])
            if row.get("corners") and len(row["corners"]) < len(config.corners):
                fewer.append([row["name"], words(row["corners"]), row.get("reason", "none given")])
    own = sorted(name for config in sheet.configs.values() for name in config.own_rows)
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
    lines += ["", waveforms(sheet)]
    return "\n".join(lines)


def osc_record(sheet):
    corner = sheet.plot_corner()
    folders = run_folders(sheet.main, "osc", corner)
    if not folders:
        return None, corner
    records = sorted(path for folder in folders for path in folder.rglob("osc.dat"))
    if not records:
        raise DatasheetError(f"{sheet.main.spec_dir / 'osc'}: the run at {corner} left no osc.dat")
    return records[0], corner


def waveforms(sheet):
    path, corner = osc_record(sheet)
    lines = ["### 4.1 Waveforms", ""]
    if path is None:
        lines.append(f"The osc bench was not run at {corner}, so no waveform is shown.")
        sheet.plots["osc"] = sheet.plots["spectrum"] = None
        return "\n".join(lines)
    columns = read_osc(path)
    sheet.plots["osc"] = (plot_osc, columns)
    sheet.plots["spectrum"] = (plot_spectrum, columns)
    length = spectrum(columns["time"], columns["iout"])[2]
    label = sheet.run_folder_label(sheet.main, path)
    source = source_of(sheet.main, "osc", corner, "schematic")
    logic = [name for name in ("en", "ready") if name in columns or (name == "en" and "ven" in columns)]
    ready = ("The ready output of kq_ctrl is plotted with en." if "ready" in columns else
             "The record holds no ready column, because kq_ctrl is not in this run's bench, so only en is plotted.")
    lines += [
        f"The whole macro at {corner} ({source}) is shown below from en low through two enables, with the last "
        f"cycles drawn apart. {ready}",
        "",
        sheet.picture("osc", f"I and Q at {corner}", f"Whole macro at {corner} with {words(['iout', 'qout', *logic])}",
                      sheet.main, label),
        "",
        f"The spectrum below is taken over the last {length * 1e6:.1f} us of the same record, a whole number of "
        "cycles, with a Hann window, and is given relative to the fundamental.",
        "",
        sheet.picture("spectrum", "spectrum of I and Q", f"spectrum of iout and qout at {corner}", sheet.main, label),
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# 5 Trim
# ------------------------------------------------------------------------------

def trim(sheet):
    config = sheet.main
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
        sheet.plots["freq_code"] = None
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

    corner = sheet.plot_corner()
    lines += ["", freq_code(sheet, corner, logs.get(corner))]
    return "\n".join(lines)


def freq_code(sheet, corner, trim_folder):
    config = sheet.main
    model_folders = run_folders(config, "model", corner)
    if "model" not in config.benches and not model_folders:
        sheet.plots["freq_code"] = None
        return "The frequency against code is not plotted, because the model bench is not in this run."
    if not model_folders:
        raise DatasheetError(f"{config.spec_dir / 'model'}: no run folder at {corner}")
    model_csv = model_folders[0] / "freq_code.csv"
    model = read_columns(model_csv, ("code", "model_hz"))
    if trim_folder is None:
        raise DatasheetError(f"{config.spec_dir / 'trim'}: no run folder at {corner}")
    points = read_columns(trim_folder / "trim_points.csv", ("code", "transistor_hz", "model_hz"), min_rows=1)
    sheet.plots["freq_code"] = (plot_freq_code, model, points)
    source = (f"{sheet.run_folder_label(config, model_csv)} and "
              f"{sheet.run_folder_label(config, trim_folder / 'trim_points.csv')}")
    return "\n".join([
        f"The model's frequency against code at {corner} is plotted below with the transistor runs of the search.",
        "",
        sheet.picture("freq_code", "frequency against code", f"frequency against trim code at {corner}, model "
                      f"line and transistor points ({source_of(config, 'trim', corner, 'schematic')})",
                      config, source),
    ])


# ------------------------------------------------------------------------------
# 6 Control logic
# ------------------------------------------------------------------------------

def control(sheet):
    lines = ["## 6 Control logic", "", sheet.parts["Control logic"]]
    if "logic" not in sheet.main.benches and not (sheet.main.spec_dir / "logic").is_dir():
        reason = pending_reason(sheet.pending, "kq_ctrl")
        lines += ["", f"kq_ctrl is not in this run. {sentence(reason) if reason else ''}".rstrip()]

    figures = ["logic.failures", "logic.unknown_outputs", "flow.setup_slack_ns", "flow.hold_slack_ns",
               "flow.violations", "osc.ready_margin_us"]
    rows = []
    for figure in figures:
        found = figure_values(sheet.main, figure)
        limit_rows = [row for row in sheet.main.rows if row["figure"] == figure]
        limit = limit_text(limit_rows[0]) if limit_rows else "no row"
        if not found:
            rows.append([figure, "", limit, "not run", unit_of(figure), "not run"])
        for corner, (value, source) in found.items():
            rows.append([figure, corner, limit, number(value), unit_of(figure), source])
    lines += ["", "The logic bench, the reset test, the flow and the whole-macro bench gave the figures below.",
              "", table(["Figure", "Corner", "Limit", "Value", "Unit", "Source"], rows)]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# 7 Layout
# ------------------------------------------------------------------------------

def layout(sheet):
    picture = sheet.root / LAYOUT_PICTURE
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no such file (written by make layout)")
    report = sheet.core.report
    area = report["figures"].get("kq_core.area_um2")
    area_source = f"`{sheet.core.command}`"
    if area is None:
        area = readme_area(sheet.readme)
        area_source = "the kaza-quad README (section Layout)"
        if area is None:
            raise DatasheetError(f"{sheet.core.run / 'report.json'}: no kq_core.area_um2, and none in README.md")
    rows = []
    for name in ("drc", "lvs", "pex"):
        check = report["checks"].get(name)
        if check is None:
            rows.append([name, "not run", ""])
            continue
        for item in check.get("items", []):
            rows.append([name, item.get("status", ""), item.get("text", "")])
    link = os.path.relpath(picture, sheet.out).replace(os.sep, "/")
    sheet.figure_count += 1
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
        f"*Figure {sheet.figure_count}. The kq_core layout, written by `make layout` ({LAYOUT_PICTURE}).*",
    ])


# ------------------------------------------------------------------------------
# 8 Model
# ------------------------------------------------------------------------------

def model(sheet):
    config = sheet.main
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
        reason = pending_reason(sheet.pending, "model")
        lines += ["", f"The model bench is not in this run. {sentence(reason) if reason else ''}".rstrip()]
        sheet.plots["freq_temp"] = None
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
        lines += ["", f"The parameters fitted at {corner} ({sheet.run_folder_label(config, path)}) are listed "
                      "below for each condition.", "", table(["Parameter", *fits], param_rows)]

    # drift plot
    corner = sheet.plot_corner()
    if not folders[corner]:
        raise DatasheetError(f"{config.spec_dir / 'model'}: no run folder at {corner}")
    path = folders[corner][0] / "freq_temp.csv"
    columns = read_columns(path, ("temp_c", "model_hz"))
    sheet.plots["freq_temp"] = (plot_freq_temp, columns)
    lines += ["", f"The model's frequency against temperature at the trimmed code at {corner} is plotted below.",
              "", sheet.picture("freq_temp", "frequency against temperature",
                                f"model frequency against temperature at the trimmed code at {corner}",
                                config, sheet.run_folder_label(config, path))]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# 9 Rows not met
# ------------------------------------------------------------------------------

def not_met(sheet):
    rows = []
    matched = set()
    for config in sheet.configs.values():
        for row in config.rows:
            cells = sheet.cells[(config.name, row["name"])]
            if not any(cell.missed for cell in cells):
                continue
            key = f"{config.name}:spec:{row['name']}"
            reason = None
            for pattern, text in sheet.pending:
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
    others = [[key, reason] for key, reason in sheet.pending if key not in matched]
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


# ------------------------------------------------------------------------------
# 10 Runs
# ------------------------------------------------------------------------------

def runs(sheet):
    rows = []
    inputs = {}
    for config in sheet.configs.values():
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
        f"The figures come from the two sign-off runs below, read from {sheet.build_label()}.",
        "",
        table(["Command", "signoff", "Verdict", "Release", "Checks not run"], rows),
        "",
        "The runs recorded the inputs below, each with the first 16 digits of its SHA-256.",
        "",
        table(["Input", "SHA-256", "Run"], input_rows),
    ])


# ------------------------------------------------------------------------------
# Whole document
# ------------------------------------------------------------------------------

SECTIONS = (description, pins, operating_conditions, characteristics, trim, control, layout, model, not_met, runs)


def text(sheet):
    sections = [section(sheet) for section in SECTIONS]
    head = [
        f"<!-- Generated by {GENERATOR}. Do not edit by hand. -->",
        "# kaza-quad datasheet",
        "",
        f"This file is generated by `make datasheet` (python3 -m kaza_quad.datasheet) from the sign-off run in "
        f"{sheet.build_label()} and must not be edited by hand.",
    ]
    return "\n\n".join(["\n".join(head), *sections]) + "\n"


def write(sheet):
    document = text(sheet)
    sheet.out.mkdir(parents=True, exist_ok=True)
    for key, name in PLOTS.items():
        plan = sheet.plots.get(key)
        path = sheet.out / name
        if plan is None:
            path.unlink(missing_ok=True)
            continue
        plan[0](*plan[1:], path)
    (sheet.out / DATASHEET).write_text(document)
    return sheet.out / DATASHEET


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaza_quad.datasheet",
                                     description="Write the datasheet and its plots from a sign-off run.")
    parser.add_argument("--build", default="build/signoff", help="folder holding kaza_quad/ and kq_core/ of the run")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--root", default=".", help="project root, for signoff/, README.md, doc/macro.md, "
                                                    "rtl/kq_ctrl.sv and the layout picture")
    args = parser.parse_args(argv)
    root = Path(args.root)
    build = Path(args.build) if Path(args.build).is_absolute() else root / args.build
    out = Path(args.out) if Path(args.out).is_absolute() else root / args.out
    try:
        path = write(Sheet(root, build, out))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0
