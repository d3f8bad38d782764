"""Duty study of the phase-space table ("Mission Scenario Aware Analysis of Threshold Voltage
Degradation", Section 7.1): the distinctive duties, and the reader of the file that names them."""

import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import InputError, OptionError, RunFailed
from .fileio import read_input, write_atomic
from .missions import T_MAX_K, T_MIN_K, whole_periods
from .reference import period_map, power_map
from .repo import repo_path

INTERVAL_S = 600.0
DUTY_LOW = 0.01
DUTY_HIGH = 0.99
DUTY_COUNT = 35
K_RANGE = tuple(range(3, 13))
MARGIN_PP = 0.1  # a k is chosen when its RMS is within this of the largest k's (percentage points)
DOCUMENT_DUTIES_PERCENT = (1, 4, 9, 24, 82, 93, 97, 99)

FINE_COUNT = 981  # knot shifts during the simplex: a spline through duties 0.1 point apart
SPLINE_LIMIT_PP = 0.001
CHUNK_DUTIES = 32

SIMPLEX_STEP = 1.0
EVALUATIONS_PER_GAP = 400  # maxiter = maxfev = this times (k - 1)
# Clip the gap variables so that no gap falls below e^-30 of the largest one. A smaller gap
# would round two knots onto the same duty.
GAP_LIMIT = 15.0

FOLDER = "pslut"
FORMAT = "chardrift pslut duties 1"


def study_duties():
    """The 35 duties of both intervals, evenly spaced: 1 + 98 j / 34 percent."""
    duties = DUTY_LOW + (DUTY_HIGH - DUTY_LOW) * np.arange(DUTY_COUNT) / (DUTY_COUNT - 1)
    duties[-1] = DUTY_HIGH
    return duties


# ---- shifts after two intervals ----------------------------------------------------------------------

class Curves:
    """The expected shift after two 10-minute intervals, the first at each of the 35 study duties,
    the second at any duty: one curve of second duty per first duty."""

    def __init__(self, traps, frequency_Hz, temperature_K):
        self.period_s = 1.0 / frequency_Hz
        self.periods = whole_periods(INTERVAL_S, frequency_Hz)
        if self.periods is None:
            raise ValueError(f"{frequency_Hz:g} Hz gives no whole number of periods in 10 minutes")
        self.tau_c, self.tau_e = traps.times_at(temperature_K)
        self.eta = np.asarray(traps.eta_mV, dtype=np.float64)
        self.first = study_duties()
        _, b_first = self.interval_maps(self.first)
        self.weights = self.eta * b_first

    def interval_maps(self, duties):
        """(A, B) of one interval p <- A p + B, a row per duty and a column per trap."""
        duties = np.asarray(duties, dtype=np.float64)[:, None]
        a, b = period_map(self.tau_c, self.tau_e, duties, self.period_s)
        return power_map(a, b, self.periods)

    def values(self, second):
        """Shift (mV) of every first duty (rows) at each second duty (columns)."""
        second = np.asarray(second, dtype=np.float64)
        out = np.empty((len(self.first), len(second)))
        for start in range(0, len(second), CHUNK_DUTIES):
            stop = start + CHUNK_DUTIES
            a, b = self.interval_maps(second[start:stop])
            # From empty traps the two intervals leave p = A2 B1 + B2 (compose of the two maps).
            out[:, start:stop] = (np.einsum("in,jn->ij", self.weights, a)
                                  + np.einsum("jn,n->j", b, self.eta)[None, :])
        return out


class SplineCurves:
    """The curves read from a cubic spline through exact shifts at FINE_COUNT duties. The simplex
    takes its knot shifts from here because the exact sum over every trap costs milliseconds a
    knot; every RMS that the study reports is then taken again from the exact shifts."""

    def __init__(self, curves):
        from scipy.interpolate import CubicSpline
        fine = DUTY_LOW + (DUTY_HIGH - DUTY_LOW) * np.arange(FINE_COUNT) / (FINE_COUNT - 1)
        fine[-1] = DUTY_HIGH
        self.spline = CubicSpline(fine, curves.values(fine), axis=1)

    def __call__(self, second):
        return self.spline(np.asarray(second, dtype=np.float64))


