"""Calibrated delvto: the dvt of each PMOS that moves its constant-current threshold by dVth.

What is calibrated. A trap's step moves the gate voltage at which the device carries a given
current, as a rigid shift of the gate would. BSIM4's delvto also moves the mobility terms that
depend on Vth, so at sky130 dvt = -dVth/1000 on `chardrift_pfet_01v8_hvt` moves the
constant-current threshold by only about 92% of dVth (chardrift: architecture, section 7,
"Calibrated delvto": 91.8% at 23.5 mV, measured in review with a separate deck; the test
test_calibrated_dvt_equals_rigid_gate_shift prints the same figure). PSP's delvto (sg13g2) has
the opposite sign on a PMOS and moves the threshold by slightly more than itself (100.4% at 30 mV,
tests/test_sg13g2.py prints it). Each PMOS therefore gets the dvt that moves its own threshold by
exactly dVth; the sign and the bracket are the selected kit's (kit.Kit).

Criterion. The constant-current threshold is the |Vgs| at which |Id| = 100 nA x W/L at
|Vds| = 0.9 V at sky130, 0.6 V at sg13g2 (half the typical supply), source and body at VDD, at the
corner's process section and temperature; it comes from one ngspice DC sweep of |Vgs| in 1 mV
steps, measured on ln|Id| so that |Id| is interpolated log-linearly between sweep points (deck
template decks/calib.sp).

Bracket and steps. The dvt lies in [-1.25, -0.95] x dVth/1000 at sky130 and in [0.9, 1.1] x
dVth/1000 at sg13g2; the first run checks that the threshold shifts at the two ends hold dVth
between them (else RunFailed). Bisection then takes a fixed count of steps, the least n with
width / 2^n <= 0.05 mV. Each ngspice run holds one instance per dvt (each with its own drain
source) and evaluates every midpoint that the next STEPS_PER_RUN steps could need (2^s - 1
values), so one run decides s steps; the first run also holds dvt = 0 and the two ends (sky130 at
23.5 mV: a 7.05 mV bracket, 8 steps, two runs of 18 and 15 instances). The result is the middle of
the last bracket. dVth = 0 gives 0 without a run.

Cache. Results are kept per (process, temperature, vdd, |Vds|, w, l, ng where it is not 1, dVth
rounded to 1e-6 mV), in memory and on disk in build/calib/<process>_<temp>C_<vdd>V.json, written
whole. The file also holds a signature of the deck templates, the derived devices file and the
model includes (path, size, time); a file with another signature is not used, its entries are
computed again.
"""

import hashlib
import json
import math
import re
from pathlib import Path

from . import kit, spice
from .errors import InputError, RunFailed
from .fileio import write_atomic

I_PER_SQUARE = 100e-9       # A: criterion current per square, |Id| = I_PER_SQUARE x W/L
VDS = 0.9                   # V: |Vds| of the criterion at sky130 (every kit's: kit.Kit.calib_vds)
SWEEP_STEP = 0.001          # V: |Vgs| step of the DC sweep
TOLERANCE_MV = 0.05         # width of the last dvt bracket (mV)
STEPS_PER_RUN = 4           # bisection steps decided by one ngspice run (2^4 - 1 midpoints)

_memory = {}
_RESULT = re.compile(r"^\s*vt(\d+)\s*=\s*(\S+)\s*$")


def step_count(width_mV, tol_mV=TOLERANCE_MV):
    """The least number of bisection steps that takes a bracket of width_mV to at most tol_mV."""
    n = 0
    while width_mV / 2 ** n > tol_mV:
        n += 1
    return n


def shift_key(dvth_mV):
    """The shift as the cache holds it: rounded to 1e-6 mV."""
    return round(float(dvth_mV), 6)


# ---- one ngspice run: thresholds of several dvt values --------------------------------------------

def _include_paths(models_lines):
    out = []
    for line in models_lines:
        m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if m:
            out.append(Path(m.group(1)))
    return out


