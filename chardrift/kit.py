"""The process kit as read at run time: model section of a corner, cell Liberty header, grids and limits.

Nothing here is copied into the repository: every value is read from $PDK_ROOT when a run starts.
Two kits are known (sky130 and sg13g2); `select` or `using` picks the one every function reads.
"""

import contextlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError, OptionError

KIT_LIB_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CORNER = "tt_025C_1v80"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")     # the corners chardrift characterises


@dataclass(frozen=True)
class Corner:
    name: str          # tt_025C_1v80
    process: str       # the section of the kit's model file: tt, ss, ff (mos_tt at sg13g2)
    vdd: float
    temp_c: float


@dataclass(frozen=True)
class Kit:
    """What differs between the kits: folders, corners, devices and the sense of delvto.

    dvt_sign is the sign of the dvt that raises a PMOS's |Vth|: BSIM4 adds delvto to the signed
    vth0 (-1), PSP's delvto has the opposite sense on a PMOS (+1). bracket holds the calibration's
    dvt bracket in units of dVth/1000, signed.
    """
    name: str
    pdk: str                # folder under $PDK_ROOT
    model_file: str         # inside the kit folder
    typical: str
    corners: tuple
    processes: dict         # first word of a corner name -> section of the model file
    liberty: str            # the cell Liberty of a corner, inside the kit folder
    conditions: str         # operating_conditions that names the corner in that Liberty ("" for sky130)
    device_file: str        # include of a section that holds the kit's device subcircuits
    model: str              # bsim4 or psp
    kit_pmos: str
    kit_nmos: str
    pmos: str               # the derived devices
    nmos: str
    dvt_sign: float
    bracket: tuple
    calib_vds: float        # |Vds| of the calibration's constant-current threshold
    size_unit: str          # suffix of w and l in cell netlists ("" for um as plain numbers)
    instance_params: frozenset
    devices_name: str       # file of the derived devices under build/models
    traps: str              # default trap set, inside the repository
    out_folder: str         # views go to <out>/<out_folder>
    init: str = ""          # the kit's own ngspice init, whose osdi lines the decks follow
    channel_current: str = ""   # ngspice vector of a derived device's channel current ({inst}: the
                                # instance path, {kit_device}: the kit subcircuit); "" for none


KITS = {
    "sky130": Kit(
        name="sky130", pdk="sky130A", model_file="libs.tech/combined/sky130.lib.spice",
        typical=KIT_CORNER, corners=CORNERS, processes={"tt": "tt", "ss": "ss", "ff": "ff"},
        liberty="libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib", conditions="",
        device_file="models_fet.spice", model="bsim4",
        kit_pmos="sky130_fd_pr__pfet_01v8_hvt", kit_nmos="sky130_fd_pr__nfet_01v8",
        pmos="chardrift_pfet_01v8_hvt", nmos="chardrift_nfet_01v8",
        dvt_sign=-1.0, bracket=(-0.95, -1.25), calib_vds=0.9, size_unit="",
        instance_params=frozenset({"w", "l", "mult", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa",
                                   "sb", "sd"}),
        devices_name="chardrift_devices.spice", traps="tests/cases/traps_sky130_pfet.csv", out_folder="",
        channel_current="@m.{inst}.m{kit_device}[id]"),
    "sg13g2": Kit(
        name="sg13g2", pdk="ihp-sg13g2", model_file="libs.tech/ngspice/models/cornerMOSlv.lib",
        typical="typ_1p20V_25C", corners=("typ_1p20V_25C",), processes={"typ": "mos_tt"},
        liberty="libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib",
        conditions="sg13g2_stdcell_{corner}",
        device_file="sg13g2_moslv_mod.lib", model="psp",
        kit_pmos="sg13_lv_pmos", kit_nmos="sg13_lv_nmos",
        pmos="chardrift_sg13_lv_pmos", nmos="chardrift_sg13_lv_nmos",
        dvt_sign=1.0, bracket=(0.9, 1.1), calib_vds=0.6, size_unit="u",
        instance_params=frozenset({"w", "l", "ng", "m"}),
        devices_name="chardrift_devices_sg13g2.spice", traps="tests/cases/traps_sg13g2_lv_pmos.csv",
        out_folder="sg13g2", init="libs.tech/ngspice/.spiceinit"),
}
DEFAULT_KIT = "sky130"