# ---- the fit ------------------------------------------------------------------------------------------

def inner_duties(gaps):
    """k - 1 gap variables to the k - 2 inner duties: a softmax gives k - 1 gaps that fill
    (1%, 99%), and their cumulative sum places the knots, sorted and strictly inside."""
    gaps = np.clip(np.asarray(gaps, dtype=np.float64), -GAP_LIMIT, GAP_LIMIT)
    weights = np.exp(gaps - gaps.max())
    weights /= weights.sum()
    return DUTY_LOW + (DUTY_HIGH - DUTY_LOW) * np.cumsum(weights)[:-1]


def piecewise_linear(knots, values, x):
    """Linear interpolation of every row of values (one column per knot) at x.

    The knots must rise strictly and x must lie within them: np.interp would return a wrong
    value silently on either."""
    knots = np.asarray(knots, dtype=np.float64)
    values = np.atleast_2d(np.asarray(values, dtype=np.float64))
    x = np.asarray(x, dtype=np.float64)
    if knots.ndim != 1 or len(knots) < 2 or values.shape[1] != len(knots):
        raise ValueError(f"{len(knots)} knots against {values.shape[1]} values a row")
    if not np.all(np.isfinite(knots)) or not np.all(np.diff(knots) > 0):
        raise ValueError(f"knots not strictly rising: {knots.tolist()}")
    if not np.all((x >= knots[0]) & (x <= knots[-1])):
        raise ValueError(f"a point outside the knots {knots[0]:g} to {knots[-1]:g}")
    left = np.clip(np.searchsorted(knots, x, side="right") - 1, 0, len(knots) - 2)
    t = (x - knots[left]) / (knots[left + 1] - knots[left])
    return values[:, left] * (1.0 - t) + values[:, left + 1] * t


def rms_percent(fit, truth):
    return 100.0 * float(np.sqrt(np.mean(((fit - truth) / truth) ** 2)))


def fit_error(duties, truth, knot_values, grid):
    """RMS relative error (%) of the piecewise-linear fit through the duties (1% and 99% included)
    against the truth, one row per curve at the grid duties."""
    inner = duties[1:-1]
    middle = knot_values(inner) if len(inner) else np.empty((len(truth), 0))
    values = np.concatenate([truth[:, :1], middle, truth[:, -1:]], axis=1)
    return rms_percent(piecewise_linear(duties, values, grid), truth)


@dataclass
class Fit:
    k: int
    duties: np.ndarray  # k duties from 0.01 to 0.99
    rms_percent: float
    evaluations: int


def fit_duties(k, truth, knot_values, grid=None):
    """Place k - 2 inner duties by a Nelder-Mead simplex over k - 1 gap variables.

    The start is evenly spaced (every gap variable 0), the first simplex steps each variable by
    SIMPLEX_STEP, and the count is fixed: maxiter = maxfev = EVALUATIONS_PER_GAP (k - 1) with
    xatol = fatol = 0, so a run ends on the count or on a simplex that has shrunk to a point."""
    from scipy.optimize import minimize

    grid = study_duties() if grid is None else np.asarray(grid, dtype=np.float64)
    count = k - 1
    start = np.zeros(count)
    simplex = np.vstack([start, start + SIMPLEX_STEP * np.eye(count)])
    limit = EVALUATIONS_PER_GAP * count

    def objective(gaps):
        inner = inner_duties(gaps)
        if not (np.all(np.diff(inner) > 0) and inner[0] > DUTY_LOW and inner[-1] < DUTY_HIGH):
            raise RunFailed(f"duty study, k = {k}: the gap mapping gave knots out of order or "
                            f"outside 1% to 99%: {inner.tolist()}")
        return fit_error(np.concatenate([[DUTY_LOW], inner, [DUTY_HIGH]]), truth, knot_values, grid)

    result = minimize(objective, start, method="Nelder-Mead",
                      options={"maxiter": limit, "maxfev": limit, "xatol": 0.0, "fatol": 0.0,
                               "initial_simplex": simplex})
    if not math.isfinite(result.fun):
        raise RunFailed(f"duty study, k = {k}: the fit ended on a RMS of {result.fun}")
    duties = np.concatenate([[DUTY_LOW], inner_duties(result.x), [DUTY_HIGH]])
    return Fit(k=k, duties=duties, rms_percent=float(result.fun), evaluations=int(result.nfev))


