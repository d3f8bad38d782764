"""The process kit as read at run time: model section of a corner, cell Liberty header and grids.

Nothing here is copied into the repository: every value is read from $PDK_ROOT when a run starts.
"""

import os
import re
from pathlib import Path

from .errors import InputError

KIT_LIB_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CORNER = "tt_025C_1v80"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("$PDK_ROOT", 0, "PDK_ROOT", "not set; it must name the folder that holds sky130A")
    pdk = os.environ.get("PDK", "sky130A")
    base = Path(root) / pdk
    if not (base / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise InputError(str(base), 0, "PDK_ROOT/PDK",
                         "no sky130 kit here (libs.tech/combined/sky130.lib.spice missing)")
    return base


def combined_lib():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def kit_liberty():
    p = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_LIB_NAME
    if not p.is_file():
        raise InputError(str(p), 0, "kit Liberty", "missing")
    return p


def model_section(process="tt"):
    """The `.param` lines and absolute include paths of `.lib <process>` in the combined file."""
    path = combined_lib()
    params, includes, inside, found = [], [], False, False
    with open(path) as fh:
        for n, raw in enumerate(fh, 1):
            line = raw.strip()
            low = line.lower()
            if not inside:
                if re.fullmatch(r"\.lib\s+" + re.escape(process), low):
                    inside = found = True
                continue
            if low.startswith(".endl"):
                break
            if low.startswith(".param"):
                params.append(line)
            elif low.startswith(".include"):
                inc = line.split(None, 1)[1].strip().strip('"').strip("'")
                p = (path.parent / inc).resolve()
                if not p.is_file():
                    raise InputError(str(path), n, ".include", f"{p} missing")
                includes.append(p)
    if not found:
        raise InputError(str(path), 0, ".lib", f"no section '{process}'")
    return params, includes


def model_lines(process="tt"):
    """SPICE lines that load the corner's models, as every deck includes them."""
    params, includes = model_section(process)
    return params + [f'.include "{p}"' for p in includes]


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
    """Library-level attributes of the kit Liberty that every view shares (units, thresholds)."""
    path = path or kit_liberty()
    text = _text(path)
    head = text[:text.index("cell (")]
    out = {}
    for key in HEADER_KEYS:
        m = re.search(r"^\s*" + key + r"\s*:\s*(.+?)\s*;", head, re.M)
        if not m:
            raise InputError(path, 0, key, "missing from the kit Liberty header")
        out[key] = m.group(1).strip()
    m = re.search(r"capacitive_load_unit\s*\(([^)]*)\)", head)
    if not m:
        raise InputError(path, 0, "capacitive_load_unit", "missing from the kit Liberty header")
    out["capacitive_load_unit"] = m.group(1).strip()
    return out


def _floats(s):
    return [float(x) for x in s.replace('"', "").split(",") if x.strip()]


def kit_grid(cell, path=None):
    """(index_1 slews in ns, index_2 loads in pF) of the kit cell's first cell_rise table."""
    path = path or kit_liberty()
    text = _text(path)
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise InputError(path, 0, cell, "no such cell in the kit Liberty (cells.yaml grid)")
    nxt = text.find("\n    cell (", start + 10)
    block = text[start: nxt if nxt > 0 else len(text)]
    m = re.search(r'cell_rise\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);', block)
    if not m:
        raise InputError(path, 0, cell, "no cell_rise table with index_1 and index_2")
    return _floats(m.group(1)), _floats(m.group(2))
