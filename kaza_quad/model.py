# ------------------------------------------------------------------------------
# model.py -- Verilog-A model fit, model runs and the model bench
# ------------------------------------------------------------------------------

import fcntl
import hashlib
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kaza_quad.constants import CODE_MAX, CODE_MIN, ROOT, TRIM_TEMP_C, TRIM_VDD_V
from kaza_quad.decks import DeckError, check_code, deck_text, run_spice, setting, simulation_main
from kaza_quad.measure import MeasurementError, WaveformError, count_frequency, load_columns
from kaza_quad.search import bisect_code
from kaza_quad.transient import transistor_frequency

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

FIT_DECK      = ROOT / "benches" / "model_ac.sp"
SEARCH_STEP   = ROOT / "benches" / "loop_search.ctl"
MODEL_VA      = ROOT / "model" / "kq_osc.va"
SWEEP_FILE    = "model_ac_{code}.dat"
SWEEP_COLUMNS = ("ha_re", "ha_im", "hb_re", "hb_im", "za_re", "za_im", "zb_re", "zb_im", "zr_re", "zr_im")
DRIFT_TEMPS_C = (-40, 27, 85)
MODEL_STOP_S  = 120e-6
MODEL_STEP_S  = 5e-9
COUNT_CYCLES  = 30

# Every bit and every pair of bits is toggled among these codes, so the bank's
# pair terms are fixed. benches/model_ac.sp sweeps the same list.
FIT_CODES = (0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 12, 16, 17, 18, 20, 21, 24, 25, 31, 32, 33, 34, 36, 40, 42, 47,
             48, 55, 59, 61, 62, 63)


class FitError(DeckError):
    """The block simulations cannot be read or fitted, so no model is valid."""


# ------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------

def load_sweep(path):
    """One code's sweep as complex arrays keyed ha, hb, za, zb, zr, with f."""
    vectors = {"frequency": "t", **{name: name for name in SWEEP_COLUMNS}}
    try:
        columns = load_columns(path, vectors, min_rows=20)
    except WaveformError as error:
        raise FitError(f"block simulation output {path}: {error}") from None
    sweep = {"f": np.asarray(columns["t"], dtype=float)}
    for name in ("ha", "hb", "za", "zb", "zr"):
        sweep[name] = np.asarray(columns[name + "_re"]) + 1j * np.asarray(columns[name + "_im"])
    if not np.all(np.diff(sweep["f"]) > 0) or not all(np.all(np.isfinite(v)) for v in sweep.values()):
        raise FitError(f"block simulation output {path} holds a garbled sweep")
    return sweep


def with_codes(deck, codes):
    """deck with its list of swept codes replaced by codes."""
    for code in codes:
        check_code(code)
    deck, count = re.subn(r"(?m)^(\s*foreach code)(?: \d+)+\s*$",
                          lambda match: match.group(1) + "".join(f" {int(code)}" for code in codes), deck)
    if count != 1:
        raise FitError("the block simulation deck must hold exactly one 'foreach code' list")
    return deck


def block_simulation(folder, header, netlist, temp_c=TRIM_TEMP_C, vdd_v=TRIM_VDD_V, codes=FIT_CODES):
    """kq_core with the loop broken at temp_c and vdd_v: the printed figures
    and one sweep per code."""
    folder = Path(folder)
    deck = with_codes(deck_text(FIT_DECK, header, netlist, temp_c=temp_c, vdd_v=vdd_v), codes)
    printed = run_spice(deck, folder)
    for name in ("vctl_v", "f_zero_hz", "r_lone_ohm", "c_unit_f"):
        if name not in printed:
            raise FitError(f"the block simulation in {folder} printed no {name}")
    sweeps = {code: load_sweep(folder / SWEEP_FILE.format(code=code)) for code in codes}
    return printed, sweeps


# ------------------------------------------------------------------------------
# Section equations
# ------------------------------------------------------------------------------
# Each section is R and C(code) from its input to the FVF inputs at p and n
# (rf in series with lf), In through the n mirror's pole, Iz = In - Ip
# through the pair's pole, and gain k into the next input, where go shunts it.