def choose(fits):
    """The smallest k whose RMS is within MARGIN_PP of the largest k's."""
    for fit in fits:
        if not math.isfinite(fit.rms_percent):
            raise RunFailed(f"duty study: the RMS of k = {fit.k} is {fit.rms_percent}")
    if not fits:
        raise RunFailed("duty study: no fit to choose from")
    largest = max(fits, key=lambda fit: fit.k)
    within = [fit for fit in fits if fit.rms_percent <= largest.rms_percent + MARGIN_PP]
    return min(within, key=lambda fit: fit.k)


def check_spline(k, spline_rms, exact_rms):
    """The RMS that the simplex saw (spline knots) against the exact one, within SPLINE_LIMIT_PP."""
    gap = abs(spline_rms - exact_rms)
    if not gap <= SPLINE_LIMIT_PP:
        raise RunFailed(f"duty study, k = {k}: RMS {spline_rms:.6f}% with spline knots against "
                        f"{exact_rms:.6f}% exact, more than {SPLINE_LIMIT_PP} point apart")


# ---- the study ----------------------------------------------------------------------------------------

@dataclass
class Study:
    traps: str  # the trap set's file as reports name it
    trap_set: str
    frequency_Hz: float
    temperature_K: float
    command: str
    duties: np.ndarray  # the 35 study duties
    shift_mV: np.ndarray  # first duty (rows) by second duty (columns)
    fits: list
    chosen: Fit
    chosen_knots_mV: np.ndarray  # exact shifts at the chosen duties, a row per first duty


def run_study(traps, frequency_Hz, temperature_K, command, progress=None):
    from .traps import set_name

    curves = Curves(traps, frequency_Hz, temperature_K)
    grid = study_duties()
    truth = curves.values(grid)
    if not np.all(np.isfinite(truth)) or not np.all(truth > 0):
        raise RunFailed("duty study: a shift after the two intervals is not a positive number")
    spline = SplineCurves(curves)

    fits = []
    for done, k in enumerate(K_RANGE, 1):
        fit = fit_duties(k, truth, spline, grid)
        exact = fit_error(fit.duties, truth, curves.values, grid)
        check_spline(k, fit.rms_percent, exact)
        fits.append(Fit(k=k, duties=fit.duties, rms_percent=exact, evaluations=fit.evaluations))
        if progress is not None:
            progress(f"pslut study: {done} of {len(K_RANGE)} fits")

    chosen = choose(fits)
    knots = curves.values(chosen.duties)
    return Study(traps=repo_path(traps.path), trap_set=set_name(traps.path), frequency_Hz=frequency_Hz,
                 temperature_K=temperature_K, command=command, duties=grid, shift_mV=truth, fits=fits,
                 chosen=chosen, chosen_knots_mV=knots)


def chosen_fit(study):
    """The fit through the chosen duties at every study duty, a row per first duty (mV)."""
    return piecewise_linear(study.chosen.duties, study.chosen_knots_mV, study.duties)


# ---- output files -------------------------------------------------------------------------------------

def _number(value):
    return f"{float(value):.12g}"


def _percent(duties, digits=2):
    return " ".join(f"{100.0 * d:.{digits}f}" for d in duties)