def thresholds(folder, name, dvts, w, l, process="tt", temp_c=25.0, vdd=1.8, vds=None, *,
               devices_path, models_lines=None, ng=1):
    """Constant-current thresholds |Vgs| (V) of the selected kit's derived PMOS (w, l in um, ng
    gates), one per dvt, from one ngspice run in folder (deck <name>.sp, results <name>.txt)."""
    k = kit.active()
    vds = k.calib_vds if vds is None else vds
    models_lines = kit.model_lines(process) if models_lines is None else models_lines
    point = spice.template("calib_point.sp")
    icrit = I_PER_SQUARE * w / l
    shape = "" if ng == 1 else f" ng={ng:d}"
    instances = [spice.fill(point, {"k": j, "vds": f"{vds:.9g}", "device": k.pmos,
                                    "w": f"{w:.9g}{k.size_unit}", "l": f"{l:.9g}{k.size_unit}", "gates": shape,
                                    "dvt": f"{dvt:.12e}"}).rstrip("\n")
                 for j, dvt in enumerate(dvts)]
    results = f"{name}.txt"
    deck = spice.fill(spice.template("calib.sp"), {
        "title": f"{k.pmos} w={w:g} l={l:g}{shape} {process} {temp_c:g} C {vdd:g} V, {len(dvts)} dvt values",
        "models": "\n".join(models_lines),
        "devices": str(Path(devices_path).resolve()),
        "temp": f"{temp_c:g}", "vdd": f"{vdd:.9g}", "vds": f"{vds:.9g}", "step": f"{SWEEP_STEP:g}",
        "icrit": f"{icrit:.6e}", "lncrit": f"{math.log(icrit):.12e}",
        "instances": "\n".join(instances),
        "indices": " ".join(str(k) for k in range(len(dvts))),
        "names": " ".join(f"vt{k}" for k in range(len(dvts))),
        "results": results,
    })
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    lines, log = spice.run(deck_path, results)
    lines = [x for x in lines if x.strip()]
    if len(lines) != len(dvts):
        raise RunFailed(f"{len(lines)} threshold lines for {len(dvts)} dvt values", deck_path, log)
    out = []
    for k, line in enumerate(lines):
        m = _RESULT.match(line)
        if not m or int(m.group(1)) != k:
            raise RunFailed(f"unparsed result line {line!r}", deck_path, log)
        out.append(spice.parse_number(m.group(2), deck_path, log))
    return out


def vth_cc(w, l, dvt, process="tt", temp_c=25.0, vdd=1.8, vds=None, *, folder, devices_path,
           models_lines=None, name="vth_cc", ng=1):
    """Constant-current threshold |Vgs| (V) of the derived PMOS at w, l (um) and dvt (V):
    |Id| = 100 nA x W/L at |Vds| = vds, source and body at vdd."""
    return thresholds(folder, name, [dvt], w, l, process, temp_c, vdd, vds,
                      devices_path=devices_path, models_lines=models_lines, ng=ng)[0]


# ---- the search -------------------------------------------------------------------------------------