PAIRS      = tuple((i, j) for i in range(6) for j in range(i + 1, 6))
BANK_NAMES = ("c0", *(f"cb{i}" for i in range(6)), *(f"x{i}{j}" for i, j in PAIRS))


def bits(code):
    return np.array([(code >> i) & 1 for i in range(6)], dtype=float)


def bank_terms(code):
    """Terms of C(code): 1, each bit, and each pair of bits with exactly one on.

    The pair terms take the coupling between the bottom-plate nets of two
    weights, which joins C only while one of them is open.
    """
    b = bits(code)
    return np.concatenate(([1.0], b, [b[i] + b[j] - 2 * b[i] * b[j] for i, j in PAIRS]))


def bank_capacitance(section, code):
    return float(bank_terms(code) @ np.array([section[name] for name in BANK_NAMES]))


def section_response(section, code, capacitance, s, z_next):
    """Output current into the next input per input current, and the input impedance."""
    zf = section["rf"] + s * section["lf"]
    yp = 1 / (section["r"] + zf)
    yn = 1 / (1 / (s * capacitance) + zf)
    y_in = s * section["coff"] * (CODE_MAX - code) + yp + yn
    iz = (yn / (1 + s * section["tn"]) - yp) / y_in
    h = section["k"] * iz / (1 + s * section["tau"]) / (1 + section["go"] * z_next)
    return h, 1 / y_in


def zero_phase_hz(f, loop):
    """Frequency at which the loop phase falls through zero, log-interpolated."""
    phase = np.unwrap(np.angle(loop))
    falling = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if len(falling) == 0:
        raise FitError("the loop phase does not cross zero in the sweep")
    i = falling[0]
    return float(np.exp(np.interp(0.0, [phase[i + 1], phase[i]], [np.log(f[i + 1]), np.log(f[i])])))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# The phase of each transfer alone sets the frequency, so it counts three
# times in the fit. That halves the zero-phase error at ff and 85 C.
PHASE_WEIGHT = 3.0

STRUCTURE = ("k", "tau", "tn", "go", "coff", "rf", "lf", "c0", "clsb")
SCALE     = np.array([1.0, 10e-9, 10e-9, 1e-6, 1e-15, 100.0, 10e-6, 1e-12, 80e-15])
START     = np.array([1.0, 2.0, 0.5, 1.0, 3.0, 2.0, 1.0, 6.2, 1.0])
POSITIVE  = ("tau", "tn", "rf", "lf", "c0")

# solver budgets, in calls of the residual
STRUCTURE_EVALUATIONS = 4000
CODE_EVALUATIONS      = 200
JOINT_EVALUATIONS     = 3000


def solve(residual, x, evaluations):
    """Least squares of residual(x) from x, Levenberg-Marquardt with a
    forward-difference Jacobian, at most evaluations calls of residual."""
    result = least_squares(residual, np.asarray(x, dtype=float), method="lm", max_nfev=evaluations)
    return result.x, result.fun


def _section_data(sweep, name):
    """Measured transfer, own input impedance and next input impedance."""
    if name == "a":
        return sweep["ha"], sweep["za"], sweep["zb"]
    return sweep["hb"], sweep["zb"], sweep["zr"]


def _misfit(section, code, capacitance, sweep, name, phase_weight=PHASE_WEIGHT):
    h_data, z_data, z_next = _section_data(sweep, name)
    h, z = section_response(section, code, capacitance, 2j * np.pi * sweep["f"], z_next)
    h_error = np.log(h / h_data)
    z_error = np.log(z / z_data)
    return np.concatenate((h_error.real, phase_weight * h_error.imag, z_error.real, z_error.imag))


