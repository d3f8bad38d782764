"""The phase-space table at T0 ("Mission Scenario Aware Analysis of Threshold Voltage Degradation",
Section 7.1): the duty study that picks its distinctive duties, the state family (D, C, R) on the
CET map at T0 with its step and projection, the table of 10-minute steps, and missions through it."""

import math
import shlex
import sys
from bisect import bisect_right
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


# ---- the state family at T0 --------------------------------------------------------------------------
#
# A state (D, C, R) stands for the occupancy of every bin k of the CET map at T0
#
#     p_k = q_k (1 - exp(-C / tau_c,k - C kappa / tau_e,k)) exp(-R / tau_e,k)
#     q_k = 1 / (1 + kappa tau_c,k / tau_e,k),   kappa = (1 - delta) / delta
#
# a fresh map after constant stress of duty delta for C / delta, then a recovery of R. delta is not
# stored: it is solved from sum eta_k p_k = D. The solvers work in y = log delta and
# u = log(R + R_FLOOR_S), on log D and log F.

STEP_S = 600.0
FAST_S = 600.0
# The table's map has 2 bins a decade (929 bins on the default set, against 8,785 at 8 a decade).
# A day at duty 1, 0.99, 0.5 or 0.1, or a day at 0.9 and one at 0, ends within 0.016 mV of the map
# at 8 a decade, and every entry costs a tenth.
TABLE_BINS_PER_DECADE = 2
FREQUENCIES_HZ = (1.0, 10.0)
DELTA_MIN = 1e-15
Y_MIN = math.log(DELTA_MIN)
R_FLOOR_S = 1e-8
R_CAP_S = 1e12
R_START_S = 0.1
U_LOW = math.log(R_FLOOR_S)
U_HIGH = math.log(R_FLOOR_S + R_CAP_S)
# Exponents are floored here: exp() of a subnormal result runs about 60 times slower, and a bin
# at exp(-300) of its step carries nothing that a shift of 1e-3 mV could show.
EXP_FLOOR = -300.0
SOLVE_LIMIT = 100
TOL_D = 1e-12
TOL_SIGN = 1e-8
TOL_F = 1e-10
TOL_U = 1e-10
SOLVER = "secant-newton 1"

# how a projection ended
ZERO_R = 0  # F at or above the family's at R = 0: R' = 0
MATCHED = 1  # D and F both matched
EDGE = 2  # F not reached before delta = 1: delta' = 1 and R' where the family's D is D'
BEYOND = 3  # D above the family's at delta = 1 and R = 0: clamped there
UNCONVERGED = 4
STATUS_TEXT = {ZERO_R: "R' = 0", MATCHED: "matched", EDGE: "delta' = 1, F not reached",
               BEYOND: "D' beyond the family, clamped", UNCONVERGED: "not converged"}


def _rows(x):
    return np.atleast_1d(np.asarray(x, dtype=np.float64))