def duties_text(study):
    chosen = study.chosen
    lines = [
        "# Distinctive duties of the phase-space table, chosen by chardrift pslut study.",
        "# One `key: value` a line. duties: the k duties as fractions, rising, from 0.01 to 0.99;",
        "# rms_percent: RMS relative error of the piecewise-linear fit through them over the",
        "# 1,225 two-interval scenarios.",
        f"format: {FORMAT}",
        f"command: {study.command}",
        f"traps: {study.traps}",
        f"trap_set: {study.trap_set}",
        f"frequency_Hz: {_number(study.frequency_Hz)}",
        f"temperature_K: {_number(study.temperature_K)}",
        f"k: {chosen.k}",
        f"rms_percent: {_number(chosen.rms_percent)}",
        "duties: " + " ".join(repr(float(d)) for d in chosen.duties),
    ]
    return "\n".join(lines) + "\n"


def csv_text(study):
    fit = chosen_fit(study)
    lines = [
        f"# chardrift pslut study: {study.trap_set} trap set ({study.traps}), "
        f"{_number(study.frequency_Hz)} Hz, {_number(study.temperature_K)} K",
        f"# command: {study.command}",
        "# Two sections, each under a `# section:` line with its own column line.",
        "# curves: shift after a 10-minute interval at the first duty and one at the second,",
        "# and the piecewise-linear fit through the chosen duties (k = "
        f"{study.chosen.k}); rms: the fit's RMS relative error against k.",
        "# section: curves",
        "first_duty_percent,second_duty_percent,shift_mV,fit_mV,relative_error_percent",
    ]
    for i, first in enumerate(study.duties):
        for j, second in enumerate(study.duties):
            shift, value = study.shift_mV[i, j], fit[i, j]
            lines.append(f"{100 * first:.6g},{100 * second:.6g},{shift:.9g},{value:.9g},"
                         f"{100 * (value - shift) / shift:.6g}")
    lines += ["# section: rms", "k,rms_percent,chosen,evaluations,duties_percent"]
    for f in study.fits:
        lines.append(f"{f.k},{f.rms_percent:.6g},{int(f is study.chosen)},{f.evaluations},"
                     f"{_percent(f.duties, 4)}")
    return "\n".join(lines) + "\n"


def markdown_text(study):
    chosen = study.chosen
    largest = max(study.fits, key=lambda f: f.k)
    lines = [
        f"# Duty study: {study.trap_set} trap set, {_number(study.frequency_Hz)} Hz, "
        f"{_number(study.temperature_K)} K",
        "",
        f"Made by `{study.command}` from `{study.traps}`.",
        "",
        "Each scenario is two 10-minute intervals of square stress, the first at one of 35 duties "
        "and the second at another, and the shift after 20 minutes is the trap expectation with "
        "each trap's own activation energies. The 35 duties are evenly spaced from 1% to 99% "
        "(1 + 98 j / 34 percent), so there are 1,225 scenarios. For each k the k - 2 inner duties "
        "are placed by a Nelder-Mead simplex so that piecewise-linear interpolation in the second "
        "duty has the least RMS relative error over all scenarios.",
        "",
        "## RMS against k",
        "",
        "| k | RMS relative error (%) | duties (%) |",
        "|---|---|---|",
    ]
    for f in study.fits:
        mark = " (chosen)" if f is chosen else ""
        lines.append(f"| {f.k}{mark} | {f.rms_percent:.3f} | {_percent(f.duties).replace(' ', ', ')} |")
    lines += [
        "",
        f"The chosen k is the smallest whose RMS is within {MARGIN_PP} percentage point of "
        f"k = {largest.k} ({largest.rms_percent:.3f}%): k = {chosen.k}, {chosen.rms_percent:.3f}%.",
        "",
        "## Chosen duties",
        "",
        "| source | k | duties (%) |",
        "|---|---|---|",
        f"| this study | {chosen.k} | {_percent(chosen.duties).replace(' ', ', ')} |",
        f"| the document | {len(DOCUMENT_DUTIES_PERCENT)} | "
        f"{', '.join(str(d) for d in DOCUMENT_DUTIES_PERCENT)} |",
        "",
        "The document's duties (\"Mission Scenario Aware Analysis of Threshold Voltage Degradation\", "
        "Section 7.1) are for its 22 nm set and are printed for comparison only.",
    ]
    return "\n".join(lines) + "\n"


