"""Derived devices with a threshold shift parameter `dvt`.

The kit's device subcircuits take no `delvto` from outside. chardrift derives, at run time and into
build/, a PMOS and an NMOS of the selected kit from the kit's own subcircuit text with one added
parameter `dvt` (volts, default 0):

- sky130 (BSIM4): `chardrift_pfet_01v8_hvt` and `chardrift_nfet_01v8`, dvt added to the instance's
  `delvto` expression. BSIM4 adds delvto to the signed vth0, so a PMOS threshold-magnitude increase
  of dVth mV is dvt = -dVth/1000.
- sg13g2 (PSP 103.6): `chardrift_sg13_lv_pmos` and `chardrift_sg13_lv_nmos` from sg13_lv_pmos and
  sg13_lv_nmos. Each holds six PSP instances in `.if` branches, each with `delvto=0` written in;
  every one of them takes dvt, the subcircuit's relative include is made absolute and its bare
  `.ends` is named. PSP's delvto has the opposite sense on a PMOS: dvt = +dVth/1000.

The derived devices of a kit live in one file, build/models/<kit.devices_name>.
"""

import re
from pathlib import Path

from . import kit
from .errors import InputError
from .fileio import write_atomic

def derived_names(k=None):
    """{kit subcircuit: derived device} of a kit (the selected one by default)."""
    k = k or kit.active()
    return {k.kit_pmos: k.pmos, k.kit_nmos: k.nmos}


def _kit_subckt(text, name, path):
    m = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s.*?^\.ends\s+" + re.escape(name) + r"\b.*?$",
                  text, re.M | re.S)
    if not m:
        raise InputError(str(path), 0, name, "subcircuit not found in the kit's models")
    return m.group(0)


def derive(sub, kit_name, new_name, path="models_fet.spice"):
    """The kit subcircuit text `sub` renamed to new_name, with dvt added to its delvto."""
    lines = sub.splitlines()
    head = lines[0]
    if not re.match(r"\.subckt\s+" + re.escape(kit_name) + r"\s", head):
        raise InputError(str(path), 0, kit_name, "unexpected subcircuit header")
    lines[0] = re.sub(r"^\.subckt\s+" + re.escape(kit_name), ".subckt " + new_name, head) + " dvt=0"
    n_delvto = 0
    for i, line in enumerate(lines):
        if line.startswith("+") and re.match(r"\+\s*delvto\s*=\s*\{", line):
            body = line[line.index("{") + 1:line.rindex("}")]
            lines[i] = line[:line.index("{")] + "{" + body + "+dvt}"
            n_delvto += 1
    if n_delvto != 1:
        raise InputError(str(path), 0, kit_name, f"expected one delvto line, found {n_delvto}")
    lines[-1] = re.sub(r"^\.ends\s+" + re.escape(kit_name), ".ends " + new_name, lines[-1])
    return "\n".join(lines) + "\n"


# ---- PSP subcircuits (sg13g2) ---------------------------------------------------------------------

_DELVTO = re.compile(r"^(\s*\+.*?\bdelvto\s*=\s*)(\S+)(.*)$", re.I)


def psp_subckt(text, name, path):
    """(first line number, lines) of a PSP subcircuit: from `.subckt name` to its `.ends`, which may
    be bare or carry the name."""
    lines = text.splitlines()
    start = next((n for n, ln in enumerate(lines) if re.match(r"\.subckt\s+" + re.escape(name) + r"\s",
                                                               ln.strip(), re.I)), None)
    if start is None:
        raise InputError(str(path), 0, name, "subcircuit not found in the kit's models")
    for n in range(start + 1, len(lines)):
        f = lines[n].split()
        if f and f[0].lower() == ".ends":
            if len(f) > 1 and f[1] != name:
                raise InputError(str(path), n + 1, ".ends", f"closes {f[1]}, not {name}")
            return start + 1, lines[start:n + 1]
        if f and f[0].lower() == ".subckt":
            raise InputError(str(path), n + 1, ".subckt", f"inside {name}, which has no .ends before it")
    raise InputError(str(path), start + 1, ".ends", f"{name} is not closed")


def derive_psp(sub, kit_name, new_name, path, first=1):
    """A PSP subcircuit (lines from psp_subckt, whose first is line `first` of path) renamed to
    new_name with dvt on every instance's delvto, its includes absolute and its `.ends` named.
    Every instance (a line starting with N) must carry exactly one delvto among its continuation
    lines, and their counts must agree."""
    path = Path(path)
    out = list(sub)
    out[0] = re.sub(r"^\s*\.subckt\s+" + re.escape(kit_name), ".subckt " + new_name, sub[0], flags=re.I) + " dvt=0"
    instances, rewritten, current = [], 0, None
    for i, line in enumerate(sub[1:], 1):
        where = first + i
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word.startswith("n"):
            instances.append(where)
            current = 0
        elif word == ".include":
            inc = line.strip().split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            target = (path.parent / inc).resolve()
            if not inc or not target.is_file():
                raise InputError(str(path), where, ".include", f"{target if inc else 'no file'} missing")
            out[i] = f'.include "{target}"'
        elif word.startswith("+") and current is not None:
            m = _DELVTO.match(line)
            if m:
                value = m.group(2)
                out[i] = m.group(1) + ("dvt" if value == "0" else f"'({value.strip(chr(39))})+dvt'") + m.group(3)
                rewritten += 1
                current += 1
                if current > 1:
                    raise InputError(str(path), where, "delvto", "given twice on one instance")
        elif word and not word.startswith("*"):
            if current == 0:
                raise InputError(str(path), instances[-1], "delvto", "instance without delvto")
            current = None
    if current == 0:
        raise InputError(str(path), instances[-1], "delvto", "instance without delvto")
    if not instances or rewritten != len(instances):
        raise InputError(str(path), first, kit_name,
                         f"{rewritten} delvto lines rewritten for {len(instances)} instances")
    out[-1] = ".ends " + new_name
    return "\n".join(out) + "\n", len(instances), rewritten


def devices_text(process="tt"):
    """The derived devices of the selected kit for the models of one process section (they follow
    the kit's text)."""
    k = kit.active()
    params, includes = kit.model_section(process)
    found = [p for p in includes if p.name == k.device_file]
    if not found:
        raise InputError(str(kit.model_file()), 0, k.device_file, "not included by the section")
    source = found[0]
    text = source.read_text()
    how = ("every PSP instance's delvto is dvt (V); dvt = +dVth/1000" if k.model == "psp" else
           "each adds the parameter dvt (V) to its delvto; dvt = -dVth/1000")
    out = ["* chardrift derived devices: generated by chardrift.devices from the kit's own subcircuits",
           f"* source: {source}",
           f"* {how} raises a PMOS |Vth| by dVth mV",
           ""]
    for kit_name, new_name in derived_names(k).items():
        if k.model == "psp":
            first, sub = psp_subckt(text, kit_name, source)
            out.append(derive_psp(sub, kit_name, new_name, source, first)[0])
        else:
            out.append(derive(_kit_subckt(text, kit_name, source), kit_name, new_name, source))
    return "\n".join(out)


def write_devices(build_dir, process="tt"):
    path = Path(build_dir) / "models" / kit.active().devices_name
    write_atomic(path, devices_text(process))
    return path