class Family:
    """The CET map at T0 on TABLE_BINS_PER_DECADE bins a decade, bins with tau_e < FAST_S first,
    and the occupancy that a state (D, C, R) stands for."""

    def __init__(self, traps, bins_per_decade=TABLE_BINS_PER_DECADE):
        from .cetmap import cet_map
        from .traps import set_name

        cmap = cet_map(traps, traps.T0, bins_per_decade)
        fast = cmap.tau_e < FAST_S
        order = np.argsort(~fast, kind="stable")
        self.tau_c = np.ascontiguousarray(cmap.tau_c[order])
        self.tau_e = np.ascontiguousarray(cmap.tau_e[order])
        self.eta = np.ascontiguousarray(cmap.eta_mV[order])
        self.fast = int(fast.sum())
        self.inv_c = 1.0 / self.tau_c
        self.inv_e = 1.0 / self.tau_e
        self.ratio = self.tau_c / self.tau_e
        self.eta_e = self.eta * self.inv_e
        self.total_mV = float(self.eta.sum())
        self.T0 = float(traps.T0)
        self.bins_per_decade = int(bins_per_decade)
        self.trap_set = set_name(traps.path)
        self.traps_path = repo_path(traps.path)
        self.fingerprint = fingerprint(traps)
        self._maps = {}

    def __len__(self):
        return int(self.eta.size)

    def sums(self, M, w):
        """(sum over all bins, sum over the fast bins) of w * M, a row each."""
        f = np.einsum("ij,j->i", M[:, :self.fast], w[:self.fast])
        s = np.einsum("ij,j->i", M[:, self.fast:], w[self.fast:])
        return f + s, f

    def shifts(self, p):
        """(D, F) of occupancies, a row each."""
        return self.sums(np.atleast_2d(p), self.eta)

    def _parts(self, y, C, R):
        y, C, R = _rows(y)[:, None], _rows(C)[:, None], _rows(R)[:, None]
        kappa = np.expm1(-y)
        q = 1.0 / (1.0 + kappa * self.ratio)
        e1 = np.exp(np.maximum(-R * self.inv_e, EXP_FLOOR))
        e2 = np.exp(np.maximum(-C * self.inv_c - (C * kappa + R) * self.inv_e, EXP_FLOOR))
        return q * (e1 - e2), q, e2, kappa, C

    def occupancy(self, y, C, R):
        """p of each state (y = log delta, C, R), a row each."""
        return self._parts(y, C, R)[0]

    def evaluate(self, y, C, R):
        """D, F and their derivatives in y and in R, a value per row."""
        p, q, e2, kappa, C = self._parts(y, C, R)
        dp = q * (C * self.inv_e * e2 - self.ratio * p)  # d p / d kappa
        D, F = self.sums(p, self.eta)
        Dk, Fk = self.sums(dp, self.eta)
        DR, FR = self.sums(p, self.eta_e)
        scale = -(kappa[:, 0] + 1.0)  # d kappa / d y
        return D, F, Dk * scale, Fk * scale, -DR, -FR

    def step_map(self, duty, frequency_Hz):
        """(A, B) of one 10-minute step p <- A p + B, by the closed-form power of one period."""
        key = (float(duty), float(frequency_Hz))
        hit = self._maps.get(key)
        if hit is None:
            periods = whole_periods(STEP_S, frequency_Hz)
            if periods is None:
                raise ValueError(f"{frequency_Hz:g} Hz gives no whole number of periods in {STEP_S:g} s")
            a, b = period_map(self.tau_c, self.tau_e, key[0], 1.0 / key[1])
            hit = self._maps[key] = power_map(a, b, periods)
        return hit

    # ---- delta from D ----

    def solve(self, D, C, R, start=None):
        """y = log delta of each state, and its clamp: 1 where D is at or above the family's at
        delta = 1, -1 where it is at or below the family's at DELTA_MIN, else 0.

        Newton on log D in y inside a bracket, bisecting where a step leaves it, SOLVE_LIMIT
        iterations at most; a row stops once its log D is within TOL_D."""
        D, C, R = _rows(D), _rows(C), _rows(R)
        n = D.size
        top = self.shifts(self.occupancy(np.zeros(n), C, R))[0]
        bottom = self.shifts(self.occupancy(np.full(n, Y_MIN), C, R))[0]
        clamp = np.where(D >= top, 1, np.where(D <= bottom, -1, 0)).astype(np.int8)
        y = np.where(clamp == 1, 0.0, Y_MIN)
        y = y.copy()
        low = np.full(n, Y_MIN)
        high = np.zeros(n)
        guess = np.full(n, math.log(0.5)) if start is None else np.clip(_rows(start), Y_MIN, 0.0)
        work = np.flatnonzero(clamp == 0)
        y[work] = np.where(guess[work] > Y_MIN, guess[work], 0.5 * Y_MIN)
        target = np.log(D)
        done = np.zeros(n, dtype=bool)
        done[clamp != 0] = True
        for _ in range(SOLVE_LIMIT):
            act = np.flatnonzero(~done)
            if act.size == 0:
                break
            ya = y[act]
            Dv, _, Dy, _, _, _ = self.evaluate(ya, C[act], R[act])
            r = np.log(Dv) - target[act]
            hit = np.abs(r) <= TOL_D
            hi = np.where(r > 0, ya, high[act])
            lo = np.where(r > 0, low[act], ya)
            with np.errstate(divide="ignore", invalid="ignore"):
                nxt = ya - r * Dv / Dy
            inside = (nxt > lo) & (nxt < hi)
            nxt = np.where(inside, nxt, 0.5 * (lo + hi))
            y[act] = np.where(hit, ya, nxt)
            low[act], high[act] = lo, hi
            done[act] = hit
        if not done.all():
            bad = int(np.flatnonzero(~done)[0])
            raise RunFailed(f"phase-space state D = {D[bad]:.12g} mV, C = {C[bad]:.12g} s, R = {R[bad]:.12g} s: "
                            f"delta not solved in {SOLVE_LIMIT} iterations")
        return y, clamp

    # ---- projection back into the family ----

    def project(self, D, F, C, start, start_R=None):
        """(y, R, status) of the family member at capture reach C with shift D and fast shift F.

        R' = 0 if F is at or above the family's at R = 0. Otherwise R' is the root of the fast
        shift along the curve of states with shift D (delta solved at each R, rising with R):
        Newton steps on that curve inside a bracket in u, an Illinois secant between the
        bracket's ends or a bisection where a step leaves it, and Newton steps in y, inside the
        y of the bracket's ends, that keep y on the curve. Where the curve ends at delta = 1
        before F is reached, R' is that end (EDGE). The search starts at R = 0, or at start_R
        where given. At most SOLVE_LIMIT iterations; a row stops once it has converged."""
        D, F, C = _rows(D), _rows(F), _rows(C)
        n = D.size
        target_D = np.log(D)
        target_F = np.log(np.maximum(F, 1e-300))
        y = np.clip(_rows(start), Y_MIN, 0.0).copy()
        if start_R is None:
            u = np.full(n, U_LOW)
        else:
            u = np.clip(np.log(_rows(start_R) + R_FLOOR_S), U_LOW, U_HIGH)
        u_low, u_high = np.full(n, U_LOW), np.full(n, U_HIGH)
        g_low, g_high = np.full(n, np.nan), np.full(n, np.nan)
        y_end_low, y_end_high = np.full(n, Y_MIN), np.zeros(n)  # y on the curve at the bracket's ends
        y_low, y_high = np.full(n, Y_MIN), np.zeros(n)  # the bracket of y at this u
        side = np.zeros(n, dtype=np.int8)  # the bracket's end moved last: 1 low, -1 high
        status = np.full(n, UNCONVERGED, dtype=np.int8)
        u_first = math.log(R_FLOOR_S + R_START_S)

        for _ in range(SOLVE_LIMIT):
            act = np.flatnonzero(status == UNCONVERGED)
            if act.size == 0:
                break
            ya, ua = y[act], u[act]
            zero_R = ua <= U_LOW
            R = np.where(zero_R, 0.0, np.exp(ua) - R_FLOOR_S)
            Dv, Fv, Dy, Fy, DR, FR = self.evaluate(ya, C[act], R)
            Fv = np.maximum(Fv, 1e-300)
            rD = np.log(Dv) - target_D[act]
            rF = np.log(Fv) - target_F[act]
            a, c = Dy / Dv, Fy / Fv
            b, d = DR * (R + R_FLOOR_S) / Dv, FR * (R + R_FLOOR_S) / Fv

            # Newton in y on log D
            matched = np.abs(rD) <= TOL_D
            beyond = (ya >= 0.0) & (rD < 0) & ~matched  # needs delta > 1: R is too large
            below = (ya <= Y_MIN) & (rD > 0) & ~matched  # needs delta < DELTA_MIN: R too small
            yl = np.where(rD > 0, y_low[act], ya)
            yh = np.where(rD > 0, ya, y_high[act])
            with np.errstate(divide="ignore", invalid="ignore"):
                dy = -rD / a
            dy = np.where(beyond | below | ~np.isfinite(dy), 0.0, dy)
            yn = np.clip(ya + dy, Y_MIN, 0.0)
            ends = ((yn == 0.0) & (yh == 0.0)) | ((yn == Y_MIN) & (yl == Y_MIN))
            yn = np.where(((yn > yl) & (yn < yh)) | ends, yn, 0.5 * (yl + yh))

            # the fast-shift mismatch on the curve, to first order in the y step
            sure = (np.abs(rD) <= TOL_SIGN) | beyond | below
            G = np.where(beyond, -np.inf, np.where(below, np.inf, rF + c * dy))
            zero = sure & zero_R & (G <= 0) & (matched | beyond)
            up = sure & (G > 0)
            down = sure & (G <= 0) & ~zero_R

            lo, hi = u_low[act], u_high[act]
            gl, gh = g_low[act], g_high[act]
            yel, yeh = y_end_low[act], y_end_high[act]
            # Illinois: an end kept twice in a row counts half, so the secant cannot stall on it
            sd = side[act]
            gh = np.where(up & (sd == 1), 0.5 * gh, gh)
            gl = np.where(down & (sd == -1), 0.5 * gl, gl)
            lo, gl, yel = np.where(up, ua, lo), np.where(up, G, gl), np.where(up, ya + dy, yel)
            hi, gh, yeh = np.where(down, ua, hi), np.where(down, G, gh), np.where(down, ya + dy, yeh)
            side[act] = np.where(up, 1, np.where(down, -1, sd))
            edge = sure & (ya >= 0.0) & matched & (G > 0) & ~zero_R

            with np.errstate(divide="ignore", invalid="ignore"):
                slope = d - c * b / a
                un = np.where(beyond, ua - rD / b, ua - G / slope)
                secant = lo + (hi - lo) * gl / (gl - gh)
            # a Newton step is taken where it stays inside the bracket and goes less than half its width
            newton = np.isfinite(un) & (un > lo) & (un < hi) & (np.abs(un - ua) < 0.5 * (hi - lo)) & ~zero_R
            small = newton & ~beyond & (np.abs(un - ua) <= TOL_U)
            done = (sure & ~zero_R & (matched | beyond)
                    & ((np.abs(G) <= TOL_F) | (hi - lo <= TOL_U) | edge | small))
            secant_ok = np.isfinite(gl) & np.isfinite(gh) & np.isfinite(secant) & (secant > lo) & (secant < hi)
            un = np.where(newton, un, np.where(secant_ok, secant, 0.5 * (lo + hi)))
            # R = 0 not tried yet below a high end: try it; from R = 0 with no high end: a first guess
            un = np.where(down & np.isnan(gl), U_LOW, un)
            un = np.where(up & zero_R & np.isnan(gh), np.maximum(u_first, lo), un)
            move = (up | down) & ~done & ~zero

            # y at the new u: first order after a Newton step, else between the ends' y
            with np.errstate(divide="ignore", invalid="ignore"):
                first = ya + dy - (b / a) * (un - ua)
                between = yel + (yeh - yel) * (un - lo) / (hi - lo)
            predicted = np.where(newton, first, between)
            predicted = np.where(np.isfinite(predicted), predicted, 0.5 * (yel + yeh))
            predicted = np.clip(predicted, yel, yeh)

            y[act] = np.where(move, predicted, np.where(done | zero, ya, yn))
            u[act] = np.where(move, un, ua)
            y_low[act] = np.where(move, yel, yl)
            y_high[act] = np.where(move, yeh, yh)
            u_low[act], u_high[act], g_low[act], g_high[act] = lo, hi, gl, gh
            y_end_low[act], y_end_high[act] = yel, yeh
            finished = np.where(zero, np.where(beyond, BEYOND, ZERO_R),
                                np.where(beyond | edge, EDGE, MATCHED))
            status[act] = np.where(zero | done, finished, UNCONVERGED)

        R = np.where(u <= U_LOW, 0.0, np.exp(u) - R_FLOOR_S)
        return y, R, status

    # ---- one step without the table ----

    def fresh_step(self, duty, frequency_Hz):
        """The first step from the empty map, exactly: (D', F', p')."""
        _, B = self.step_map(duty, frequency_Hz)
        D, F = self.shifts(B)
        return float(D[0]), float(F[0]), B