def fit_structure(sweeps, name, r_ohm, held=None):
    """Section a or b with C linear in the code, and C fitted alone at each
    code. The parameters in held keep their values."""
    held = dict(held or {})
    free = [i for i, key in enumerate(STRUCTURE) if key not in held]

    def parameters(x):
        section = dict(held, r=r_ohm)
        section.update(zip([STRUCTURE[i] for i in free], x * SCALE[free]))
        return section

    def structure(x):
        section = parameters(x)
        return np.concatenate([_misfit(section, code, section["c0"] + section["clsb"] * code, sweep, name)
                               for code, sweep in sweeps.items()])

    # Iz is -Iin at low frequency, so k takes the opposite sign of the transfer there
    start = START.copy()
    start[0] = -1.0 if np.real(_section_data(sweeps[min(sweeps)], name)[0][0]) > 0 else 1.0
    x, _ = solve(structure, start[free], STRUCTURE_EVALUATIONS)
    section = parameters(x)
    if "coff" not in held and section["coff"] < 0:
        # no stable model has a negative capacitance per open unit
        return fit_structure(sweeps, name, r_ohm, held=dict(held, coff=0.0))
    bad = [key for key in POSITIVE if not section[key] >= 0]
    if bad:
        raise FitError(f"section {name} fitted a negative {', '.join(bad)}, which makes no stable model")

    capacitances = []
    for code, sweep in sweeps.items():
        guess = section["c0"] + section["clsb"] * code
        y, _ = solve(lambda y: _misfit(section, code, y[0] * guess, sweep, name), np.array([1.0]), CODE_EVALUATIONS)
        capacitances.append(y[0] * guess)
    return section, capacitances


def fit_joint(sweeps, name, r_ohm, section, weights, held=()):
    """Every structure parameter and bank term of section a or b together,
    from section and weights. The parameters in held keep their values."""
    names = [key for key in STRUCTURE[:-2] if key not in held]
    scale = np.concatenate(([SCALE[STRUCTURE.index(key)] for key in names], np.full(len(BANK_NAMES), 1e-13)))
    fixed = {key: section[key] for key in held}

    def joint(x):
        trial = dict(fixed, r=r_ohm)
        trial.update(zip(names, x[:len(names)] * scale[:len(names)]))
        bank = x[len(names):] * scale[len(names):]
        return np.concatenate([_misfit(trial, code, float(bank_terms(code) @ bank), sweep, name)
                               for code, sweep in sweeps.items()])

    start = np.concatenate(([section[key] for key in names], weights)) / scale
    x, _ = solve(joint, start, JOINT_EVALUATIONS)
    values = dict(fixed)
    values.update(zip(names, x[:len(names)] * scale[:len(names)]))
    fitted = {key: values[key] for key in STRUCTURE[:-2]}
    fitted["r"] = r_ohm
    fitted.update(zip(BANK_NAMES, x[len(names):] * scale[len(names):]))
    return fitted


def fit_section(sweeps, name, r_ohm):
    """Fitted parameters of section a or b from the block simulation sweeps."""
    if len(sweeps) < len(BANK_NAMES) + 4:
        raise FitError(f"{len(sweeps)} codes cannot fix the {len(BANK_NAMES)} terms of C(code)")

    # structure, then C(code) from its bit and pair terms
    section, capacitances = fit_structure(sweeps, name, r_ohm)
    terms = np.array([bank_terms(code) for code in sweeps])
    weights, *_ = np.linalg.lstsq(terms, np.array(capacitances), rcond=None)

    # every parameter together, from there. A negative capacitance per open
    # unit stopped the model's transient at ss, so it is held at zero then.
    section = fit_joint(sweeps, name, r_ohm, section, weights)
    if section["coff"] < 0:
        section = fit_joint(sweeps, name, r_ohm, dict(section, coff=0.0), weights, held=("coff",))
    bad = [key for key in POSITIVE if key in section and not section[key] >= 0]
    if bad:
        raise FitError(f"section {name} fitted a negative {', '.join(bad)}, which makes no stable model")
    return {key: float(value) for key, value in section.items()}


def fit_local(sweeps, name, r_ohm, reference):
    """Section a or b from a few codes, with the bank's shape taken from
    reference and scaled to the capacitance fitted at those codes."""
    # Over three neighbouring codes the open units' capacitance to ground
    # cannot be told from C, and fitted free it went negative at ff, so it is
    # held at the whole fit's value.
    section, capacitances = fit_structure(sweeps, name, r_ohm, held={"coff": reference["coff"]})
    scale = float(np.mean([c / bank_capacitance(reference, code) for code, c in zip(sweeps, capacitances)]))
    section = {key: value for key, value in section.items() if key not in ("c0", "clsb")}
    section.update({key: scale * reference[key] for key in BANK_NAMES})
    return {key: float(value) for key, value in section.items()}