def figure(study):
    """Shift against the second duty, coloured by the first, in the manner of Figure 7.1."""
    from matplotlib import cm, colors
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    fig = Figure(figsize=(7.5, 5.0), layout="constrained")
    FigureCanvasAgg(fig)
    ax = fig.subplots()
    scale = colors.Normalize(vmin=100 * DUTY_LOW, vmax=100 * DUTY_HIGH)
    colour = cm.ScalarMappable(norm=scale, cmap="viridis")
    for i, first in enumerate(study.duties):
        c = colour.to_rgba(100 * first)
        ax.plot(100 * study.duties, study.shift_mV[i], "o", ms=2.5, color=c)
        ax.plot(100 * study.chosen.duties, study.chosen_knots_mV[i], "-", lw=0.9, color=c)
    for d in study.chosen.duties:
        ax.axvline(100 * d, color="0.6", lw=0.6, ls=":")
    ax.set_xlabel("duty of the second 10-minute interval (%)")
    ax.set_ylabel("threshold shift after 20 min (mV)")
    ax.set_xlim(0, 100)
    ax.set_title(f"{study.trap_set} trap set, {_number(study.frequency_Hz)} Hz, "
                 f"{_number(study.temperature_K)} K: points simulated, lines through "
                 f"k = {study.chosen.k} duties", fontsize=9)
    fig.colorbar(colour, ax=ax, label="duty of the first interval (%)")
    return fig


def write_study(study, out):
    from .plots import save_png

    folder = Path(out) / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    written = [write_atomic(folder / "duty_study.csv", csv_text(study)),
               write_atomic(folder / "duty_study.md", markdown_text(study))]
    save_png(folder / "duty_study.png", figure(study))
    written.append(folder / "duty_study.png")
    # duties.txt last: the table build reads it, so it only appears beside a whole study
    written.append(write_atomic(folder / "duties.txt", duties_text(study)))
    return written


# ---- reader of duties.txt -----------------------------------------------------------------------------

@dataclass(frozen=True)
class StudyDuties:
    duties: tuple
    k: int
    rms_percent: float
    frequency_Hz: float
    temperature_K: float
    trap_set: str
    traps: str
    command: str
    path: str


KEYS = ("format", "command", "traps", "trap_set", "frequency_Hz", "temperature_K", "k", "rms_percent",
        "duties")