def search(vth_of, dvth_mV, steps_per_run=STEPS_PER_RUN, where=None, bracket=None):
    """dvt (V) whose threshold shift from dvt = 0 is dvth_mV, by bisection on [bracket] x dVth
    (the selected kit's bracket by default).

    vth_of(list of dvt) returns their thresholds (V), one run per call. Returns
    (dvt, steps, vth0): the middle of the last bracket, the bisection steps taken (always
    step_count of the bracket width) and the threshold at dvt = 0."""
    if dvth_mV == 0:
        return 0.0, 0, None
    bracket = kit.active().bracket if bracket is None else bracket
    target = dvth_mV / 1000.0
    a, b = bracket[0] * target, bracket[1] * target
    steps = step_count(abs(b - a) * 1000.0)

    def grid(a, b, s):
        return [a + (b - a) * j / 2 ** s for j in range(1, 2 ** s)]

    s = min(steps_per_run, steps)
    v = vth_of([0.0, a, b] + grid(a, b, s))
    vth0 = v[0]
    ga, gb = v[1] - vth0 - target, v[2] - vth0 - target
    if ga * gb > 0:
        raise RunFailed(f"dvt bracket [{1000 * a:.4f}, {1000 * b:.4f}] mV does not hold a shift of "
                        f"{dvth_mV:g} mV (shifts {1000 * (v[1] - vth0):.4f} and "
                        f"{1000 * (v[2] - vth0):.4f} mV)", *(where or ()))
    mids = v[3:]
    done = 0
    while True:
        # s bisection steps on the grid a + (b - a) j / 2^s, whose midpoints are all in mids
        g = [ga] + [x - vth0 - target for x in mids] + [gb]
        lo, hi = 0, 2 ** s
        for _ in range(s):
            mid = (lo + hi) // 2
            if g[mid] != 0 and (g[mid] > 0) == (g[lo] > 0) and g[lo] != 0:
                lo = mid
            else:
                hi = mid
        a, b, ga, gb = a + (b - a) * lo / 2 ** s, a + (b - a) * hi / 2 ** s, g[lo], g[hi]
        done += s
        if done == steps:
            break
        s = min(steps_per_run, steps - done)
        mids = vth_of(grid(a, b, s))
    return 0.5 * (a + b), done, vth0


# ---- cache ------------------------------------------------------------------------------------------

def signature(devices_path, models_lines):
    """What the calibration depends on besides its key: deck templates, derived devices, includes."""
    h = hashlib.sha256()
    for t in ("calib.sp", "calib_point.sp"):
        h.update(spice.template(t).encode())
    h.update(Path(devices_path).read_bytes())
    for line in models_lines:
        h.update(line.encode() + b"\n")
    for p in _include_paths(models_lines):
        st = p.stat()
        h.update(f"{p} {st.st_size} {st.st_mtime_ns}\n".encode())
    h.update(f"{I_PER_SQUARE!r} {SWEEP_STEP!r} {kit.active().bracket!r} {TOLERANCE_MV!r}".encode())
    return h.hexdigest()


def cache_path(build, process, temp_c, vdd):
    return Path(build) / "calib" / f"{process}_{temp_c:g}C_{vdd:g}V.json"


def _entry_key(w, l, vds, dvth_mV, ng=1):
    shape = "" if ng == 1 else f" ng={ng:d}"
    return f"w={w:.6g} l={l:.6g}{shape} vds={vds:.6g} dvth_mV={shift_key(dvth_mV):.6f}"