_active = [DEFAULT_KIT]


def active():
    return KITS[_active[0]]


def select(name):
    """Make `name` the kit every function reads; an unknown name is an option error (--kit)."""
    if name not in KITS:
        raise OptionError("--kit", f"{name!r} is not a kit chardrift knows; give one of {', '.join(KITS)}")
    _active[0] = name
    return KITS[name]


@contextlib.contextmanager
def using(name):
    before = _active[0]
    select(name)
    try:
        yield KITS[name]
    finally:
        _active[0] = before


def pdk_root():
    k = active()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("$PDK_ROOT", 0, "PDK_ROOT", f"not set; it must name the folder that holds {k.pdk}")
    pdk = os.environ.get("PDK", "sky130A") if k.name == "sky130" else k.pdk
    base = Path(root) / pdk
    if not (base / k.model_file).is_file():
        what = "PDK_ROOT/PDK" if k.name == "sky130" else "PDK_ROOT"
        raise InputError(str(base), 0, what, f"no {k.name} kit here ({k.model_file} missing)")
    return base


def model_file():
    return pdk_root() / active().model_file


def kit_liberty(corner=None):
    k = active()
    p = pdk_root() / k.liberty.format(corner=corner or k.typical)
    if not p.is_file():
        raise InputError(str(p), 0, "kit Liberty", "missing")
    return p


SKY130_TYPICAL = Corner(KIT_CORNER, "tt", 1.8, 25.0)


def corner_options():
    """What --corner accepts with the selected kit; kit is the kit's typical corner."""
    return ("kit",) + active().corners


def corner(name):
    """A corner that chardrift characterises, with the supply and temperature of the kit's own Liberty of
    that corner (nom_voltage, nom_temperature) and the model section its name begins with."""
    k = active()
    if name == "kit":
        name = k.typical
    if name not in k.corners:
        raise OptionError("--corner", f"{name!r} is not a corner chardrift characterises with the kit "
                                      f"{k.name}; give one of {', '.join(corner_options())}")
    path = kit_liberty(name)
    head = _text(path)[:_text(path).find("cell (")]
    values = {}
    for key in ("nom_voltage", "nom_temperature"):
        m = re.search(r"^\s*" + key + r"\s*:\s*([-0-9.eE+]+)\s*;", head, re.M)
        if not m:
            raise InputError(path, 0, key, "missing from the kit Liberty header")
        values[key] = float(m.group(1))
    if k.conditions:
        # this kit names no default_operating_conditions: its one group must carry the corner's name
        want = k.conditions.format(corner=name)
        m = re.search(r'^\s*operating_conditions\s*\(\s*"?([\w.]+)"?\s*\)', head, re.M)
        if not m or m.group(1) != want:
            raise InputError(path, 0, "operating_conditions", f"not {want}")
    else:
        m = re.search(r'default_operating_conditions\s*:\s*"?([\w.]+)"?\s*;', head)
        if not m or m.group(1) != name:
            raise InputError(path, 0, "default_operating_conditions", f"not {name}")
    return Corner(name, k.processes[name.split("_")[0]], values["nom_voltage"], values["nom_temperature"])


def typical_corner():
    """The kit's typical corner; sky130's is fixed, as chardrift has always run it."""
    k = active()
    return SKY130_TYPICAL if k.name == "sky130" else corner(k.typical)


def model_section(process="tt", path=None):
    """The `.param` lines and absolute include paths of `.lib <process>` in the kit's model file.

    Inside the section only `.param`, `.include`, comments and blank lines are expected; any other
    line fails with file and line (so nothing the models need is dropped).
    """
    path = Path(path) if path else model_file()
    params, includes, inside, found, low, n = [], [], False, False, "", 0
    with open(path) as fh:
        for n, raw in enumerate(fh, 1):
            line = raw.strip()
            low = line.lower()
            if not inside:
                if re.fullmatch(r"\.lib\s+" + re.escape(process.lower()), low):
                    inside = found = True
                continue
            if low.startswith(".endl"):
                break
            if not line or line.startswith("*"):
                continue                                  # blank line or comment
            if low.startswith(".param"):
                params.append(line)
            elif low.startswith(".include"):
                f = line.split(None, 1)
                if len(f) != 2:
                    raise InputError(str(path), n, ".include", "no file named")
                inc = f[1].strip().strip('"').strip("'")
                p = (path.parent / inc).resolve()
                if not p.is_file():
                    raise InputError(str(path), n, ".include", f"{p} missing")
                includes.append(p)
            else:
                # a line the decks would not carry (.lib, .model, a continuation ...): never dropped
                raise InputError(str(path), n, line.split()[0],
                                 f"line of section '{process}' that the model reader cannot place")
    if found and not low.startswith(".endl"):
        raise InputError(str(path), n, ".endl", f"section '{process}' has no .endl")
    if not found:
        raise InputError(str(path), 0, ".lib", f"no section '{process}'")
    return params, includes


