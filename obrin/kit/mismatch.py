"""The kit's local mismatch, read from its own model files at run time.

sg13g2 draws mismatch inside its device subcircuits: the `_mismatch`
sections of cornerMOSlv.lib include sg13g2_moslv_mod_mismatch.lib, whose
sg13_lv_nmos/pmos give w, l, delvto and factuo as `agauss(nominal, avar,
sig)`, and cornerRES.lib's `_mismatch` sections include
resistors_mod_mismatch.lib, whose rppd gives nsmm_rsh, nsmm_w and nsmm_l
as `gauss(nominal, rvar, sig)`. ngspice draws those per instance when the
deck is read.

OBRIN draws them itself instead, with the kit's own expressions: each call
is found in the kit's text, its mean and standard deviation are kept as the
kit wrote them (agauss: sd = avar/sig; gauss: sd = nominal*rvar/sig, as
ngspice defines them) and evaluated for each instance, and OBRIN's copy of
the subcircuit (`obrin_mm_<name>`) has each call replaced by
`(nominal+obrin_d_<param>)`, the deviation a new instance parameter
(default 0). A deck then carries every drawn value explicitly, and the
cell models are fed the same numbers. Nothing of the kit is retyped: a
change in its files changes what is read.

The kit's rppd draws are gauss(1, 1, ...) numbers of standard deviations:
centred at +1, so every rppd is drawn one sigma high on average (measured
here: 402.4 ohm mean against 393.9 nominal). OBRIN draws what the kit
defines, that offset included.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .pdk import KitError

MOS_MOD = "sg13g2_moslv_mod_mismatch.lib"     # the mismatch sections' device subcircuits
MOS_PARAMS = "sg13g2_moslv_mismatch.lib"      # the .param values their expressions read
RES_MOD = "resistors_mod_mismatch.lib"
DEVIATION = "obrin_d_"                        # OBRIN's instance parameter of a draw
PREFIX = "obrin_mm_"                          # OBRIN's copy of a kit subcircuit
# the kit files this module reads (a library entry made from them is stamped with them)
FILES = (MOS_MOD, MOS_PARAMS, RES_MOD)

_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (640.00n, 1.48u, 0.5e-6)."""
    m = _NUMBER.match(text.strip())
    if m is None:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(m.group(1)) * _SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)


_TERNARY = re.compile(r"\(([^()?:]*)\?([^()?:]*):([^()?:]*)\)")
_FUNCS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min,
          "max": max, "pow": pow}


def spice_eval(expr: str, names: dict) -> float:
    """Value of a SPICE parameter expression (arithmetic, comparisons, the
    functions above, `(a ? b : c)`) with `names` bound."""
    text = expr
    while True:
        new = _TERNARY.sub(r"((\2) if (\1) else (\3))", text)
        if new == text:
            break
        text = new
    try:
        return float(eval(text, {"__builtins__": {}}, {**_FUNCS, **names}))   # noqa: S307
    except Exception as e:
        raise KitError(f"cannot evaluate the kit's expression '{expr}': {type(e).__name__}: {e}") \
            from None


@dataclass(frozen=True)
class Draw:
    """One parameter the kit draws per instance: mean and standard deviation
    as the kit's expressions (its subcircuit's parameters and .params in them)."""
    param: str
    nominal: str
    sd: str

    @property
    def deviation(self) -> str:
        return DEVIATION + self.param


@dataclass(frozen=True)
class DeviceMismatch:
    """A kit device subcircuit with mismatch: OBRIN's copy and its draws."""
    subckt: str               # the kit's name (sg13_lv_nmos, rppd)
    source: Path              # the kit file it was read from
    text: str                 # OBRIN's copy: renamed, each draw an instance parameter
    draws: tuple              # Draw, in the kit's order
    defaults: dict            # the subcircuit's own parameter defaults (values or expressions)
    params: dict              # the kit's .param values the expressions may read

    @property
    def name(self) -> str:
        return PREFIX + self.subckt

    def sigmas(self, instance: dict | None = None) -> dict:
        """param -> standard deviation of its draw for an instance (its
        parameters as SPICE numbers or floats; the subcircuit's defaults
        fill the rest)."""
        names = dict(self.params)
        for k, v in self.defaults.items():
            names[k] = _value(v, names)
        for k, v in (instance or {}).items():
            names[k.lower()] = spice_number(v) if isinstance(v, str) else float(v)
        return {d.param: spice_eval(d.sd, names) for d in self.draws}


def _value(v: str, names: dict) -> float:
    try:
        return spice_number(v)
    except ValueError:
        return spice_eval(v, names)