def _float(path, line, key, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(path, line, key, f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(path, line, key, f"{text!r} is not a finite number")
    return value


def read_duties(path, trap_set=None, temperature_K=None):
    """The study's duties.txt; every fault is an InputError naming file, line and field. With
    trap_set or temperature_K, a study of another set or temperature is refused as well."""
    path = Path(path)
    text = read_input(path, "duties", "no duty study here; run chardrift pslut study first")
    found = {}
    for lineno, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, colon, value = stripped.partition(":")
        key, value = key.strip(), value.strip()
        if not colon or key not in KEYS:
            raise InputError(path, lineno, key if colon else "line",
                             f"expected `key: value` with a key from {', '.join(KEYS)}")
        if key in found:
            raise InputError(path, lineno, key, f"given twice (first on line {found[key][0]})")
        if not value:
            raise InputError(path, lineno, key, "empty value")
        found[key] = (lineno, value)
    for key in KEYS:
        if key not in found:
            raise InputError(path, 0, key, "missing")

    line = {key: found[key][0] for key in KEYS}
    if found["format"][1] != FORMAT:
        raise InputError(path, line["format"], "format", f"{found['format'][1]!r}, expected {FORMAT!r}")
    frequency = _float(path, line["frequency_Hz"], "frequency_Hz", found["frequency_Hz"][1])
    if frequency <= 0:
        raise InputError(path, line["frequency_Hz"], "frequency_Hz", f"{frequency:g} Hz: must be positive")
    temperature = _float(path, line["temperature_K"], "temperature_K", found["temperature_K"][1])
    if not T_MIN_K <= temperature <= T_MAX_K:
        raise InputError(path, line["temperature_K"], "temperature_K",
                         f"{temperature:g} K is outside {T_MIN_K:g} to {T_MAX_K:g} K")
    rms = _float(path, line["rms_percent"], "rms_percent", found["rms_percent"][1])
    if rms < 0:
        raise InputError(path, line["rms_percent"], "rms_percent", f"{rms:g} is negative")
    k_text = found["k"][1]
    if not k_text.isdigit() or int(k_text) not in K_RANGE:
        raise InputError(path, line["k"], "k", f"{k_text!r}: an integer from {K_RANGE[0]} to {K_RANGE[-1]}")
    k = int(k_text)

    duties = [_float(path, line["duties"], "duties", word) for word in found["duties"][1].split()]
    if len(duties) != k:
        raise InputError(path, line["duties"], "duties", f"{len(duties)} duties, but k is {k}")
    if duties[0] != DUTY_LOW or duties[-1] != DUTY_HIGH:
        raise InputError(path, line["duties"], "duties",
                         f"must run from {DUTY_LOW} to {DUTY_HIGH}, not {duties[0]:g} to {duties[-1]:g}")
    if not all(b > a for a, b in zip(duties, duties[1:])):
        raise InputError(path, line["duties"], "duties", "not strictly rising")

    if trap_set is not None and found["trap_set"][1] != trap_set:
        raise InputError(path, line["trap_set"], "trap_set",
                         f"a study of the {found['trap_set'][1]} set, not of {trap_set}")
    if temperature_K is not None and temperature != float(temperature_K):
        raise InputError(path, line["temperature_K"], "temperature_K",
                         f"a study at {temperature:g} K, not at {float(temperature_K):g} K")
    return StudyDuties(duties=tuple(duties), k=k, rms_percent=rms, frequency_Hz=frequency,
                       temperature_K=temperature, trap_set=found["trap_set"][1], traps=found["traps"][1],
                       command=found["command"][1], path=str(path))


# ---- command --------------------------------------------------------------------------------------------

def check_options(args):
    """--frequency and --temperature, each an OptionError naming its option."""
    frequency = args.frequency
    if not math.isfinite(frequency) or frequency <= 0:
        raise OptionError("--frequency", f"{frequency:g} Hz: give a finite frequency above 0")
    if whole_periods(INTERVAL_S, frequency) is None:
        raise OptionError("--frequency", f"{frequency:g} Hz: a 10-minute interval must be a whole "
                                         "number of periods")
    temperature = args.temperature
    if not (math.isfinite(temperature) and T_MIN_K <= temperature <= T_MAX_K):
        raise OptionError("--temperature", f"{temperature:g} K: give a temperature from {T_MIN_K:g} "
                                           f"to {T_MAX_K:g} K, the missions' range")


def command_line(args, traps_path):
    words = ["chardrift", "pslut", "study", "--traps", repo_path(traps_path),
             "--frequency", _number(args.frequency), "--temperature", _number(args.temperature),
             "--out", str(args.out)]
    return shlex.join(words)


def cmd_pslut(args):
    from .traps import default_traps_path, load_traps

    check_options(args)
    traps_path = args.traps if args.traps is not None else default_traps_path()
    traps = load_traps(traps_path)
    study = run_study(traps, args.frequency, args.temperature, command_line(args, traps_path),
                      progress=lambda text: print(text, file=sys.stderr, flush=True))
    for path in write_study(study, args.out):
        print(f"wrote {path}")
    chosen = study.chosen
    print(f"duties (k = {chosen.k}, RMS {chosen.rms_percent:.3f}%): {_percent(chosen.duties)}")
    return 0