def osdi_files(path=None):
    """The OSDI libraries that the kit's own ngspice init loads, with $PDK_ROOT and $PDK put in."""
    k = active()
    base = pdk_root()
    path = Path(path) if path else base / k.init
    if not path.is_file():
        raise InputError(str(path), 0, "osdi", "the kit's ngspice init is missing")
    out = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        m = re.match(r"\s*osdi\s+(.+?)\s*$", raw)
        if not m:
            continue
        name = m.group(1).strip("'\"").replace("$PDK_ROOT", str(base.parent)).replace("$PDK", k.pdk)
        if not Path(name).is_file():
            raise InputError(str(path), n, "osdi", f"{name} missing")
        out.append(Path(name))
    if not out:
        raise InputError(str(path), 0, "osdi", "no osdi line; the PSP models cannot be loaded")
    return out


def model_lines(process="tt"):
    """SPICE lines that load the corner's models, as every deck includes them. A PSP kit first loads
    its OSDI libraries with pre_osdi, which must run before the netlist is read."""
    params, includes = model_section(process)
    lines = []
    if active().init:
        lines += [".control"] + [f"pre_osdi {p}" for p in osdi_files()] + [".endc"]
    return lines + params + [f'.include "{p}"' for p in includes]


# ---- the kit's cell Liberty: header values and index grids ----------------------------------

HEADER_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
               "pulling_resistance_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
               "output_threshold_pct_fall", "output_threshold_pct_rise",
               "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
               "slew_derate_from_library")

_kit_text = {}


def _text(path):
    if path not in _kit_text:
        _kit_text[path] = Path(path).read_text()
    return _kit_text[path]


def kit_header(path=None):
    """Library-level attributes of the kit Liberty that every view shares (units, thresholds).

    Returns {key: text as written}; `header_lines` of the result maps each key to its line.
    """
    path = path or kit_liberty()
    text = _text(path)
    k = text.find("cell (")
    head = text[:k if k >= 0 else len(text)]
    out, lines = Header(), {}
    for key in HEADER_KEYS:
        m = re.search(r"^\s*" + key + r"\s*:\s*(.+?)\s*;", head, re.M)
        if not m:
            raise InputError(path, 0, key, "missing from the kit Liberty header")
        out[key] = m.group(1).strip()
        lines[key] = head.count("\n", 0, m.start()) + 1
    m = re.search(r"capacitive_load_unit\s*\(([^)]*)\)", head)
    if not m:
        raise InputError(path, 0, "capacitive_load_unit", "missing from the kit Liberty header")
    out["capacitive_load_unit"] = m.group(1).strip()
    lines["capacitive_load_unit"] = head.count("\n", 0, m.start()) + 1
    out.path = str(path)
    out.lines = lines
    return out


class Header(dict):
    """The header values, with the file and the line of each (for error messages)."""
    path = ""
    lines = {}

    def where(self, key):
        return self.path, self.lines.get(key, 0)


# Units the writer and the decks carry: times in ns, loads in pF, volts (energies are then pJ,
# V x pF). Any other unit is an input error, not a silent conversion. Leakage is written in the
# kit's own unit, nW (sky130) or pW (sg13g2), converted from watts by LEAKAGE_UNITS.
CARRIED_UNITS = {"time_unit": ('"1ns"',), "voltage_unit": ('"1V"',), "leakage_power_unit": ('"1nW"', '"1pW"')}
LEAKAGE_UNITS = {'"1nW"': 1e9, '"1pW"': 1e12}


