# ------------------------------------------------------------------------------
# measure.py -- oscillator waveform measurements
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaza_quad.constants import REFERENCE_CLOCK_HZ

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

AMP_TARGET_A       = 50e-6
SETTLED_SPAN_S     = 10e-6
RIPPLE_SPAN_S      = 60e-6
MIN_CYCLES         = 9
STEADY_TOLERANCE   = 0.02
STARTUP_FRACTION   = 0.9
SETTLE_BAND        = 0.01
HARMONIC_COUNT     = 9
POINTS_PER_CYCLE   = 128
OSC_VECTORS        = {"time": "t", "iout": "iout", "qout": "qout", "idd": "idd", "en": "en", "ven": "en",
                      "ready": "ready", "vready": "ready", "vctl": "vctl", "vvctl": "vctl"}
MIN_ROWS           = 300
HYSTERESIS_RATIO   = 0.25
GATE_HYSTERESIS_A  = 0.05 * AMP_TARGET_A

FIGURES = (
    "freq_mhz",
    "amp_i_ua",
    "amp_q_ua",
    "amp_match_pct",
    "thd_dbc",
    "hd2_dbc",
    "hd3_dbc",
    "dc_i_ua",
    "dc_q_ua",
    "iq_phase_deg",
    "startup_us",
    "overshoot_pct",
    "settle_us",
    "env_ripple_pct",
    "idd_ma",
)


class WaveformError(Exception):
    """The waveform file is missing, unreadable or inconsistent."""


class MeasurementError(Exception):
    """The waveform is readable but a figure cannot be taken from it."""


class NoOscillation(MeasurementError):
    """The oscillation is not sustained, so no figure is valid."""