def _load(path, sig):
    """Entries of a cache file with this signature; {} for a missing file or another signature."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
        entries = data["entries"]
        if data["signature"] != sig:
            return {}
        for k, e in entries.items():
            float(e["dvt"])
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise InputError(path, 0, "calibration cache", f"does not parse ({e}); delete it to recompute")
    return entries


def _save(path, sig, process, temp_c, vdd, new):
    entries = _load(path, sig)
    entries.update(new)
    data = {"signature": sig, "process": process, "temp_c": temp_c, "vdd": vdd,
            "criterion": f"|Id| = {I_PER_SQUARE:g} A x W/L, DC sweep step {SWEEP_STEP:g} V",
            "tolerance_mV": TOLERANCE_MV,
            "entries": dict(sorted(entries.items()))}
    write_atomic(path, json.dumps(data, indent=1) + "\n")


def _compute(folder, dvth_mV, w, l, process, temp_c, vdd, vds, devices_path, models_lines, ng=1):
    shape = "" if ng == 1 else f"_ng{ng:d}"
    tag = f"calib_{process}_{temp_c:g}C_w{w:g}_l{l:g}{shape}_{shift_key(dvth_mV):.6f}mV"
    runs = []

    def vth_of(dvts):
        name = f"{tag}_r{len(runs)}"
        runs.append(Path(folder) / f"{name}.sp")
        return thresholds(folder, name, dvts, w, l, process, temp_c, vdd, vds,
                          devices_path=devices_path, models_lines=models_lines, ng=ng)

    where = None
    if dvth_mV != 0:
        first = Path(folder) / f"{tag}_r0.sp"
        where = (first, first.with_suffix(".log"))
    dvt, steps, vth0 = search(vth_of, dvth_mV, where=where)
    rec = {"w": w, "l": l, "vds": vds, "dvth_mV": shift_key(dvth_mV), "dvt": dvt,
           "vth0_V": vth0, "steps": steps, "runs": len(runs)}
    if ng != 1:
        rec["ng"] = ng
    return rec


def _known(sig, process, temp_c, vdd, key, entries):
    """A calibration already made: from memory, else from the disk cache's entries (a callable,
    read only when memory does not hold it), kept in memory; None when neither holds it."""
    mkey = (sig, process, float(temp_c), float(vdd), key)
    if mkey not in _memory:
        found = entries()
        if key not in found:
            return None
        _memory[mkey] = found[key]
    return _memory[mkey]


def calibrate(dvth_mV, w, l, process="tt", temp_c=25.0, vdd=1.8, *, folder, devices_path,
              models_lines=None, build=None, vds=None, ng=1):
    """dvt (V) of the selected kit's derived PMOS of w x l (um) and ng gates whose
    constant-current threshold is dvth_mV above that at dvt = 0 (see the module text). Runs go to
    folder; with build, the disk cache under build/calib is read and written."""
    vds = kit.active().calib_vds if vds is None else vds
    models_lines = kit.model_lines(process) if models_lines is None else models_lines
    sig = signature(devices_path, models_lines)
    key = _entry_key(w, l, vds, dvth_mV, ng)
    path = cache_path(build, process, temp_c, vdd) if build is not None else None
    rec = _known(sig, process, temp_c, vdd, key, lambda: _load(path, sig) if path is not None else {})
    if rec is not None:
        return rec["dvt"]
    rec = _compute(folder, dvth_mV, w, l, process, temp_c, vdd, vds, devices_path, models_lines, ng)
    _memory[(sig, process, float(temp_c), float(vdd), key)] = rec
    if path is not None:
        _save(path, sig, process, float(temp_c), float(vdd), {key: rec})
    return rec["dvt"]


def calibrate_all(requests, process, temp_c, vdd, build, devices_path, models_lines, pool, vds=None):
    """requests: iterable of (w, l, dvth_mV) or (w, l, dvth_mV, ng). Runs the uncached ones through
    pool.map (one task per request, its ngspice runs one after another in the worker folder it is
    given) and returns {request: dvt}.
    When a request fails, the pool's error is raised after the finished ones are cached."""
    vds = kit.active().calib_vds if vds is None else vds
    requests = list(requests)
    sig = signature(devices_path, models_lines)
    path = cache_path(build, process, temp_c, vdd)
    entries = _load(path, sig)
    found, missing = {}, {}
    for req in requests:
        w, l, dv, ng = (*req, 1)[:4]
        key = _entry_key(w, l, vds, dv, ng)
        rec = _known(sig, process, temp_c, vdd, key, lambda: entries)
        if rec is not None:
            found[key] = rec
        elif key not in missing:
            missing[key] = (w, l, dv, ng)

    done = {}

    def task(key, w, l, dv, ng):
        def run(folder):
            done[key] = _compute(folder, dv, w, l, process, temp_c, vdd, vds, devices_path, models_lines, ng)
            return done[key]
        return run

    try:
        pool.map([task(k, *missing[k]) for k in missing])
    finally:
        # what finished is kept, also when another request failed or the run was interrupted
        new = dict(done)
        for k, r in new.items():
            found[k] = _memory[(sig, process, float(temp_c), float(vdd), k)] = r
        if new:
            _save(path, sig, process, float(temp_c), float(vdd), new)
    out = {}
    for req in requests:
        w, l, dv, ng = (*req, 1)[:4]
        out[req] = found[_entry_key(w, l, vds, dv, ng)]["dvt"]
    return out