@dataclass(frozen=True)
class Levels:
    """Measurement levels of the kit header, as fractions of VDD, and the slew derate.

    Delay: from the input at input_threshold_pct_<edge of the input> to the output at
    output_threshold_pct_<edge of the output>. Slew: between slew_lower/upper_threshold_pct_<edge>.
    A table slew s is a time between the slew thresholds of s x slew_derate_from_library, so an
    input ramp of table slew s runs rail to rail in s x derate / (upper - lower), and a measured
    time between the thresholds t is the table value t / derate.
    """
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float
    leakage_per_watt: float = 1e9      # leakage in the header's unit: watts x this


    def ramp(self, slew, edge):
        """Rail-to-rail time of an input ramp of table slew `slew` on an edge."""
        lo, hi = self.slew_band(edge)
        return slew * self.derate / (hi - lo)

    def slew_band(self, edge):
        return ((self.slew_lower_rise, self.slew_upper_rise) if edge == "rise"
                else (self.slew_lower_fall, self.slew_upper_fall))

    def input(self, edge):
        return self.input_rise if edge == "rise" else self.input_fall

    def output(self, edge):
        return self.output_rise if edge == "rise" else self.output_fall


def levels(header):
    """The measurement levels of a header; a unit or level the writer cannot carry is an input error."""
    for key, ok in CARRIED_UNITS.items():
        if header[key].replace(" ", "") not in ok:
            raise InputError(*header.where(key), key, f"{header[key]}: the writer carries only {' or '.join(ok)}")
    cap = [x.strip().strip('"').lower() for x in header["capacitive_load_unit"].split(",")]
    if len(cap) != 2 or cap[1] != "pf" or _number(header, "capacitive_load_unit", cap[0]) != 1.0:
        raise InputError(*header.where("capacitive_load_unit"), "capacitive_load_unit",
                         f"({header['capacitive_load_unit']}): the writer carries only (1, pf)")
    pct = {}
    for key in HEADER_KEYS:
        if "_pct_" in key:
            v = _number(header, key, header[key])
            if not 0.0 < v < 100.0:
                raise InputError(*header.where(key), key, f"{v:g} is not a level between 0 and 100 %")
            pct[key] = v / 100.0
    for edge in ("rise", "fall"):
        if pct[f"slew_lower_threshold_pct_{edge}"] >= pct[f"slew_upper_threshold_pct_{edge}"]:
            raise InputError(*header.where(f"slew_upper_threshold_pct_{edge}"),
                             f"slew_upper_threshold_pct_{edge}", "not above the lower slew threshold")
    derate = _number(header, "slew_derate_from_library", header["slew_derate_from_library"])
    if not 0.0 < derate <= 1.0:
        raise InputError(*header.where("slew_derate_from_library"), "slew_derate_from_library",
                         f"{derate:g} is outside (0, 1]")
    return Levels(pct["input_threshold_pct_rise"], pct["input_threshold_pct_fall"],
                  pct["output_threshold_pct_rise"], pct["output_threshold_pct_fall"],
                  pct["slew_lower_threshold_pct_rise"], pct["slew_upper_threshold_pct_rise"],
                  pct["slew_lower_threshold_pct_fall"], pct["slew_upper_threshold_pct_fall"], derate,
                  LEAKAGE_UNITS[header["leakage_power_unit"].replace(" ", "")])


def _number(header, key, text):
    try:
        v = float(str(text).strip().strip('"'))
    except ValueError:
        raise InputError(*header.where(key), key, f"not a number: {text!r}") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise InputError(*header.where(key), key, f"not a finite number: {text!r}")
    return v


def _floats(s):
    return [float(x) for x in s.replace('"', "").split(",") if x.strip()]


def _cell_head(text, cell):
    """The opening `cell (name) {` of a cell, its name quoted (sky130) or not (sg13g2)."""
    return re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)


def kit_grid(cell, path=None):
    """(index_1 slews in ns, index_2 loads in pF) of the kit cell's first cell_rise table."""
    path = path or kit_liberty()
    text = _text(path)
    head = _cell_head(text, cell)
    if head is None:
        raise InputError(path, 0, cell, "no such cell in the kit Liberty (cells.yaml grid)")
    block = text[head.start():_closing(text, head.end() - 1, path, cell)]
    m = re.search(r'cell_rise\s*\(\s*"?[^")]*"?\s*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;'
                  r'\s*index_2\s*\(\s*"([^"]*)"\s*\)\s*;', block)
    if not m:
        raise InputError(path, 0, cell, "no cell_rise table with index_1 and index_2")
    return _floats(m.group(1)), _floats(m.group(2))