@dataclass
class Waveforms:
    path: Path
    names: list
    t: np.ndarray
    iout: np.ndarray
    qout: np.ndarray
    idd: np.ndarray
    en: np.ndarray
    ready: np.ndarray = None
    vctl: np.ndarray = None


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def load_columns(path, vectors, min_rows=MIN_ROWS, optional=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    vectors maps each header name to the key it is returned under. Columns
    are taken by name, so a reordered wrdata list still reads right. Keys in
    optional may be missing from the file.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    number, names = lines[0]
    keys = [vectors.get(name.lower()) for name in names]
    required = set(vectors.values()) - set(optional)
    count = len(names)
    if keys[0] != "t" or None in keys or len(set(keys)) != count or not required <= set(keys):
        raise WaveformError(f"{path} line {number}: expected a header of {len(required)} names from {' '.join(vectors)}, time first, found {' '.join(names)!r}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != count:
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, {count} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path} line {number}: non-numeric field in {' '.join(fields)!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, count)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise WaveformError(f"{path} line {lines[row + 1][0]}: value is not finite")

    # time axis
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveformError(f"{path} line {lines[row + 1][0]}: time does not increase")
    if len(data) < min_rows:
        raise WaveformError(f"{path}: {len(data)} rows, at least {min_rows} expected")

    return {"names": names, **dict(zip(keys, data.T))}


def load_osc(path):
    """Read an osc.dat, or the osc.dat in a folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "osc.dat"
    columns = load_columns(path, OSC_VECTORS, optional=("ready", "vctl"))
    return Waveforms(path, columns["names"], columns["t"], columns["iout"], columns["qout"], columns["idd"], columns["en"],
                     columns.get("ready"), columns.get("vctl"))


# ------------------------------------------------------------------------------
# Signal helpers
# ------------------------------------------------------------------------------

def resample(t, x, grid):
    """Cubic Hermite interpolation of a non-uniform record onto grid."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    grid = np.asarray(grid, dtype=float)

    # slopes
    h = np.diff(t)
    d = np.diff(x) / h
    slope = np.empty_like(x)
    slope[0] = d[0]
    slope[-1] = d[-1]
    slope[1:-1] = (h[1:] * d[:-1] + h[:-1] * d[1:]) / (h[:-1] + h[1:])

    # segments
    k = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    step = h[k]
    s = (grid - t[k]) / step
    s2 = s * s
    s3 = s2 * s
    return ((2 * s3 - 3 * s2 + 1) * x[k] + (s3 - 2 * s2 + s) * step * slope[k]
            + (-2 * s3 + 3 * s2) * x[k + 1] + (s3 - s2) * step * slope[k + 1])


def time_mean(t, x, start, stop):
    """Time-weighted mean of x over [start, stop]."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((np.interp([start], t, x), x[inside], np.interp([stop], t, x)))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def crossings(t, x, level, hysteresis):
    """Rising and falling crossings of level, with a Schmitt band of +-hysteresis."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(x, dtype=float) - level

    # Schmitt state, held through the band
    state = np.where(y > hysteresis, 1, np.where(y < -hysteresis, -1, 0))
    if state[0] == 0:
        state[0] = 1 if y[0] >= 0 else -1
    held = np.where(state != 0, np.arange(len(y)), 0)
    np.maximum.accumulate(held, out=held)
    state = state[held]
    turn = np.flatnonzero((state[1:] != state[:-1]) & (state[:-1] != 0)) + 1

    # last zero crossing before each turn
    up = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    down = np.flatnonzero((y[:-1] >= 0) & (y[1:] < 0))
    rising = []
    falling = []
    for index in turn:
        pairs, out = (up, rising) if state[index] > 0 else (down, falling)
        position = np.searchsorted(pairs, index, side="left") - 1
        if position < 0:
            continue
        j = pairs[position]
        out.append(t[j] - y[j] * (t[j + 1] - t[j]) / (y[j + 1] - y[j]))
    return np.array(rising), np.array(falling)


def _window_crossings(t, x, start, stop, floor=0.0, level=None):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    if level is None:
        level = time_mean(t, x, start, stop)
    swing = 0.5 * (np.max(x[inside]) - np.min(x[inside]))
    hysteresis = max(HYSTERESIS_RATIO * swing, floor)
    return crossings(t[inside], x[inside], level, hysteresis)


def _stop_of(t, t_stop):
    return float(t[-1]) if t_stop is None else float(t_stop)


def frequency_hz(t, x, t_stop=None, span=SETTLED_SPAN_S):
    """Frequency from rising crossings of the mean in the span ending at t_stop."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    stop = _stop_of(t, t_stop)
    rising, _ = _window_crossings(t, x, stop - span, stop)
    if len(rising) < 2:
        raise MeasurementError(f"fewer than two rising crossings in the {span * 1e6:g} us before {stop * 1e6:.3f} us")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def whole_cycles(t, x, t_stop=None, span=SETTLED_SPAN_S, floor=GATE_HYSTERESIS_A):
    """Whole cycles seen in the span, counted from alternating crossings."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    stop = _stop_of(t, t_stop)
    rising, falling = _window_crossings(t, x, stop - span, stop, floor)
    count = len(rising) + len(falling)
    return max(count - 1, 0) // 2


def harmonics(t, x, f_hz, t_stop=None, span=SETTLED_SPAN_S, count=HARMONIC_COUNT):
    """Peak phasors of harmonics 0 to count over whole cycles ending at t_stop."""
    t = np.asarray(t, dtype=float)
    stop = _stop_of(t, t_stop)
    cycles = int(math.floor(span * f_hz + 1e-9))
    if cycles < 1:
        raise MeasurementError(f"the {span * 1e6:g} us window holds no whole cycle at {f_hz:g} Hz")
    length = cycles / f_hz
    if stop - length < t[0] or stop > t[-1]:
        raise MeasurementError("the analysis window lies outside the record")

    # coherent grid, so harmonic k sits in bin k * cycles
    points = cycles * POINTS_PER_CYCLE
    grid = stop - length + np.arange(points) * (length / points)
    spectrum = np.fft.rfft(resample(t, x, grid)) / points
    phasors = 2 * spectrum[cycles * np.arange(count + 1)]
    phasors[0] /= 2
    return phasors


def thd_of(phasors):
    """THD in dBc from a phasor list indexed by harmonic number."""
    fundamental = abs(phasors[1])
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    rest = math.sqrt(float(np.sum(np.abs(phasors[2:]) ** 2)))
    if rest <= 0:
        return -math.inf
    return 20 * math.log10(rest / fundamental)


def envelope(t, x, f_hz, start, stop):
    """Fundamental amplitude over a sliding one-period window, by its centre time."""
    period = 1 / f_hz
    step = period / POINTS_PER_CYCLE
    count = int(math.floor((stop - start) / step)) + 1
    if count <= POINTS_PER_CYCLE:
        raise MeasurementError("the envelope window is shorter than one period")
    grid = start + np.arange(count) * step
    mixed = resample(t, x, grid) * np.exp(-2j * math.pi * f_hz * grid)
    running = np.concatenate(([0], np.cumsum(mixed)))
    sums = running[POINTS_PER_CYCLE:] - running[:-POINTS_PER_CYCLE]
    # Time each window by its centre. Timing it by its end reads a rising
    # envelope half a period late.
    return grid[:len(sums)] + 0.5 * (period - step), 2 * np.abs(sums) / POINTS_PER_CYCLE


def cycle_envelope(t, x, f_hz, start, stop):
    """Fundamental amplitude of each whole cycle in [start, stop], the last ending at stop."""
    cycles = int(math.floor((stop - start) * f_hz + 1e-9))
    if cycles < 2:
        raise MeasurementError("fewer than two whole cycles for the envelope")
    period = 1 / f_hz
    step = period / POINTS_PER_CYCLE
    grid = stop - cycles * period + np.arange(cycles * POINTS_PER_CYCLE) * step
    mixed = resample(t, x, grid) * np.exp(-2j * math.pi * f_hz * grid)
    return 2 * np.abs(mixed.reshape(cycles, POINTS_PER_CYCLE).sum(axis=1)) / POINTS_PER_CYCLE


# ------------------------------------------------------------------------------
# Enable edges
# ------------------------------------------------------------------------------

def enable_edges(t, en):
    """Rising and falling crossings of half the high level of en."""
    t = np.asarray(t, dtype=float)
    en = np.asarray(en, dtype=float)
    high = float(np.max(en))
    if high <= 0:
        raise WaveformError("en never goes high")
    level = 0.5 * high
    above = en > level
    change = np.flatnonzero(above[1:] != above[:-1])
    times = t[change] + (level - en[change]) * (t[change + 1] - t[change]) / (en[change + 1] - en[change])
    return times[above[change + 1]], times[~above[change + 1]]


def enable_windows(t, en):
    """(edge, end) of each enable, where end is the next disable or the end of the run."""
    rises, falls = enable_edges(t, en)
    if en[0] > 0.5 * np.max(en):
        raise WaveformError("en is high at the start of the run")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((float(rise), float(later[0]) if len(later) else float(t[-1])))
    return windows


def _check_timeline(t, en):
    rises, falls = enable_edges(t, en)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise WaveformError(f"en: expected enable, disable, enable, found {len(rises)} rising and {len(falls)} falling edges")
    return enable_windows(t, en)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def freq_mhz(t, iout, t_stop=None, span=SETTLED_SPAN_S):
    return frequency_hz(t, iout, t_stop, span) / 1e6


def amp_ua(t, x, t_stop=None, span=SETTLED_SPAN_S, f_hz=None):
    """Peak amplitude of the fundamental, in uA."""
    if f_hz is None:
        f_hz = frequency_hz(t, x, t_stop, span)
    return abs(harmonics(t, x, f_hz, t_stop, span, count=1)[1]) * 1e6


def amp_match_pct(amp_i, amp_q):
    smaller = min(amp_i, amp_q)
    if smaller <= 0:
        raise MeasurementError("an output amplitude is zero")
    return 100 * abs(amp_i - amp_q) / smaller


def thd_dbc(t, iout, qout, t_stop=None, span=SETTLED_SPAN_S, f_hz=None):
    """THD of harmonics 2 to 9, worse of I and Q."""
    if f_hz is None:
        f_hz = frequency_hz(t, iout, t_stop, span)
    return max(thd_of(harmonics(t, x, f_hz, t_stop, span)) for x in (iout, qout))


def harmonic_dbc(t, iout, qout, k, t_stop=None, span=SETTLED_SPAN_S, f_hz=None):
    """Level of harmonic k against the fundamental, worse of I and Q."""
    if f_hz is None:
        f_hz = frequency_hz(t, iout, t_stop, span)
    levels = []
    for x in (iout, qout):
        phasors = harmonics(t, x, f_hz, t_stop, span, count=k)
        if abs(phasors[1]) <= 0:
            raise MeasurementError("no fundamental")
        ratio = abs(phasors[k]) / abs(phasors[1])
        levels.append(20 * math.log10(ratio) if ratio > 0 else -math.inf)
    return max(levels)


def dc_ua(t, x, t_stop=None, span=SETTLED_SPAN_S, f_hz=None):
    """Mean over whole cycles, in uA."""
    if f_hz is None:
        f_hz = frequency_hz(t, x, t_stop, span)
    return float(harmonics(t, x, f_hz, t_stop, span, count=1)[0].real) * 1e6


def iq_phase_deg(t, iout, qout, t_stop=None, span=SETTLED_SPAN_S, f_hz=None):
    """Angle by which I leads Q, in (-180, 180]."""
    if f_hz is None:
        f_hz = frequency_hz(t, iout, t_stop, span)
    phasor_i = harmonics(t, iout, f_hz, t_stop, span, count=1)[1]
    phasor_q = harmonics(t, qout, f_hz, t_stop, span, count=1)[1]
    angle = math.degrees(np.angle(phasor_i / phasor_q))
    return 180.0 if angle <= -180.0 else angle


def enable_envelopes(t, iout, en):
    """(edge, settled amplitude, envelope centres, envelope) of each enable,
    the settled amplitude taken over the last 10 us before its end."""
    t = np.asarray(t, dtype=float)
    iout = np.asarray(iout, dtype=float)
    found = []
    for edge, end in enable_windows(t, en):
        f_hz = frequency_hz(t, iout, end)
        settled = amp_ua(t, iout, end, f_hz=f_hz) * 1e-6
        centres, amplitude = envelope(t, iout, f_hz, edge, end)
        found.append((edge, settled, centres, amplitude))
    return found


def startup_times_us(t, iout, en):
    """Start-up time of each enable, to 90 % of that enable's settled amplitude."""
    times = []
    for edge, settled, centres, amplitude in enable_envelopes(t, iout, en):
        reached = np.flatnonzero(amplitude >= STARTUP_FRACTION * settled)
        if not len(reached):
            raise MeasurementError(f"iout never reaches 90 % of its settled amplitude after the enable at {edge * 1e6:.3f} us")
        times.append((centres[reached[0]] - edge) * 1e6)
    return times


def startup_us(t, iout, en):
    """Worse start-up time of the enables."""
    times = startup_times_us(t, iout, en)
    if not times:
        raise MeasurementError("en never rises")
    return max(times)


def settling(t, iout, en):
    """(overshoot %, settling time us) of each enable.

    The overshoot is the envelope's peak over the amplitude settled at the end
    of that enable, less one. The settling time is the last time, after the
    edge, that the envelope lies more than 1 % from that amplitude.
    """
    found = []
    for edge, settled, centres, amplitude in enable_envelopes(t, iout, en):
        outside = np.flatnonzero(np.abs(amplitude - settled) > SETTLE_BAND * settled)
        last = centres[outside[-1]] if len(outside) else edge
        found.append((100 * (np.max(amplitude) / settled - 1), (last - edge) * 1e6))
    if not found:
        raise MeasurementError("en never rises")
    return found


def env_ripple_pct(t, iout, qout, t_stop=None, span=RIPPLE_SPAN_S, f_hz=None):
    """Peak-to-peak of the cycle envelope over the span, in % of its mean, worse of I and Q."""
    t = np.asarray(t, dtype=float)
    stop = _stop_of(t, t_stop)
    if stop - span < t[0]:
        raise MeasurementError(f"the record is shorter than the {span * 1e6:g} us ripple window")
    if f_hz is None:
        f_hz = frequency_hz(t, iout, stop)
    ripple = []
    for x in (iout, qout):
        amplitude = cycle_envelope(t, x, f_hz, stop - span, stop)
        ripple.append(100 * (np.max(amplitude) - np.min(amplitude)) / np.mean(amplitude))
    return float(max(ripple))


def idd_ma(t, idd, t_stop=None, span=SETTLED_SPAN_S):
    """Mean supply current over the span, in mA."""
    stop = _stop_of(t, t_stop)
    return time_mean(t, idd, stop - span, stop) * 1e3


# ------------------------------------------------------------------------------
# Sustained-oscillation gate
# ------------------------------------------------------------------------------

def check_sustained(t, iout, qout, en=None):
    """Raise NoOscillation unless the run ends in a steady oscillation."""
    t = np.asarray(t, dtype=float)
    stop = float(t[-1])

    # whole cycles on both outputs
    for name, x in (("iout", iout), ("qout", qout)):
        cycles = whole_cycles(t, x, stop)
        if cycles < MIN_CYCLES:
            raise NoOscillation(f"no sustained oscillation: {name} holds {cycles} whole cycles in the last 10 us, {MIN_CYCLES} needed")

    # I amplitude
    f_hz = frequency_hz(t, iout, stop)
    amplitude = amp_ua(t, iout, stop, f_hz=f_hz)
    if amplitude <= 0.5 * AMP_TARGET_A * 1e6:
        raise NoOscillation(f"no sustained oscillation: iout amplitude {amplitude:.2f} uA in the last 10 us, more than half the {AMP_TARGET_A * 1e6:g} uA target needed")

    # The ripple window must follow the last enable, or a start-up would be
    # read as ripple and a short record would slip past the drift check.
    first = stop - RIPPLE_SPAN_S
    if en is not None:
        edge = enable_windows(t, en)[-1][0]
        if first < edge:
            raise MeasurementError(f"the record ends {(stop - edge) * 1e6:.2f} us after the last enable, at least {RIPPLE_SPAN_S * 1e6:g} us needed")
    elif first < t[0]:
        raise MeasurementError(f"the record is shorter than the {RIPPLE_SPAN_S * 1e6:g} us ripple window")

    # Steady envelope, against the window before and the first window of the
    # ripple span. A loop gain of 0.9997 loses only 1 % in 10 us but 5 % in 50 us.
    for name, x in (("iout", iout), ("qout", qout)):
        last = amp_ua(t, x, stop, f_hz=f_hz)
        for label, end in (("the window before", stop - SETTLED_SPAN_S),
                           (f"the window {(RIPPLE_SPAN_S - SETTLED_SPAN_S) * 1e6:g} us before", first + SETTLED_SPAN_S)):
            before = amp_ua(t, x, end, f_hz=f_hz)
            change = abs(last - before) / before if before > 0 else math.inf
            if change > STEADY_TOLERANCE:
                raise NoOscillation(f"no sustained oscillation: {name} amplitude in the last 10 us moved {100 * change:.2f} % from {label}, at most {100 * STEADY_TOLERANCE:g} % allowed")

    # every earlier enable settled before its disable
    if en is not None:
        for edge, end in enable_windows(t, en)[:-1]:
            settled = amp_ua(t, iout, end)
            if settled <= 0.5 * AMP_TARGET_A * 1e6:
                raise NoOscillation(f"no sustained oscillation before the disable at {end * 1e6:.2f} us: iout amplitude {settled:.2f} uA")


# ------------------------------------------------------------------------------
# Whole-macro figures
# ------------------------------------------------------------------------------

def measure_osc(waves):
    """Every osc figure, or NoOscillation when the gate fails."""
    figures = {}
    t, iout, qout = waves.t, waves.iout, waves.qout

    _check_timeline(t, waves.en)
    check_sustained(t, iout, qout, waves.en)

    f_hz = frequency_hz(t, iout)
    figures["freq_mhz"] = f_hz / 1e6
    figures["amp_i_ua"] = amp_ua(t, iout, f_hz=f_hz)
    figures["amp_q_ua"] = amp_ua(t, qout, f_hz=f_hz)
    figures["amp_match_pct"] = amp_match_pct(figures["amp_i_ua"], figures["amp_q_ua"])
    figures["thd_dbc"] = thd_dbc(t, iout, qout, f_hz=f_hz)
    figures["hd2_dbc"] = harmonic_dbc(t, iout, qout, 2, f_hz=f_hz)
    figures["hd3_dbc"] = harmonic_dbc(t, iout, qout, 3, f_hz=f_hz)
    figures["dc_i_ua"] = dc_ua(t, iout, f_hz=f_hz)
    figures["dc_q_ua"] = dc_ua(t, qout, f_hz=f_hz)
    figures["iq_phase_deg"] = iq_phase_deg(t, iout, qout, f_hz=f_hz)
    figures["startup_us"] = startup_us(t, iout, waves.en)
    settled = settling(t, iout, waves.en)
    figures["overshoot_pct"] = max(overshoot for overshoot, _ in settled)
    figures["settle_us"] = max(time for _, time in settled)
    figures["env_ripple_pct"] = env_ripple_pct(t, iout, qout, f_hz=f_hz)
    figures["idd_ma"] = idd_ma(t, waves.idd)
    return {name: figures[name] for name in FIGURES}


# Budgets of vctl's ripple in mV, peak, at f0, 2 f0 and 4 f0 (plan,
# section 7): at f0 it modulates the pair into HD2, at 2 f0 and 4 f0 into the
# odd harmonics.
VCTL_BUDGETS_MV = {1: 1.0, 2: 0.25, 4: 0.25}


def vctl_ripple_mv(t, vctl, f_hz, t_stop=None, span=SETTLED_SPAN_S):
    """Peak components of vctl at f0, 2 f0 and 4 f0 over the settled window, in mV."""
    phasors = harmonics(t, vctl, f_hz, t_stop, span, count=max(VCTL_BUDGETS_MV))
    return {k: 1e3 * abs(phasors[k]) for k in VCTL_BUDGETS_MV}


# ------------------------------------------------------------------------------
# Ready flag
# ------------------------------------------------------------------------------

def ready_margin(t, iout, en, ready):
    """(margin us, delay us) of ready after the second enable.

    The delay runs from the enable edge to the rising crossing of ready, and
    the margin is that delay less the settling time to 1 % of the same
    enable. ready must stay low from the disable to the second enable,
    allowing one reference clock period for the disabling write.
    """
    t = np.asarray(t, dtype=float)
    ready = np.asarray(ready, dtype=float)
    (_, disable), (second, _) = _check_timeline(t, en)
    level = 0.5 * float(np.max(en))

    # low while disabled
    disabled = (t >= disable + 1 / REFERENCE_CLOCK_HZ) & (t <= second)
    if np.any(ready[disabled] > level):
        first = float(t[disabled][np.argmax(ready[disabled] > level)])
        raise MeasurementError(f"ready is high at {first * 1e6:.3f} us while disabled")

    # first rise after the second enable
    above = ready > level
    rising = np.flatnonzero(~above[:-1] & above[1:] & (t[1:] > second))
    if not len(rising):
        raise MeasurementError(f"ready never rises after the enable at {second * 1e6:.3f} us")
    j = rising[0]
    rise = t[j] + (level - ready[j]) * (t[j + 1] - t[j]) / (ready[j + 1] - ready[j])

    settle_us = settling(t, iout, en)[1][1]
    delay_us = (rise - second) * 1e6
    return delay_us - settle_us, delay_us


def measure_ready(waves):
    """ready_margin_us and ready_delay_us of a record that holds ready."""
    if waves.ready is None:
        raise WaveformError(f"{waves.path}: no ready column")
    margin, delay = ready_margin(waves.t, waves.iout, waves.en, waves.ready)
    return {"ready_margin_us": margin, "ready_delay_us": delay}


# ------------------------------------------------------------------------------
# Reciprocal counter
# ------------------------------------------------------------------------------

def count_frequency(t, x, f_ref_hz=REFERENCE_CLOCK_HZ, cycles=20):
    """Frequency of the last whole cycles, counted in reference clock periods."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)

    # comparator level from the second half, then from the counted cycles
    found, _ = _window_crossings(t, x, 0.5 * (t[0] + t[-1]), t[-1])
    if len(found) < cycles + 1:
        raise MeasurementError(f"{len(found)} rising crossings in the second half of the record, {cycles + 1} needed")
    def counted(first, last, stop=None):
        half = 0.5 * (last - first) / cycles
        level = time_mean(t, x, first, last)
        return _window_crossings(t, x, first - half, last + half if stop is None else stop, level=level)[0]

    rising = counted(found[-cycles - 1], found[-1], stop=t[-1])

    # A crossing a few steps before the record's end may not pass the Schmitt
    # band at the counted level, so the cycles then end one crossing earlier.
    if len(rising) < cycles + 1 and len(found) > cycles + 1:
        rising = counted(found[-cycles - 2], found[-2])
    if len(rising) < cycles + 1:
        raise MeasurementError(f"{len(rising)} rising crossings in the counted span, {cycles + 1} needed")
    start, stop = rising[-cycles - 1], rising[-1]

    # reference edges at k / f_ref inside (start, stop]
    ticks = math.floor(stop * f_ref_hz) - math.floor(start * f_ref_hz)
    if ticks <= 0:
        raise MeasurementError("no reference clock edge in the counted span")
    return cycles * f_ref_hz / ticks