def fit(printed, sweeps, reference=None):
    """Both sections, with the residual and the zero-phase error over the fit
    codes. With a reference model, only the codes swept are served."""
    if reference is None:
        sections = {name: fit_section(sweeps, name, printed["r_lone_ohm"]) for name in ("a", "b")}
    else:
        sections = {name: fit_local(sweeps, name, printed["r_lone_ohm"], reference[name]) for name in ("a", "b")}
    model = {**sections, "vctl_one": printed["vctl_v"]}

    # residual in % of the measured transfers and impedances
    misfits = [_misfit(model[name], code, bank_capacitance(model[name], code), sweep, name, phase_weight=1.0)
               for name in ("a", "b") for code, sweep in sweeps.items()]
    model["residual_pct"] = float(100 * np.sqrt(np.mean(np.concatenate(misfits) ** 2)))

    # zero-phase frequency of the loop against the block simulation
    worst = 0.0
    for code, sweep in sweeps.items():
        s = 2j * np.pi * sweep["f"]
        h_a, _ = section_response(model["a"], code, bank_capacitance(model["a"], code), s, sweep["zb"])
        h_b, _ = section_response(model["b"], code, bank_capacitance(model["b"], code), s, sweep["zr"])
        error = zero_phase_hz(sweep["f"], h_a * h_b) / zero_phase_hz(sweep["f"], sweep["ha"] * sweep["hb"]) - 1
        worst = max(worst, abs(100 * error))
    model["zero_phase_error_pct"] = worst
    if not (math.isfinite(model["residual_pct"]) and model["residual_pct"] < 5.0):
        raise FitError(f"the fit leaves {model['residual_pct']:.3g} % rms residual, 5 % at most")
    return model


def fit_at(folder, header, netlist, temp_c, vdd_v):
    """Block simulation and fit at one temperature and supply."""
    printed, sweeps = block_simulation(folder, header, netlist, temp_c, vdd_v)
    return fit(printed, sweeps)


def local_codes(code):
    return tuple(c for c in (code - 1, code, code + 1) if CODE_MIN <= c <= CODE_MAX)


def fit_near(folder, header, netlist, temp_c, vdd_v, code, reference):
    """Block simulation at code and its neighbours alone, fitted against the
    bank of a whole fit, for runs at that code only."""
    printed, sweeps = block_simulation(folder, header, netlist, temp_c, vdd_v, local_codes(code))
    return fit(printed, sweeps, reference)


def condition_key(temp_c, vdd_v):
    return f"{float(temp_c):g}C_{float(vdd_v):g}V"


# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------

