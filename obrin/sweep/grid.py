"""The sweep's points: spec.toml's grid ([corners] pairs x [sweep] vdd x
temp_c), with --pairs all every pair a case may name ([corners] pairs and
cross), a subset of it, or points named one by one; and which of them
`--check N` runs against ngspice."""
from __future__ import annotations

import random
from dataclasses import dataclass

from .. import ObrinError
from ..kit.corner import Corner
from ..spec import corner_allowed, corner_pairs, limits, load_spec, quantized


class SweepInputError(ObrinError):
    pass


@dataclass(frozen=True)
class SweepPoint:
    mos: str
    res: str
    vdd: float
    temp_c: float

    @property
    def corner(self) -> Corner:
        return Corner(self.mos, self.res, float(self.temp_c), float(self.vdd))

    @property
    def name(self) -> str:
        """mos_ss_1.08V_125C: short, one per point of a sweep (res follows mos
        as spec.toml pairs them); a crossed pair names its res:
        mos_ss_res_bcs_1.08V_125C."""
        res = "" if dict(corner_pairs()).get(self.mos) == self.res else f"{self.res}_"
        return f"{self.mos}_{res}{self.vdd:g}V_{self.temp_c:g}C"

    @property
    def pair(self) -> str:
        return f"{self.mos}/{self.res}"

    @property
    def extrapolated(self) -> bool:
        """Outside spec.toml [limits] temp_min_c..temp_max_c (the kit's
        qualified range): a result there is an extrapolation."""
        lim = limits()
        return not (lim["temp_min_c"] <= self.temp_c <= lim["temp_max_c"])


def sweep_spec() -> dict:
    return load_spec()["sweep"]


def _decimal_comma(text: str) -> bool:
    """Two unsigned whole numbers joined by a bare comma, the second of one
    or two digits or with a leading 0 (27,5 or 1,08): a list, or one number
    written with a decimal comma? OBRIN does not guess."""
    parts = text.split(",")
    # (the same value twice is named as such, the list's own error)
    return (len(parts) == 2 and all(p.isdigit() for p in parts) and parts[0] != parts[1]
            and (len(parts[1]) <= 2 or parts[1].startswith("0")))


def _numbers(text: str, what: str) -> list:
    if _decimal_comma(text):
        a, b = text.split(",")
        unit = " C" if what == "temp" else " V" if what == "vdd" else ""
        raise SweepInputError(f"--{what} {text}: two values ({a} and {b}{unit}) or one written with a "
                              f"decimal comma ({a}.{b}{unit})? Write --{what} {a}.{b} for the one, or "
                              f"--{what} '{a}, {b}' (a space after the comma) for the two")
    out = []
    for w in text.split(","):
        try:
            out.append(float(w))
        except ValueError:
            raise SweepInputError(f"--{what} {text!r}: {w.strip()!r} is not a number") from None
    return out


def _one_number(text: str, word: str, what: str) -> float:
    """One number of --point MOS/VDD/TEMP; a decimal comma is named as such."""
    try:
        return float(word)
    except ValueError:
        comma = " (a decimal comma? write 1.2, not 1,2)" if "," in word else ""
        raise SweepInputError(f"--point {text!r}: the {what} {word.strip()!r} is not a number"
                              f"{comma}") from None


def _pair(mos: str, where: str) -> str:
    pairs = dict(corner_pairs())
    if mos not in pairs:
        raise SweepInputError(f"{where}: '{mos}' is not a cornerMOSlv section of spec.toml [corners] "
                              f"pairs (one of {', '.join(pairs)})")
    return pairs[mos]


def _bounded(vdd: float, temp: float, where: str) -> None:
    """A point's supply and temperature inside a case's own bounds
    (obrin/geometry/case.py gives them and their reasons)."""
    from ..geometry.case import TEMP_C, TEMP_WHY, VDD_V, VDD_WHY
    if not VDD_V[0] <= vdd <= VDD_V[1]:
        raise SweepInputError(f"{where}: supply {vdd:g} V is {VDD_WHY}")
    if not TEMP_C[0] <= temp <= TEMP_C[1]:
        raise SweepInputError(f"{where}: temperature {temp:g} C is {TEMP_WHY}")


PAIRS = ("spec", "all")