def fingerprint(traps):
    """A short hash of the trap set's times and steps at T0: a table names the set it was built on."""
    import hashlib

    h = hashlib.sha256()
    for x in (traps.tau_c, traps.tau_e, traps.eta_mV):
        h.update(np.ascontiguousarray(x, dtype=np.float64).tobytes())
    h.update(repr(float(traps.T0)).encode())
    return h.hexdigest()[:16]


def compute_states(family, duties, frequencies, D, C, R):
    """Every entry of the given grid states: (clamp, D', R', status), the last three shaped
    (states, frequencies, duties). Each state's rows are its own, so a state comes out the same
    whatever other states share the call."""
    D, C, R = _rows(D), _rows(C), _rows(R)
    y, clamp = family.solve(D, C, R)
    p = family.occupancy(y, C, R)
    # A state beyond the family's reach stands for the occupancy at the clamped delta scaled to
    # its own D, so that D' runs on smoothly across the edge of the reachable states.
    reach = family.shifts(p)[0]
    p *= np.where(clamp != 0, D / reach, 1.0)[:, None]
    maps = [family.step_map(d, f) for f in frequencies for d in duties]
    A = np.array([m[0] for m in maps])
    B = np.array([m[1] for m in maps])
    kinds = len(maps)
    P = (A[None, :, :] * p[:, None, :] + B[None, :, :]).reshape(len(D) * kinds, len(family))
    D2, F2 = family.shifts(P)
    step_duty = np.tile(np.asarray(duties, dtype=np.float64), len(frequencies))
    C2 = (C[:, None] + step_duty[None, :] * STEP_S).ravel()
    _, R2, status = family.project(D2, F2, C2, np.repeat(y, kinds))
    if (status == UNCONVERGED).any():
        row = int(np.flatnonzero(status == UNCONVERGED)[0])
        s, k = divmod(row, kinds)
        f, d = divmod(k, len(duties))
        raise RunFailed(f"phase-space entry D = {D[s]:.12g} mV, C = {C[s]:.12g} s, R = {R[s]:.12g} s, "
                        f"duty {duties[d]:.12g}, {frequencies[f]:g} Hz: the projection did not converge "
                        f"in {SOLVE_LIMIT} iterations")
    shape = (len(D), len(frequencies), len(duties))
    return clamp, D2.reshape(shape), R2.reshape(shape), status.reshape(shape)