def _statements(lines: list) -> list:
    """(first line index, joined text) of each statement ('+' continues one)."""
    out = []
    for i, line in enumerate(lines):
        s = line.split(";")[0].rstrip()
        if s.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s.lstrip()[1:])
        elif s.strip() and not s.lstrip().startswith("*"):
            out.append((i, s.strip()))
    return out


def _calls(text: str):
    """(start, end, function, [args], assigned name) of every agauss(...) or
    gauss(...) assigned as name='...' in text."""
    for m in re.finditer(r"(\w+)\s*=\s*'\s*(agauss|gauss)\s*\(", text):
        depth, k = 1, m.end()
        args, arg0 = [], k
        while depth:
            if k >= len(text):
                raise KitError(f"unbalanced parentheses after '{m.group(0)}'")
            c = text[k]
            if c == "(":
                depth += 1
            elif c == ")":
                depth -= 1
            elif c == "," and depth == 1:
                args.append(text[arg0:k].strip())
                arg0 = k + 1
            k += 1
        args.append(text[arg0:k - 1].strip())
        yield m.start(2), k, m.group(2), args, m.group(1).lower()


def _block(path: Path, name: str) -> list:
    lines = path.read_text().splitlines()
    start = next((i for i, l in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}\b", l, re.I)), None)
    if start is None:
        raise KitError(f"{path}: no .subckt {name}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)),
               None)
    if end is None:
        raise KitError(f"{path}: .subckt {name} has no .ends")
    return lines[start:end + 1]


def _defaults(block: list) -> dict:
    """The subcircuit's parameter defaults: name=value pairs on its .subckt
    statement and its .param statements."""
    out = {}
    for _, st in _statements(block):
        if re.match(r"\.(subckt|param)\b", st, re.I):
            for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", st):
                out[k.lower()] = v.strip("'")
    return out


def _params(path: Path) -> dict:
    out = {}
    for _, st in _statements(path.read_text().splitlines()):
        if re.match(r"\.param\b", st, re.I):
            for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", st):
                out[k.lower()] = _value(v.strip("'"), out)
    return out


def _device(kit, file: str, name: str, params: dict) -> DeviceMismatch:
    path = Path(kit.models_dir) / file
    if not path.is_file():
        raise KitError(f"{path}: the kit's mismatch models are missing")
    block = _block(path, name)
    text = "\n".join(block)
    draws, pieces, last = {}, [], 0
    for start, end, fn, args, param in _calls(text):
        if len(args) != 3:
            raise KitError(f"{path}: {fn}() of {param} in .subckt {name} takes 3 arguments, not "
                           f"{len(args)}")
        nominal, var, sig = args
        sd = f"({var})/({sig})" if fn == "agauss" else f"({nominal})*({var})/({sig})"
        d = Draw(param, nominal, sd)
        if draws.setdefault(param, d) != d:
            raise KitError(f"{path}: .subckt {name} draws {param} in two ways "
                           f"({draws[param]} and {d}): OBRIN cannot tell which applies")
        pieces.append(text[last:start] + f"({nominal}+{d.deviation})")
        last = end
    if not draws:
        raise KitError(f"{path}: .subckt {name} draws nothing (no agauss or gauss)")
    pieces.append(text[last:])
    out = "".join(pieces).splitlines()
    # OBRIN's name, and a default of 0 for each deviation on the .subckt statement
    out[0] = re.sub(rf"(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{PREFIX}{name}", out[0], flags=re.I)
    head_end = 0
    while head_end + 1 < len(out) and out[head_end + 1].lstrip().startswith("+"):
        head_end += 1
    out.insert(head_end + 1, "+ " + " ".join(f"{d.deviation}=0" for d in draws.values()))
    out[-1] = f".ends {PREFIX}{name}"
    return DeviceMismatch(name, path, "\n".join(out) + "\n", tuple(draws.values()),
                          _defaults(block), params)


@lru_cache(maxsize=8)
def _cached(root: str, kind: str):
    from .pdk import Kit
    kit = Kit("sg13g2", Path(root))
    if kind == "rppd":
        return _device(kit, RES_MOD, "rppd", {})
    return _device(kit, MOS_MOD, kind, _params(Path(kit.models_dir) / MOS_PARAMS))


def mos_mismatch(kit, device: str) -> DeviceMismatch:
    """sg13_lv_nmos or sg13_lv_pmos as the kit's mismatch sections define it."""
    if device not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise KitError(f"no mismatch model for device '{device}' (sg13_lv_nmos, sg13_lv_pmos)")
    return _cached(str(kit.root), device)


def rppd_mismatch(kit) -> DeviceMismatch:
    """The kit's rppd as its resistor mismatch sections define it."""
    return _cached(str(kit.root), "rppd")