def grid(mos: str | None = None, vdd: str | None = None, temp: str | None = None,
         pairs: str = "spec") -> list:
    """The spec's grid, or the subset the comma lists pick (each None: all of
    the spec's). pairs: "spec" ([corners] pairs: a MOS section with its
    cornerRES section) or "all" (every pair of [corners] pairs and cross:
    each MOS section with every cornerRES section). Order: MOS section as
    spec.toml pairs them, its paired RES section first, then supply, then
    temperature."""
    if pairs not in PAIRS:
        raise SweepInputError(f"--pairs {pairs!r}: one of {', '.join(PAIRS)}")
    sp = sweep_spec()
    spec_pairs = corner_pairs()
    mos_list = [m for m, _ in spec_pairs] if mos is None else [m.strip() for m in mos.split(",")]
    for m in mos_list:
        _pair(m, f"--mos {mos}")
    vdd_list = list(sp["vdd"]) if vdd is None else _numbers(vdd, "vdd")
    temp_list = list(sp["temp_c"]) if temp is None else _numbers(temp, "temp")
    for name, vals in (("mos", mos_list), ("vdd", vdd_list), ("temp", temp_list)):
        if len(set(vals)) != len(vals):
            raise SweepInputError(f"--{name}: a value twice in {vals}")
    for v in vdd_list:
        _bounded(v, 27.0, f"--vdd {vdd}")
    for t in temp_list:
        _bounded(1.2, t, f"--temp {temp}")
    allowed = corner_allowed()
    res_of = {m: [_pair(m, "--mos")] + ([r for mm, r in allowed if mm == m and r != _pair(m, "--mos")]
                                        if pairs == "all" else []) for m in mos_list}
    points = [SweepPoint(m, r, *reversed(quantized(t, v)))
              for m in mos_list for r in res_of[m] for v in vdd_list for t in temp_list]
    check_count(len(points))
    return points


def check_count(n: int) -> None:
    """At most spec.toml [sweep] points_max points, with its reason."""
    top = int(sweep_spec()["points_max"])
    if n > top:
        raise SweepInputError(f"{n} points: a sweep takes at most {top} (spec.toml [sweep] points_max: each "
                              f"point builds its library parts; a list past it is a typing slip)")


def parse_point(text: str) -> SweepPoint:
    """--point MOS/VDD/TEMP, e.g. mos_sf/1.08/-40 (res: the spec's pair), or
    MOS/RES/VDD/TEMP, e.g. mos_ss/res_bcs/1.08/125 (any pair of spec.toml
    [corners] pairs or cross)."""
    parts = text.split("/")
    if len(parts) not in (3, 4):
        raise SweepInputError(f"--point {text!r}: not MOS/VDD/TEMP (e.g. mos_sf/1.08/-40) or "
                              f"MOS/RES/VDD/TEMP (e.g. mos_ss/res_bcs/1.08/125)")
    m = parts[0].strip()
    vdd, temp = (_one_number(text, w, what) for w, what in ((parts[-2], "supply"), (parts[-1], "temperature")))
    _bounded(vdd, temp, f"--point {text}")
    res = _pair(m, f"--point {text}")
    if len(parts) == 4:
        res = parts[1].strip()
        if (m, res) not in corner_allowed():
            raise SweepInputError(f"--point {text}: '{m}' with '{res}' is not a pair of spec.toml "
                                  f"[corners] pairs or cross")
    temp, vdd = quantized(temp, vdd)
    return SweepPoint(m, res, vdd, temp)


def extremes() -> list:
    """spec.toml [sweep] extremes: the slow and the fast end of the grid;
    then cross_extremes: the crossed pairs where cells and ladder work
    against each other most, at both ends of supply and temperature."""
    return [SweepPoint(m, _pair(m, "spec.toml [sweep] extremes"), float(v), float(t))
            for m, v, t in sweep_spec()["extremes"]] + \
        [SweepPoint(m, r, float(v), float(t)) for m, r, v, t in sweep_spec().get("cross_extremes", [])]


def check_picks(points: list, n: int, seed: int) -> list:
    """The points `--check n` runs against ngspice, in sweep order: the
    spec's extremes (crossed ones too) that the sweep holds, and n more chosen with `seed`,
    going round spec.toml [sweep] check_order one corner at a time (a corner
    with no unchosen point left is passed over)."""
    if n < 0:
        raise SweepInputError(f"--check {n}: not a count")
    held = set(points)
    chosen = [p for p in extremes() if p in held]
    rest = {}
    for p in points:
        if p not in chosen:
            rest.setdefault(p.mos, []).append(p)
    order = [m for m in sweep_spec()["check_order"] if m in rest] + \
            [m for m in rest if m not in sweep_spec()["check_order"]]
    rng = random.Random(seed)
    while n > 0 and any(rest.get(m) for m in order):
        for m in order:
            if n == 0:
                break
            if rest.get(m):
                chosen.append(rest[m].pop(rng.randrange(len(rest[m]))))
                n -= 1
    return [p for p in points if p in set(chosen)]