# ---- the table ----------------------------------------------------------------------------------------

TABLE_FORMAT = "chardrift pslut table 1"
TABLE_FOLDER = "pslut"
D_COUNT = 48
D_MIN_MV = 1e-3
C_GRID_S = 10.0 ** (np.arange(-4, 17) / 2.0)
R_GRID_S = np.concatenate([[0.0], C_GRID_S])
R_OFFSET_S = 1e-2  # R' is interpolated as log(R' + R_OFFSET_S): R's first grid value above 0
NOT_COMPUTED = -2  # clamp of a state whose entries are not in the table yet
NO_ENTRY = -1
ARRAYS = ("d_grid", "c_grid", "r_grid", "duties", "frequencies", "d_next", "r_next", "status", "clamp",
          "meta")
META_KEYS = ("format", "trap_set", "traps", "fingerprint", "T0_K", "bins_per_decade", "bins",
             "total_eta_mV", "step_s", "fast_s", "solver", "duties_file", "duties_command", "command")
SAVE_EVERY_S = 120.0


def d_grid(total_mV):
    """D_COUNT values from D_MIN_MV to the set's total eta, evenly spaced in log D."""
    grid = np.exp(np.linspace(math.log(D_MIN_MV), math.log(total_mV), D_COUNT))
    grid[0], grid[-1] = D_MIN_MV, total_mV
    return grid


def table_path(folder, trap_set):
    return Path(folder) / TABLE_FOLDER / f"{trap_set}.npz"


def table_duties(study):
    """The table's duties: the study's distinctive duties and 1 (duty 0 is exact in the family)."""
    return tuple(study.duties) + ((1.0,) if study.duties[-1] < 1.0 else ())