def compile_model(folder):
    """kq_osc.va compiled by OpenVAF into folder; returns the OSDI file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "kq_osc.osdi"
    try:
        done = subprocess.run(["openvaf", str(MODEL_VA), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise FitError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise FitError(f"openvaf failed on {MODEL_VA.name}, see {folder / 'openvaf.log'}")
    return target


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_card(name, model):
    values = {"vctl_one": model["vctl_one"]}
    for section in ("a", "b"):
        values.update({f"{section}_{key}": value for key, value in model[section].items()})
    fields = " ".join(f"{key}={value:.8g}" for key, value in values.items())
    return f".model {name} kq_osc({fields})"


def model_deck(osdi, cases, vdd_v=TRIM_VDD_V):
    """One model instance for each (model, code) in cases, each with its own
    inputs and 1 kOhm loads, enabled at 1 us."""
    lines = ["kaza-quad model transient", ".control", f"pre_osdi {osdi}", ".endc",
             f"Vdd   vdd   0  {vdd_v:g}", f"Vhalf half  0  {vdd_v / 2:g}",
             f"Ven   en_s  0  pwl(0 0 1u 0 1.001u {vdd_v:g})"]
    for n, (model, code) in enumerate(cases):
        check_code(code)
        lines.append(model_card(f"kq{n}", model))
        lines.append(f"Iref{n}  vdd   ir{n}  10u")
        lines.append(f"Rref{n}  vdd   ir{n}  10meg")
        lines.append(f"Ren{n}   en_s  en{n}  200")
        for bit in range(6):
            level = "vdd" if (code >> bit) & 1 else "0"
            lines.append(f"Rc{n}_{bit}  {level}  c{n}_{bit}  1k")
        pins = " ".join(f"c{n}_{bit}" for bit in range(5, -1, -1))
        lines.append(f"N{n}  ir{n} en{n} {pins} i{n} q{n} vdd 0 kq{n}")
        lines.append(f"Rli{n}  i{n}  li{n}  1k")
        lines.append(f"Vli{n}  li{n}  half  0")
        lines.append(f"Rlq{n}  q{n}  half  1k")
    probes = " ".join(f"i(vli{n})" for n in range(len(cases)))
    names = " ".join(f"iout{n}" for n in range(len(cases)))
    lines += [".control", "set num_threads=1", f"save {probes}",
              f"tran {MODEL_STEP_S:g} {MODEL_STOP_S:g} 0 {MODEL_STEP_S:g}"]
    lines += [f"let iout{n} = i(vli{n})" for n in range(len(cases))]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata model_tran.dat {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_frequencies(folder, osdi, cases, vdd_v=TRIM_VDD_V):
    """Counted frequency of each (model, code) in cases, from one model transient."""
    folder = Path(folder)
    run_spice(model_deck(osdi, cases, vdd_v), folder)
    vectors = {"time": "t", **{f"iout{n}": n for n in range(len(cases))}}
    columns = load_columns(folder / "model_tran.dat", vectors)
    frequencies = []
    for n, (_, code) in enumerate(cases):
        try:
            frequencies.append(count_frequency(columns["t"], columns[n], cycles=COUNT_CYCLES))
        except MeasurementError as error:
            raise MeasurementError(f"model at code {code}: {error}") from None
    return frequencies


def model_table(folder, osdi, model):
    """Model frequency at every code."""
    return model_frequencies(folder, osdi, [(model, code) for code in range(CODE_MIN, CODE_MAX + 1)])


def model_code(table):
    return bisect_code(lambda code: table[code])


def model_search(folder, header, netlist):
    """Fit at 27 C and 1.2 V, the model at every code, and its trim code.

    Returns (code, fitted model, table of 64 frequencies, OSDI file).
    """
    folder = Path(folder)
    model = fit_at(folder / "fit_trim_point", header, netlist, TRIM_TEMP_C, TRIM_VDD_V)
    osdi = compile_model(folder / "osdi")
    table = model_table(folder / "model_table", osdi, model)
    return model_code(table), model, table, osdi


def search_key(header, netlist):
    """Hash of everything the model search reads.

    Comment lines are left out, and so are the header's temperature and
    supply, which the search sets to 27 C and 1.2 V after the header.
    """
    digest = hashlib.sha256()
    for path in (header, netlist, FIT_DECK, SEARCH_STEP, MODEL_VA):
        lines = Path(path).read_text().splitlines()
        kept = [line for line in lines if not line.startswith("*")
                and not re.match(r"(?i)\.temp\b|\.param\s+vdd\s*=", line)]
        digest.update("\n".join(kept).encode() + b"\0")
    digest.update(repr((FIT_CODES, TRIM_TEMP_C, TRIM_VDD_V)).encode())
    return digest.hexdigest()[:16]


def corner_search(run_folder, header, netlist):
    """model_search for a bench run, done once for every bench of a sign-off
    run that reads the same process and cells.

    A run folder of signoff (CONFIG/spec/BENCH/CORNER) shares the search in
    CONFIG/model_search/KEY, where the first bench runs it and the others wait
    on its lock. Any other folder runs its own search in run_folder/model.
    """
    run_folder = Path(run_folder)
    if run_folder.parent.parent.name != "spec":
        return model_search(run_folder / "model", header, netlist)
    shared = run_folder.parents[2] / "model_search" / search_key(header, netlist)
    shared.mkdir(parents=True, exist_ok=True)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "model_search.txt").write_text(f"model search in {shared}\n")
    result = shared / "search.json"
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not result.is_file():
            code, model, table, osdi = model_search(shared, header, netlist)
            result.write_text(json.dumps({"code": code, "model": model, "table": table, "osdi": str(osdi)}))
        found = json.loads(result.read_text())
    return found["code"], found["model"], found["table"], Path(found["osdi"])


def run_at_code(deck, folder, header, netlist):
    """Run deck at the corner's own temperature and supply, with the code that
    the model search lands at 27 C and 1.2 V on the corner's process.

    Returns (code, the deck's printed figures). The deck runs in folder/NAME,
    NAME being the deck's file name without its suffix.
    """
    code, _, _, _ = corner_search(folder, header, netlist)
    printed = run_spice(deck_text(deck, header, netlist, code, at_trim_point=False), Path(folder) / Path(deck).stem)
    return code, printed


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.8g}" if isinstance(value, float) else str(value) for value in row)
                                  for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def model_bench(folder, header, netlist):
    folder = Path(folder)
    started = time.monotonic()
    temp_c = float(setting("SIGNOFF_TEMP"))
    vdd_v = float(setting("SIGNOFF_VDD"))
    fits = {}

    # trim code on the model at 27 C and 1.2 V
    code, trim_model, table, osdi = corner_search(folder, header, netlist)
    fits[condition_key(TRIM_TEMP_C, TRIM_VDD_V)] = trim_model
    write_csv(folder / "freq_code.csv", ("code", "model_hz"), [(c, f) for c, f in enumerate(table)])

    # Model and transistors at the corner's own conditions. These fits and the
    # drift fits serve the trimmed code alone, so they sweep it and its
    # neighbours and keep the bank's shape from the whole fit above.
    def near(temp, vdd):
        key = f"{condition_key(temp, vdd)}_code_{code}"
        if key not in fits:
            fits[key] = fit_near(folder / f"fit_{key}", header, netlist, temp, vdd, code, trim_model)
        return fits[key]

    model_hz, = model_frequencies(folder / "model_corner", osdi, [(near(temp_c, vdd_v), code)], vdd_v)
    transistor_hz = transistor_frequency(folder / "transistors", header, netlist, code)
    agreement = 100 * abs(model_hz - transistor_hz) / transistor_hz

    # drift over temperature at the trimmed code, 1.2 V
    drift_hz = model_frequencies(folder / "model_drift", osdi, [(near(temp, TRIM_VDD_V), code)
                                                                for temp in DRIFT_TEMPS_C])
    reference = drift_hz[DRIFT_TEMPS_C.index(TRIM_TEMP_C)]
    write_csv(folder / "freq_temp.csv", ("temp_c", "model_hz"), list(zip(DRIFT_TEMPS_C, drift_hz)))
    drift = max(100 * abs(f - reference) / reference for f in drift_hz)

    (folder / "model_params.json").write_text(json.dumps(fits, indent=2, sort_keys=True) + "\n")
    return {
        "freq_agreement_pct": agreement,
        "temp_drift_pct": drift,
        "code": code,
        "model_hz": model_hz,
        "transistor_hz": transistor_hz,
        "fit_residual_pct": max(model["residual_pct"] for model in fits.values()),
        "fit_zero_phase_pct": max(model["zero_phase_error_pct"] for model in fits.values()),
        "bench_minutes": (time.monotonic() - started) / 60,
    }


def fit_bench(folder, header, netlist):
    """Fit at 27 C and 1.2 V and compile, for make model."""
    folder = Path(folder)
    model = fit_at(folder / "fit_trim_point", header, netlist, TRIM_TEMP_C, TRIM_VDD_V)
    compile_model(folder / "osdi")
    (folder / "model_params.json").write_text(json.dumps({condition_key(TRIM_TEMP_C, TRIM_VDD_V): model},
                                                         indent=2, sort_keys=True) + "\n")
    figures = {"fit_residual_pct": model["residual_pct"], "fit_zero_phase_pct": model["zero_phase_error_pct"],
               "vctl_one": model["vctl_one"]}
    figures.update({f"{section}_{key}": value for section in ("a", "b") for key, value in model[section].items()})
    return figures


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

USAGE = """usage: python3 -m kaza_quad.model              model bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set
       python3 -m kaza_quad.model --fit-only   the fit at 27 C and 1.2 V and the OpenVAF compile only"""


def main(argv=None):
    return simulation_main("model", USAGE, {(): model_bench, ("--fit-only",): fit_bench}, argv)


if __name__ == "__main__":
    sys.exit(main())