# ---- the kit's limits: default_max_transition and each output's max_capacitance ----------------

@dataclass(frozen=True)
class Limit:
    """A limit as the kit writes it, with its file and line (for error messages)."""
    value: float
    path: str
    line: int
    field: str


def _limit(path, text, start, m, field):
    line = text.count("\n", 0, start + m.start()) + 1
    try:
        value = float(m.group(1))
    except ValueError:
        raise InputError(path, line, field, f"not a number: {m.group(1)!r}") from None
    if not 0.0 < value < float("inf"):
        raise InputError(path, line, field, f"{m.group(1)} is not a positive finite number")
    return Limit(value, str(path), line, field)


def kit_max_transition(path=None):
    """default_max_transition of a kit Liberty's header."""
    path = path or kit_liberty()
    text = _text(path)
    k = text.find("cell (")
    head = text[:k if k >= 0 else len(text)]
    m = re.search(r"^\s*default_max_transition\s*:\s*([^;\s]+)\s*;", head, re.M)
    if not m:
        raise InputError(path, 0, "default_max_transition", "missing from the kit Liberty header")
    return _limit(path, text, 0, m, "default_max_transition")


def _closing(text, brace, path, field):
    """Index just past the brace that closes the one at `brace` (quoted text skipped)."""
    depth, k = 0, brace
    while k < len(text):
        ch = text[k]
        if ch == '"':
            k = text.find('"', k + 1)
            if k < 0:
                break
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return k + 1
        k += 1
    raise InputError(path, text.count("\n", 0, brace) + 1, field, "group is not closed")


def _own_text(text, start, end, path, field):
    """The part of a group body outside its nested groups, blanked elsewhere so that offsets hold."""
    out, k = [], start
    while k < end:
        brace = text.find("{", k, end)
        if brace < 0:
            out.append(text[k:end])
            break
        out.append(text[k:brace + 1])
        stop = _closing(text, brace, path, field) - 1
        out.append(" " * (stop - brace - 1))
        k = stop
    return "".join(out)


def kit_max_capacitance(cell, pin, path=None):
    """max_capacitance of an output of a kit cell: the output of the same name, or the cell's only
    output (an own cell takes the grid of a kit cell whose pins may be named otherwise)."""
    path = path or kit_liberty()
    text = _text(path)
    m = _cell_head(text, cell)
    if not m:
        raise InputError(path, 0, cell, "no such cell in the kit Liberty (cells.yaml grid)")
    end = _closing(text, m.end() - 1, path, cell) - 1
    body = _own_text(text, m.end(), end, path, cell)
    outputs = {}
    for p in re.finditer(r'\bpin\s*\(\s*"?([\w\[\]]+)"?\s*\)\s*\{', body):
        start = m.end() + p.end()
        own = _own_text(text, start, _closing(text, start - 1, path, f"{cell}/{p.group(1)}") - 1, path, cell)
        if re.search(r'^\s*direction\s*:\s*"?output"?\s*;', own, re.M):
            outputs[p.group(1)] = (start, own)
    if pin in outputs:
        name = pin
    elif len(outputs) == 1:
        name = next(iter(outputs))
    else:
        raise InputError(path, text.count("\n", 0, m.start()) + 1, cell,
                         f"no output {pin} and not a single output to take max_capacitance from")
    start, own = outputs[name]
    field = f"{cell}/{name}/max_capacitance"
    c = re.search(r"^\s*max_capacitance\s*:\s*([^;\s]+)\s*;", own, re.M)
    if not c:
        raise InputError(path, text.count("\n", 0, start) + 1, field, "missing")
    return _limit(path, text, start, c, field)


@dataclass(frozen=True)
class Limits:
    """The limits a view writes: the header's default_max_transition and, per cell, the max_capacitance
    of each output, taken from the kit cell of its grid."""
    max_transition: Limit
    max_capacitance: dict       # cell name -> {output pin: Limit}


def kit_limits(cells, path=None):
    path = path or kit_liberty()
    return Limits(kit_max_transition(path),
                  {c.name: {pin: kit_max_capacitance(c.grid, pin, path) for pin in c.outputs} for c in cells})