class Table:
    """D' and R' of every grid state (D, C, R) at each table duty and frequency, filled on demand."""

    def __init__(self, path, meta, duties, frequencies, d_grid, d_next, r_next, status, clamp):
        self.path = Path(path)
        self.meta = meta
        self.duties = tuple(float(d) for d in duties)
        self.frequencies = tuple(float(f) for f in frequencies)
        self.d_grid = d_grid
        self.c_grid = C_GRID_S
        self.r_grid = R_GRID_S
        self.d_next, self.r_next, self.status, self.clamp = d_next, r_next, status, clamp
        self.added = 0  # states computed since the table was read
        self._log_d = np.log(d_grid).tolist()
        self._log_c = np.log(C_GRID_S).tolist()
        self._log_r = np.log(R_GRID_S[1:]).tolist()
        self._duty_list = list(self.duties)
        # what a look-up reads, flat: log D', log(R' + R_OFFSET_S) and a clamped flag per entry
        self._next_log_d = np.full(d_next.size, np.nan)
        self._next_log_r = np.full(d_next.size, np.nan)
        self._next_flag = np.zeros(d_next.size, dtype=bool)
        self._derive(np.flatnonzero(clamp.reshape(-1) != NOT_COMPUTED))

    @classmethod
    def empty(cls, path, family, study, command):
        meta = {"format": TABLE_FORMAT, "trap_set": family.trap_set, "traps": family.traps_path,
                "fingerprint": family.fingerprint, "T0_K": family.T0,
                "bins_per_decade": family.bins_per_decade, "bins": len(family),
                "total_eta_mV": family.total_mV, "step_s": STEP_S, "fast_s": FAST_S, "solver": SOLVER,
                "duties_file": repo_path(study.path), "duties_command": study.command, "command": command}
        duties = table_duties(study)
        grid = d_grid(family.total_mV)
        states = (len(grid), len(C_GRID_S), len(R_GRID_S))
        entries = states + (len(FREQUENCIES_HZ), len(duties))
        return cls(path, meta, duties, FREQUENCIES_HZ, grid, np.full(entries, np.nan), np.full(entries, np.nan),
                   np.full(entries, NO_ENTRY, dtype=np.int8), np.full(states, NOT_COMPUTED, dtype=np.int8))

    @classmethod
    def read(cls, path, family):
        """A table file, checked array by array; InputError (file and field) for anything amiss,
        and for a table of another trap set, map or solver."""
        import json
        import zipfile

        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as npz:
                names = set(npz.files)
                missing = [name for name in ARRAYS if name not in names]
                if missing:
                    raise InputError(path, 0, missing[0], "missing from the table")
                arrays = {name: npz[name] for name in ARRAYS}
        except FileNotFoundError:
            raise InputError(path, 0, "table", "no table file") from None
        except InputError:
            raise
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as e:
            raise InputError(path, 0, "table", f"not a table file that numpy can read ({e})") from None

        meta_array = arrays["meta"]
        if meta_array.dtype.kind != "U" or meta_array.shape != ():
            raise InputError(path, 0, "meta", "expected one text")
        try:
            meta = json.loads(str(meta_array))
        except ValueError as e:
            raise InputError(path, 0, "meta", f"not JSON: {e}") from None
        if not isinstance(meta, dict):
            raise InputError(path, 0, "meta", "expected a JSON object")
        for key in META_KEYS:
            if key not in meta:
                raise InputError(path, 0, f"meta.{key}", "missing")
        if meta["format"] != TABLE_FORMAT:
            raise InputError(path, 0, "meta.format", f"{meta['format']!r}, expected {TABLE_FORMAT!r}")
        if meta["fingerprint"] != family.fingerprint or meta["trap_set"] != family.trap_set:
            raise InputError(path, 0, "meta.trap_set",
                             f"a table of the {meta['trap_set']} trap set ({meta['traps']}, fingerprint "
                             f"{meta['fingerprint']}), not of {family.trap_set} ({family.traps_path}, "
                             f"fingerprint {family.fingerprint})")
        expected = {"T0_K": family.T0, "bins_per_decade": family.bins_per_decade, "bins": len(family),
                    "step_s": STEP_S, "fast_s": FAST_S, "solver": SOLVER}
        for key, value in expected.items():
            if meta[key] != value:
                raise InputError(path, 0, f"meta.{key}", f"{meta[key]!r}, but this chardrift builds tables "
                                                         f"with {value!r}; build the table again")

        def floats(name, ndim):
            x = arrays[name]
            if x.dtype != np.float64 or x.ndim != ndim:
                raise InputError(path, 0, name, f"expected float64 with {ndim} axes, found {x.dtype} "
                                                f"with {x.ndim}")
            return x

        grid = d_grid(family.total_mV)
        for name, want in (("d_grid", grid), ("c_grid", C_GRID_S), ("r_grid", R_GRID_S),
                           ("frequencies", np.asarray(FREQUENCIES_HZ))):
            got = floats(name, 1)
            if got.shape != want.shape or not np.array_equal(got, want):
                raise InputError(path, 0, name, "not the grid this chardrift builds tables on")
        duties = floats("duties", 1)
        if (duties.size < 2 or not np.all(np.isfinite(duties)) or not np.all(np.diff(duties) > 0)
                or duties[0] <= 0 or duties[-1] != 1.0):
            raise InputError(path, 0, "duties", "expected rising duties above 0, the last one 1")
        states = (len(grid), len(C_GRID_S), len(R_GRID_S))
        entries = states + (len(FREQUENCIES_HZ), len(duties))
        d_next, r_next = floats("d_next", 5), floats("r_next", 5)
        status, clamp = arrays["status"], arrays["clamp"]
        for name, x, shape, dtype in (("d_next", d_next, entries, np.float64),
                                      ("r_next", r_next, entries, np.float64),
                                      ("status", status, entries, np.int8), ("clamp", clamp, states, np.int8)):
            if x.shape != shape or x.dtype != dtype:
                raise InputError(path, 0, name, f"expected {np.dtype(dtype)} of shape {shape}, found "
                                                f"{x.dtype} of shape {x.shape}")
        done = clamp != NOT_COMPUTED
        if not np.isin(clamp, (NOT_COMPUTED, -1, 0, 1)).all():
            raise InputError(path, 0, "clamp", "a value other than -2, -1, 0 and 1")
        if not np.isin(status[done], (ZERO_R, MATCHED, EDGE, BEYOND)).all() or (status[~done] != NO_ENTRY).any():
            raise InputError(path, 0, "status", "an entry status that does not fit its state")
        if not (np.all(np.isfinite(d_next[done])) and np.all(d_next[done] > 0)):
            raise InputError(path, 0, "d_next", "a computed entry that is not a positive number")
        if not (np.all(np.isfinite(r_next[done])) and np.all(r_next[done] >= 0)):
            raise InputError(path, 0, "r_next", "a computed entry that is not a number of at least 0")
        return cls(path, meta, duties, FREQUENCIES_HZ, grid, d_next.copy(), r_next.copy(), status.copy(),
                   clamp.copy())

    @classmethod
    def open(cls, path, family, duties_path, command):
        """The table at path, or an empty one on the duty study's duties when there is none yet. An
        existing table built on other duties than those of an existing duties.txt is refused, so a
        new study is never read through an old table."""
        path = Path(path)
        if path.exists():
            table = cls.read(path, family)
            if Path(duties_path).exists():
                study = read_duties(duties_path, trap_set=family.trap_set, temperature_K=family.T0)
                if table.duties != table_duties(study):
                    raise InputError(path, 0, "duties", f"the table holds the duties of "
                                     f"{table.meta['duties_file']}, not those of {duties_path}; remove it to "
                                     "build on these")
            return table
        study = read_duties(duties_path, trap_set=family.trap_set, temperature_K=family.T0)
        return cls.empty(path, family, study, command)

    @property
    def computed(self):
        return int((self.clamp != NOT_COMPUTED).sum())

    def fill(self, family, states):
        """Compute the given states (index triples) that the table does not hold yet."""
        todo = sorted({tuple(s) for s in states if self.clamp[tuple(s)] == NOT_COMPUTED})
        for start in range(0, len(todo), BUILD_CHUNK):
            part = np.array(todo[start:start + BUILD_CHUNK])
            i, j, k = part.T
            result = compute_states(family, self.duties, self.frequencies, self.d_grid[i], C_GRID_S[j],
                                    R_GRID_S[k])
            self.put(part, *result)
        return len(todo)

    def put(self, states, clamp, d_next, r_next, status):
        i, j, k = np.asarray(states).T
        self.clamp[i, j, k] = clamp
        self.d_next[i, j, k] = d_next
        self.r_next[i, j, k] = r_next
        self.status[i, j, k] = status
        self.added += len(i)
        self._derive(np.ravel_multi_index((i, j, k), self.clamp.shape))

    def _derive(self, flat_states):
        per_state = self.d_next[0, 0, 0].size
        at = (np.asarray(flat_states, dtype=np.int64)[:, None] * per_state + np.arange(per_state)).ravel()
        self._next_log_d[at] = np.log(self.d_next.reshape(-1)[at])
        self._next_log_r[at] = np.log(self.r_next.reshape(-1)[at] + R_OFFSET_S)
        status = self.status.reshape(-1)[at]
        state_clamped = np.repeat(self.clamp.reshape(-1)[flat_states] != 0, per_state)
        self._next_flag[at] = state_clamped | (status == EDGE) | (status == BEYOND)

    def arrays(self):
        import json
        return {"d_grid": self.d_grid, "c_grid": C_GRID_S, "r_grid": R_GRID_S,
                "duties": np.asarray(self.duties), "frequencies": np.asarray(self.frequencies),
                "d_next": self.d_next, "r_next": self.r_next, "status": self.status, "clamp": self.clamp,
                "meta": np.array(json.dumps(self.meta, sort_keys=True))}

    def save(self, family):
        """Write the table whole under its name, taking in the states that another run has written
        to the same file meanwhile (the same states give the same entries)."""
        import fcntl
        import io

        self.path.parent.mkdir(parents=True, exist_ok=True)
        with open(self.path.parent / f".{self.path.name}.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if self.path.exists():
                other = Table.read(self.path, family)
                if other.duties != self.duties:
                    raise InputError(self.path, 0, "duties",
                                     "the table file was written on other duties while this run went on")
                theirs = (other.clamp != NOT_COMPUTED) & (self.clamp == NOT_COMPUTED)
                self.clamp[theirs] = other.clamp[theirs]
                self.d_next[theirs] = other.d_next[theirs]
                self.r_next[theirs] = other.r_next[theirs]
                self.status[theirs] = other.status[theirs]
                self._derive(np.flatnonzero(theirs.reshape(-1)))
            buffer = io.BytesIO()
            np.savez_compressed(buffer, **self.arrays())
            write_atomic(self.path, buffer.getvalue())
        return self.path

    # ---- look-up ----

    @staticmethod
    def _cell(logs, x):
        n = len(logs)
        if not logs[0] <= x <= logs[-1]:
            return None
        i = min(max(bisect_right(logs, x) - 1, 0), n - 2)
        return i, (x - logs[i]) / (logs[i + 1] - logs[i])

    def locate(self, D, C, R):
        """Grid cell and weights of a state, as ((i, t), (j, u), (k, v)); None off the grid."""
        if not (D > 0 and C > 0 and R >= 0):
            return None
        cd = self._cell(self._log_d, math.log(D))
        cc = self._cell(self._log_c, math.log(C))
        if cd is None or cc is None:
            return None
        first = self.r_grid[1]
        if R < first:
            cr = (0, R / first)
        else:
            cr = self._cell(self._log_r, math.log(R))
            if cr is None:
                return None
            cr = (cr[0] + 1, cr[1])
        return cd, cc, cr

    def grid_text(self):
        return (f"D {self.d_grid[0]:g} to {self.d_grid[-1]:.6g} mV, C {self.c_grid[0]:g} to "
                f"{self.c_grid[-1]:g} s, R 0 to {self.r_grid[-1]:g} s")

    def corners(self, cell):
        (i, _), (j, _), (k, _) = cell
        return [(i + a, j + b, k + c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]

    def _flat(self, cell):
        """Flat state indices of the 8 corners of a located state, and their weights."""
        (i, t), (j, u), (k, v) = cell
        nc, nr = len(self.c_grid), len(self.r_grid)
        base = (i * nc + j) * nr + k
        states = [base + a * nc * nr + b * nr + c for a in (0, 1) for b in (0, 1) for c in (0, 1)]
        weights = [wa * wb * wc for wa in (1.0 - t, t) for wb in (1.0 - u, u) for wc in (1.0 - v, v)]
        return states, weights

    def interpolate(self, cell, frequency_index, duty_index, flat=None):
        """(log D', log(R' + R_OFFSET_S), clamped) at a located state for one table duty:
        trilinear in log D, log C and R's axis over the 8 corners; clamped when a corner of
        non-zero weight is a clamped state or entry.

        The logs are interpolated, not D' and R' themselves. A step moves D by a small share,
        and D' taken linearly in log D between two grid values would carry the chord's excess
        over D itself (up to 0.7% between the 48 values). R' changes by factors of ten between
        neighbouring grid states, and taken linearly it came out two to three times too large,
        which raised delta at the next step and D over a month by 1.6 mV."""
        states, weights = self._flat(cell) if flat is None else flat
        nf, nd = len(self.frequencies), len(self.duties)
        at = [(s * nf + frequency_index) * nd + duty_index for s in states]
        D = R = 0.0
        clamped = False
        for w, ld, lr, flag in zip(weights, self._next_log_d.take(at).tolist(),
                                   self._next_log_r.take(at).tolist(), self._next_flag.take(at).tolist()):
            if w != 0.0:
                D += w * ld
                R += w * lr
                clamped = clamped or flag
        return D, R, clamped

    def missing(self, cell, flat=None):
        """The corners of a located state that the table does not hold yet."""
        states, _ = self._flat(cell) if flat is None else flat
        flags = self.clamp.reshape(-1)[states].tolist()
        return [c for c, flag in zip(self.corners(cell), flags) if flag == NOT_COMPUTED]

    def duty_cell(self, duty):
        """(index, weight) of the table duty at or below duty, for duty from the first table duty to
        1; (-1, weight) below the first, where duty 0 (exact in the family) is the lower end."""
        duties = self._duty_list
        if duty < duties[0]:
            return -1, duty / duties[0]
        j = min(bisect_right(duties, duty) - 1, len(duties) - 2)
        return j, (duty - duties[j]) / (duties[j + 1] - duties[j])


BUILD_CHUNK = 4  # grid states a worker computes in one call, each at every table duty and frequency


# ---- missions in 10-minute steps -------------------------------------------------------------------

@dataclass
class State:
    D: float = 0.0  # mV; 0: fresh
    C: float = 0.0  # s
    R: float = 0.0  # s
    y: float | None = None  # log delta, where known


def mission_steps(mission, family, frequencies=None):
    """(phase index, steps, duty, frequency) of every phase instance up to the age.

    InputError (file, line, field) for a phase at a temperature other than T0, at a frequency not
    in `frequencies` (None: any), or not a whole number of steps, and for an age that cuts a phase
    off the step."""
    from .missions import schedule_parts, segments

    phases = mission.phases
    rows, first = np.unique(phases.row, return_index=True)
    for row, index in zip(rows.tolist(), first.tolist()):
        phase = phases[index]
        where = f"phases[{index}]"
        if abs(phase.temperature_K - family.T0) > 1e-9 * family.T0:
            raise InputError(mission.path, phase.line, f"{where}.temperature_K",
                             f"{phase.temperature_K:g} K: the phase-space table is built at the trap set's "
                             f"T0 = {family.T0:g} K only")
        if frequencies is not None and float(phase.frequency_Hz) not in frequencies:
            raise InputError(mission.path, phase.line, f"{where}.frequency_Hz",
                             f"{phase.frequency_Hz:g} Hz is not a frequency of the table ("
                             + ", ".join(f"{f:g}" for f in frequencies) + " Hz)")
        if whole_periods(phase.duration_s, 1.0 / STEP_S) is None:
            raise InputError(mission.path, phase.line, f"{where}.duration",
                             f"{phase.duration_s:g} s is not a whole number of {STEP_S:g} s steps")
    parts = schedule_parts(mission)
    if parts.cut:
        phase = phases[parts.whole]
        if whole_periods(parts.cut / phase.frequency_Hz, 1.0 / STEP_S) is None:
            raise InputError(mission.path, mission.lines.get("age", 0), "age",
                             f"the age cuts phases[{parts.whole}] after {parts.cut / phase.frequency_Hz:.12g} s, "
                             f"not a whole number of {STEP_S:g} s steps")
    table_rows = phases.rows
    kinds = phases.row
    for k, n in segments(mission):
        T, f, duty = table_rows[kinds[k]][:3]
        yield k, int(round(n / f / STEP_S)), float(duty), float(f)


class Stepper:
    """One 10-minute step at a time through the table."""

    def __init__(self, family, table):
        self.family = family
        self.table = table
        self.clamped = 0  # steps that used a clamped state or entry
        self.computed = 0  # table states computed on demand

    def delta(self, s):
        if s.y is None:
            y, clamp = self.family.solve([s.D], [s.C], [s.R])
            s.y = float(y[0])
            if clamp[0] != 0:
                self.clamped += 1
        return s.y

    def recovered(self, s):
        """D after a step at duty 0: exact in the family (R + STEP_S, delta and C unchanged)."""
        y = self.delta(s)
        return float(self.family.shifts(self.family.occupancy([y], [s.C], [s.R + STEP_S]))[0][0]), y

    def step(self, s, duty, frequency_Hz, mission, k):
        family = self.family
        if s.D == 0.0:
            D, F, _ = family.fresh_step(duty, frequency_Hz)
            if D == 0.0:
                return State()
            C = duty * STEP_S
            y, R, status = family.project([D], [F], [C], [math.log(max(duty, DELTA_MIN))])
            self._status(status[0], D, C)
            return State(D, C, float(R[0]), float(y[0]))
        if duty == 0.0:
            D, y = self.recovered(s)
            return State(D, s.C, s.R + STEP_S, y)
        return self.look_up(s, duty, frequency_Hz, mission, k)

    def _status(self, status, D, C):
        if status == UNCONVERGED:
            raise RunFailed(f"phase-space projection of D = {D:.12g} mV at C = {C:.12g} s did not converge in "
                            f"{SOLVE_LIMIT} iterations")
        if status in (EDGE, BEYOND):
            self.clamped += 1

    def look_up(self, s, duty, frequency_Hz, mission, k):
        table = self.table
        cell = table.locate(s.D, s.C, s.R)
        if cell is None:
            phase = mission.phases[k]
            raise InputError(mission.path, phase.line, f"phases[{k}]",
                             f"the state D = {s.D:.6g} mV, C = {s.C:.6g} s, R = {s.R:.6g} s before this "
                             f"step lies off the table's grid ({table.grid_text()}); the table is not "
                             "extrapolated")
        flat = table._flat(cell)
        missing = table.missing(cell, flat)
        if missing:
            self.computed += table.fill(self.family, missing)
        f = table.frequencies.index(frequency_Hz)
        # D' is linear in duty between two table duties, the interpolation the duty study placed
        # them for; R' goes by its log there too
        j, w = table.duty_cell(duty)
        if j < 0:
            D1, R1, clamped = table.interpolate(cell, f, 0, flat)
            D0, _ = self.recovered(s)
            D = (1.0 - w) * D0 + w * math.exp(D1)
            R = (1.0 - w) * math.log(s.R + STEP_S + R_OFFSET_S) + w * R1
        else:
            D, R, clamped = table.interpolate(cell, f, j, flat)
            D = math.exp(D)
            if w > 0.0:
                D1, R1, c1 = table.interpolate(cell, f, j + 1, flat)
                D, R = (1.0 - w) * D + w * math.exp(D1), (1.0 - w) * R + w * R1
                clamped = clamped or c1
        if clamped:
            self.clamped += 1
        return State(D, s.C + duty * STEP_S, max(math.exp(R) - R_OFFSET_S, 0.0), None)


def table_trace(family, mission, table):
    """The mission's shift at the end of every 10-minute step through the table (a
    reference.Trace: every point the end of a period, stress 0), and the Stepper with its counts."""
    steps = list(mission_steps(mission, family, table.frequencies))
    count = sum(n for _, n, _, _ in steps)
    phase = np.empty(count, dtype=np.int64)
    dvth = np.empty(count)
    stepper = Stepper(family, table)
    state = State()
    i = 0
    for k, n, duty, frequency in steps:
        for _ in range(n):
            state = stepper.step(state, duty, frequency, mission, k)
            phase[i] = k
            dvth[i] = state.D
            i += 1
    return _trace(family, phase, dvth), stepper


def _trace(family, phase, dvth):
    from .reference import Trace

    count = len(dvth)
    time_s = STEP_S * np.arange(1, count + 1, dtype=np.float64)
    return Trace(time_s, phase, np.full(count, family.T0), np.zeros(count, dtype=np.int8), dvth)


def family_traces(family, missions):
    """The traces of the state family's own step, with no table: each step the exact evolution
    of the state's occupancy and the projection back. The missions are stepped side by side, so
    one projection call serves all of them. Returns [(trace, clamped steps)]."""
    plans = []
    for mission in missions:
        steps = list(mission_steps(mission, family))
        counts = [n for _, n, _, _ in steps]
        plans.append((np.repeat([k for k, _, _, _ in steps], counts).astype(np.int64),
                      np.repeat([d for _, _, d, _ in steps], counts),
                      np.repeat([f for _, _, _, f in steps], counts)))
    m = len(missions)
    lengths = np.array([len(p[0]) for p in plans])
    D, C, R, y = np.zeros(m), np.zeros(m), np.zeros(m), np.zeros(m)
    clamped = np.zeros(m, dtype=np.int64)
    dvth = [np.empty(n) for n in lengths]
    for i in range(int(lengths.max(initial=0))):
        rows = np.flatnonzero(lengths > i)
        duty = np.array([plans[r][1][i] for r in rows])
        freq = np.array([plans[r][2][i] for r in rows])
        fresh = D[rows] == 0.0
        rest = (duty == 0.0) & ~fresh
        work = ~fresh & ~rest
        if rest.any():
            r = rows[rest]
            D[r] = family.shifts(family.occupancy(y[r], C[r], R[r] + STEP_S))[0]
            R[r] += STEP_S
        first = fresh & (duty > 0.0)
        if first.any() or work.any():
            r = rows[first | work]
            sel = (first | work)
            P = np.empty((len(r), len(family)))
            for n, (row, d, f, new) in enumerate(zip(r, duty[sel], freq[sel], first[sel])):
                A, B = family.step_map(d, f)
                P[n] = B if new else A * family.occupancy([y[row]], [C[row]], [R[row]])[0] + B
            D2, F2 = family.shifts(P)
            C2 = C[r] + duty[sel] * STEP_S
            start = np.where(first[sel], np.log(np.maximum(duty[sel], DELTA_MIN)), y[r])
            y2, R2, status = family.project(D2, F2, C2, start, start_R=np.where(first[sel], 0.0, R[r]))
            if (status == UNCONVERGED).any():
                bad = int(np.flatnonzero(status == UNCONVERGED)[0])
                raise RunFailed(f"phase-space projection of D = {D2[bad]:.12g} mV at C = {C2[bad]:.12g} s did not "
                                f"converge in {SOLVE_LIMIT} iterations (mission {missions[r[bad]].name})")
            clamped[r] += np.isin(status, (EDGE, BEYOND))
            D[r], C[r], R[r], y[r] = D2, C2, R2, y2
        for r in rows:
            dvth[r][i] = D[r]
    return [(_trace(family, plans[j][0], dvth[j]), int(clamped[j])) for j in range(m)]


# ---- chardrift pslut build ------------------------------------------------------------------------

_FAMILY = None


def _build_worker(traps_path):
    global _FAMILY
    from .traps import load_traps
    _FAMILY = Family(load_traps(traps_path))


def _build_task(job):
    import time

    states, grid, duties, frequencies = job
    start = time.process_time()
    i, j, k = states.T
    result = compute_states(_FAMILY, duties, frequencies, grid[i], C_GRID_S[j], R_GRID_S[k])
    return states, result, time.process_time() - start


def build_command_line(args, traps_path, duties_path):
    words = ["chardrift", "pslut", "build", "--traps", repo_path(traps_path), "--duties", str(duties_path),
             "--out", str(args.out)]
    return shlex.join(words)


def cmd_pslut_build(args):
    import resource
    import time
    from concurrent.futures import ProcessPoolExecutor, as_completed

    from .spice import default_jobs
    from .traps import default_traps_path, load_traps

    wall = time.perf_counter()
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    traps_path = args.traps if args.traps is not None else default_traps_path()
    traps = load_traps(traps_path)
    family = Family(traps)
    duties_path = Path(args.duties)
    read_duties(duties_path, trap_set=family.trap_set, temperature_K=family.T0)       # the build needs the study
    path = table_path(args.out, family.trap_set)
    table = Table.open(path, family, duties_path, build_command_line(args, traps_path, duties_path))
    todo = np.argwhere(table.clamp == NOT_COMPUTED)
    total = table.clamp.size
    jobs = args.jobs if args.jobs else default_jobs()
    print(f"pslut build: {family.trap_set} trap set ({family.traps_path}), map at {family.T0:g} K with "
          f"{family.bins_per_decade} bins a decade ({len(family)} bins); {total} grid states x "
          f"{len(table.frequencies)} frequencies x {len(table.duties)} duties; {total - len(todo)} states "
          f"in {path} already, {len(todo)} to compute on {jobs} worker{'s' if jobs != 1 else ''}", flush=True)

    chunks = [todo[i:i + BUILD_CHUNK] for i in range(0, len(todo), BUILD_CHUNK)]
    work_cpu = 0.0
    done = 0
    saved = time.perf_counter()
    try:
        with ProcessPoolExecutor(max_workers=jobs, initializer=_build_worker,
                                 initargs=(str(traps_path),)) as pool:
            futures = [pool.submit(_build_task, (chunk, table.d_grid, table.duties, table.frequencies))
                       for chunk in chunks]
            try:
                for future in as_completed(futures):
                    states, result, cpu = future.result()
                    table.put(states, *result)
                    work_cpu += cpu
                    done += len(states)
                    if time.perf_counter() - saved > SAVE_EVERY_S:
                        table.save(family)
                        saved = time.perf_counter()
                        print(f"pslut build: {done} of {len(todo)} states, saved", file=sys.stderr, flush=True)
            except BaseException:
                # leaving the with block waits for every queued chunk; drop them so a failed or
                # interrupted build stops after the chunks already running
                pool.shutdown(wait=True, cancel_futures=True)
                raise
    except BaseException:
        if table.added:
            table.save(family)
        raise
    table.save(family)

    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum((a.ru_utime + a.ru_stime) - (b.ru_utime + b.ru_stime) for a, b in zip(after, usage))
    entries = len(todo) * len(table.frequencies) * len(table.duties)
    status = table.status[table.clamp != NOT_COMPUTED]
    print(f"wrote {path}: {table.computed} of {total} states")
    print(f"clamped states (D beyond the family's reach): {int((table.clamp == 1).sum())} above at delta = 1, "
          f"{int((table.clamp == -1).sum())} below at delta = {DELTA_MIN:g}")
    print("entries: " + ", ".join(f"{int((status == code).sum())} {STATUS_TEXT[code]}"
                                  for code in (ZERO_R, MATCHED, EDGE, BEYOND)))
    if entries:
        print(f"CPU: {cpu:.1f} s in all ({work_cpu:.1f} s in the entries), {1000.0 * cpu / entries:.3f} ms an "
              f"entry over {entries} entries; wall {time.perf_counter() - wall:.1f} s")
    return 0
