"""OBRIN's Liberty against the kit's shipped typ Liberty: a report, not a source.

    python -m obrin.charz.shipped [--liberty PATH] [--out reports/shipped_tt.md]

Every point of every shipped NLDM table of the compared cells is looked up in
OBRIN's table of the same arc (bilinear; outside OBRIN's grid extended
linearly and marked `extrapolated`), and every input capacitance (with the
two ends of each range), every leakage state and cell_leakage_power is set
beside its shipped value. Nothing read from the shipped file reaches a table
OBRIN writes: the shipped values are only the other column of a comparison.

Arcs are matched by output pin, related_pin, timing_type and the logical
state of `when` (both conditions evaluated over every input state of the
cell, each library's output function filling in output literals); a shipped
arc without `when` matches OBRIN's default arc. Leakage states match the
same way: the shipped file's output literal ("!A1&!A2&!B1&Y") is implied by
the inputs. Whatever is on one side only is listed, never dropped: a shipped
arc, table, pin or state OBRIN lacks fails the comparison; an OBRIN arc the
shipped file lacks (the state arcs of mux2_1's A0 and A1) is listed only.

The gate, per (cell, arc, table) and per single value (a capacitance, a
leakage state): median |rel| <= spec [limits] shipped_median_rel. The
maximum is listed with where it lies; extrapolated points count in it and
are marked. A timing_sense that differs on a matched arc fails too.
"""
from __future__ import annotations

import argparse
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ..liberty import samples_path
from ..liberty.lookup import lookup
from ..liberty.model import TABLE_TYPES, Cell, LibraryData
from ..liberty.reader import read_liberty_tables
from ..spec import shipped_median_rel
from ..liberty.logic import eval_function
from .cells import CELLS, CharzError

SHIPPED_TYP = "sg13g2_stdcell_typ_1p20V_25C"
REPORT_PATH = Path(__file__).resolve().parents[2] / "reports" / "shipped_tt.md"

# the single values compared per input pin (table name -> how it is read)
CAP_ITEMS = ("capacitance", "rise_capacitance", "fall_capacitance",
             "rise_capacitance_range_min", "rise_capacitance_range_max",
             "fall_capacitance_range_min", "fall_capacitance_range_max")
LEAKAGE_ITEMS = ("leakage_power", "cell_leakage_power")
POINT_COLUMNS = ("cell", "related_pin", "when", "table", "slew", "load", "obrin", "shipped",
                 "rel", "extrapolated", "beyond", "shipped_when", "kind")
GROUP = ["cell", "related_pin", "when", "table"]
# a grid end matched to this relative tolerance counts as inside (both files
# hold the same decimal, read through the same unit scale)
EDGE_RTOL = 1e-9
WORST_N = 10


def _cap(pin, item: str):
    if item.endswith("_range_min") or item.endswith("_range_max"):
        rng = getattr(pin, item[: -len("_min")])
        return None if rng is None else rng[0 if item.endswith("_min") else 1]
    return getattr(pin, item)


def median_gate(rel, limit: float | None = None) -> tuple:
    """(median |rel|, passed) of one table's or one value's relative errors;
    passed: median <= limit (default the spec's shipped_median_rel). The one
    gate of the comparison: compare_shipped and the report both use it."""
    limit = shipped_median_rel() if limit is None else float(limit)
    e = np.abs(np.asarray(rel, float))
    if e.size == 0 or np.isnan(e).any():
        raise CharzError(f"shipped median gate: {e.size} relative errors, some not a number")
    med = float(np.median(e))
    return med, bool(med <= limit)


def _rel(ours: float, ref: float) -> float:
    if ref == 0:
        return 0.0 if ours == 0 else math.inf
    return (ours - ref) / ref


def _beyond(index: np.ndarray, x: float) -> float:
    """How far x lies outside [index[0], index[-1]], as a ratio (0 inside):
    index[0] / x - 1 below, x / index[-1] - 1 above."""
    lo, hi = index[0], index[-1]
    if x < lo * (1 - EDGE_RTOL):
        return float(lo / x - 1) if x > 0 else math.inf
    if x > hi * (1 + EDGE_RTOL):
        return float(x / hi - 1)
    return 0.0


# --- logical states -----------------------------------------------------------

def _input_names(cell: Cell) -> list:
    return sorted(p.name for p in cell.inputs)


def _states(inputs: list) -> list:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def state_set(cell: Cell, when: str | None, inputs: list) -> frozenset | None:
    """The input states (tuples of 0/1 in `inputs` order) under which `when`
    holds; output literals take the value the cell's own function gives
    there. None for None (a default arc)."""
    if when is None:
        return None
    held = set()
    for s in _states(inputs):
        values = dict(s)
        for out in cell.outputs:
            if out.function is not None:
                values[out.name] = eval_function(out.function, s)
        if eval_function(when, values):
            held.add(tuple(s[p] for p in inputs))
    return frozenset(held)


def _describe(key) -> str:
    return "default (no when)" if key is None else f"{len(key)} input state(s)"


# --- the comparison -------------------------------------------------------------

@dataclass
class ShippedComparison:
    limit: float
    points: pd.DataFrame = field(repr=False)   # POINT_COLUMNS, SI units (s, F, W)
    tables: pd.DataFrame = field(repr=False)   # one row per (cell, related_pin, when, table): the gate
    unmatched: pd.DataFrame = field(repr=False)  # cell, what, related_pin, when, side, fails, why
    obrin_source: str = ""
    shipped_source: str = ""
    obrin_conditions: str = ""
    shipped_conditions: str = ""
    cells: list = field(default_factory=list)
    ours_grids: dict = field(default_factory=dict, repr=False)  # group key -> OBRIN's (index_1, index_2)

    @property
    def failing_unmatched(self) -> pd.DataFrame:
        return self.unmatched[self.unmatched["fails"]]

    @property
    def all_passed(self) -> bool:
        return bool(self.tables["passed"].all()) and self.failing_unmatched.empty

    @property
    def failed_tables(self) -> pd.DataFrame:
        return self.tables[~self.tables["passed"]]

    def worst_points(self, n: int = WORST_N) -> pd.DataFrame:
        p = self.points.assign(abs_rel=self.points["rel"].abs())
        return p.sort_values("abs_rel", ascending=False, kind="stable").head(n)

    def worst_medians(self) -> pd.DataFrame:
        """Per cell and table type the worst median |rel| (over arcs, states, pins)."""
        t = self.tables
        i = t.groupby(["cell", "table"], sort=False)["median"].idxmax()
        return t.loc[i.values, ["cell", "table", "related_pin", "when", "median", "passed"]]


def summarise(points: pd.DataFrame, limit: float | None = None) -> pd.DataFrame:
    """Per (cell, related_pin, when, table): points, extrapolated points,
    median |rel| and its gate (median_gate), the max |rel| with where it lies
    and whether that point is extrapolated, and the max over points inside
    OBRIN's grid."""
    limit = shipped_median_rel() if limit is None else float(limit)
    rows = []
    for key, g in points.groupby(GROUP, sort=False):
        med, passed = median_gate(g["rel"], limit)
        a = g["rel"].abs()
        k = a.idxmax()
        inside = a[~g["extrapolated"]]
        rows.append(dict(zip(GROUP, key), kind=g["kind"].iloc[0], n=len(g),
                         n_extrapolated=int(g["extrapolated"].sum()), median=med,
                         max=float(a[k]), max_rel=float(g.at[k, "rel"]),
                         max_slew=g.at[k, "slew"], max_load=g.at[k, "load"],
                         max_extrapolated=bool(g.at[k, "extrapolated"]),
                         max_inside=float(inside.max()) if len(inside) else math.nan,
                         passed=passed))
    return pd.DataFrame(rows)


def _timing_points(cell: str, pin: str, ours_arc, ship_arc, add, missing, grids) -> None:
    when = ours_arc.when or ""
    for kind in TABLE_TYPES:
        st = ship_arc.tables.get(kind)
        if st is None:
            continue
        ot = ours_arc.tables.get(kind)
        if ot is None:
            missing(kind)
            continue
        grids[(cell, pin, when, kind)] = (ot.index_1, ot.index_2)
        for i, slew in enumerate(st.index_1):
            for j, load in enumerate(st.index_2):
                b = max(_beyond(ot.index_1, slew), _beyond(ot.index_2, load))
                o, r = lookup(ot, slew, load), float(st.values[i, j])
                add(cell=cell, related_pin=pin, when=when, table=kind, slew=float(slew),
                    load=float(load), obrin=o, shipped=r, rel=_rel(o, r), extrapolated=b > 0,
                    beyond=b, shipped_when=ship_arc.when or "", kind="timing")


def compare_shipped(ours: LibraryData, shipped: LibraryData, cells=None,
                    limit: float | None = None) -> ShippedComparison:
    """OBRIN's tables, capacitances and leakage against the shipped library's
    at the shipped index points (see the module text); cells default: every
    cell the shipped library holds of OBRIN's."""
    limit = shipped_median_rel() if limit is None else float(limit)
    cells = list(cells) if cells is not None else [c for c in ours.cells if c in shipped.cells]
    points, unmatched, grids = [], [], {}

    def add(**row):
        points.append(row)

    def lost(cell, what, pin, when, side, why, fails=None):
        unmatched.append(dict(cell=cell, what=what, related_pin=pin or "", when=when or "",
                              side=side, fails=(side == "shipped only") if fails is None else fails,
                              why=why))

    for name in cells:
        if name not in ours.cells or name not in shipped.cells:
            side = ("shipped only" if name in shipped.cells else
                    "OBRIN only" if name in ours.cells else "neither")
            lost(name, "cell", None, None, side, "cell missing from one file", fails=True)
            continue
        oc, sc = ours.cells[name], shipped.cells[name]
        inputs = _input_names(sc)
        if _input_names(oc) != inputs:
            lost(name, "inputs", None, None, "differ",
                 f"OBRIN inputs {_input_names(oc)}, shipped {inputs}", fails=True)
            continue
        # the logic itself: each output's function over every input state
        for out in sc.outputs:
            if out.name not in oc.pins or oc.pins[out.name].function is None or out.function is None:
                lost(name, "output", out.name, None, "shipped only",
                     "OBRIN has no such output or no function")
                continue
            for s in _states(inputs):
                if eval_function(out.function, s) != eval_function(oc.pins[out.name].function, s):
                    lost(name, "function", out.name, None, "differ",
                         f"'{oc.pins[out.name].function}' vs shipped '{out.function}' at {s}",
                         fails=True)
                    break

        # timing arcs, matched by (output, related pin, timing type, state of when)
        for out in sc.outputs:
            if out.name not in oc.pins:
                continue

            def keyed(cell, pin, side):
                arcs = {}
                for a in pin.timing:
                    k = (a.related_pin, a.timing_type, state_set(cell, a.when, inputs))
                    if k in arcs:
                        lost(name, "arc", a.related_pin, a.when, side,
                             f"same state as when '{arcs[k].when}' ({_describe(k[2])})", fails=True)
                        continue
                    arcs[k] = a
                return arcs

            o_arcs = keyed(oc, oc.pins[out.name], "OBRIN twice")
            s_arcs = keyed(sc, out, "shipped twice")
            for k, sa in s_arcs.items():
                oa = o_arcs.get(k)
                if oa is None:
                    lost(name, f"arc ->{out.name}", k[0], sa.when, "shipped only",
                         f"OBRIN has no {k[1]} arc from {k[0]} in that state ({_describe(k[2])})")
                    continue
                if oa.timing_sense != sa.timing_sense:
                    lost(name, f"timing_sense ->{out.name}", k[0], oa.when, "differ",
                         f"OBRIN {oa.timing_sense}, shipped {sa.timing_sense}", fails=True)
                _timing_points(name, k[0], oa, sa, add,
                               lambda kind, k=k, oa=oa: lost(name, kind, k[0], oa.when,
                                                             "shipped only", "table missing"),
                               grids)
            for k, oa in o_arcs.items():
                if k not in s_arcs:
                    lost(name, f"arc ->{out.name}", k[0], oa.when, "OBRIN only",
                         f"the shipped file has no {k[1]} arc from {k[0]} in that state "
                         f"({_describe(k[2])}); not compared")

        # input capacitances and the ends of their ranges
        for sp in sc.inputs:
            op = oc.pins.get(sp.name)
            for item in CAP_ITEMS:
                r = _cap(sp, item)
                if r is None:
                    continue
                o = None if op is None else _cap(op, item)
                if o is None:
                    lost(name, item, sp.name, None, "shipped only", "value missing")
                    continue
                add(cell=name, related_pin=sp.name, when="", table=item, slew=math.nan,
                    load=math.nan, obrin=o, shipped=r, rel=_rel(o, r), extrapolated=False,
                    beyond=0.0, shipped_when="", kind="capacitance")

        # leakage per input state, and the cell's
        o_leak = {}
        for lk in oc.leakage:
            k = state_set(oc, lk.when, inputs)
            if k in o_leak:
                lost(name, "leakage_power", None, lk.when, "OBRIN twice",
                     f"same input state as '{o_leak[k].when}'", fails=True)
            o_leak[k] = lk
        seen = set()
        for lk in sc.leakage:
            k = state_set(sc, lk.when, inputs)
            ol = o_leak.get(k)
            if ol is None or not k:
                lost(name, "leakage_power", None, lk.when, "shipped only",
                     f"OBRIN has no leakage in that input state ({_describe(k)})")
                continue
            seen.add(k)
            add(cell=name, related_pin="", when=ol.when, table="leakage_power", slew=math.nan,
                load=math.nan, obrin=ol.value, shipped=lk.value, rel=_rel(ol.value, lk.value),
                extrapolated=False, beyond=0.0, shipped_when=lk.when, kind="leakage")
        for k, ol in o_leak.items():
            if k not in seen:
                lost(name, "leakage_power", None, ol.when, "OBRIN only",
                     "the shipped file has no leakage in that input state; not compared")
        if sc.cell_leakage_power is not None:
            if oc.cell_leakage_power is None:
                lost(name, "cell_leakage_power", None, None, "shipped only", "value missing")
            else:
                o, r = oc.cell_leakage_power, sc.cell_leakage_power
                add(cell=name, related_pin="", when="", table="cell_leakage_power",
                    slew=math.nan, load=math.nan, obrin=o, shipped=r, rel=_rel(o, r),
                    extrapolated=False, beyond=0.0, shipped_when="", kind="leakage")

    pts = pd.DataFrame(points, columns=list(POINT_COLUMNS))
    pts["extrapolated"] = pts["extrapolated"].astype(bool)
    um = pd.DataFrame(unmatched, columns=["cell", "what", "related_pin", "when", "side",
                                          "fails", "why"])
    um["fails"] = um["fails"].astype(bool)

    def cond(lib):
        h = lib.header
        return (f"{lib.name}: {h.nom_temperature:g} C, {h.nom_voltage * h.voltage_scale:g} V, "
                f"process {h.nom_process:g}")

    return ShippedComparison(limit, pts, summarise(pts, limit), um,
                             obrin_source=ours.header.source, shipped_source=shipped.header.source,
                             obrin_conditions=cond(ours), shipped_conditions=cond(shipped),
                             cells=cells, ours_grids=grids)


# --- the report ---------------------------------------------------------------------

def _pct(x: float) -> str:
    return "inf" if not math.isfinite(x) else f"{100 * x:.1f} %"


def _spct(x: float) -> str:
    return "inf" if not math.isfinite(x) else f"{100 * x:+.1f} %"


def _md_table(header: list, rows: list) -> list:
    out = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out


def _arc_name(row) -> str:
    when = f" when {row['when']}" if row["when"] else ""
    return f"{row['related_pin']}{when}"


def _value(x: float, kind: str) -> str:
    if kind == "timing":
        return f"{x * 1e12:.2f} ps"
    if kind == "capacitance":
        return f"{x * 1e15:.3f} fF"
    return f"{x * 1e12:.2f} pW"


def _where(row) -> str:
    if row["kind"] != "timing":
        return ""
    return f"{row['slew'] * 1e9:.4g} ns, {row['load'] * 1e12:.4g} pF"


def _extrapolation_line(res: ShippedComparison, ext: pd.DataFrame) -> str:
    """How far the extrapolated points lie outside OBRIN's grid, by axis."""
    by_slew = by_load = both = 0
    load_cells, far = set(), None
    for _, r in ext.iterrows():
        i1, i2 = res.ours_grids[(r["cell"], r["related_pin"], r["when"], r["table"])]
        s, ld = _beyond(i1, r["slew"]) > 0, _beyond(i2, r["load"]) > 0
        by_slew, by_load, both = by_slew + s, by_load + ld, both + (s and ld)
        if ld:
            load_cells.add(r["cell"])
            b = _beyond(i2, r["load"])
            if far is None or b > far[3]:
                far = (r["load"], i2[0], r["cell"], b)
    text = (f"Extrapolated: {len(ext)} points; {by_slew} outside OBRIN's slew index (the shipped "
            f"{ext['slew'].min() * 1e9:.4g} ns row below OBRIN's first slew, the "
            f"{ext['slew'].max() * 1e9:.4g} ns row above its last), {by_load} outside its load "
            f"index ({both} of them both)")
    if far is not None:
        text += (f": the shipped first load lies below OBRIN's on {', '.join(sorted(load_cells))}, "
                 f"farthest {far[0] * 1e15:.3g} fF against {far[1] * 1e15:.3g} fF ({far[2]})")
    return text + "."


def format_report(res: ShippedComparison) -> str:
    t, p = res.tables, res.points
    n_ext = int(p["extrapolated"].sum())
    timing = t[t["kind"] == "timing"]
    worst = t.loc[t["median"].idxmax()]
    worst_t = timing.loc[timing["median"].idxmax()]
    top = res.worst_points(1).iloc[0]
    verdict = "all medians within" if t["passed"].all() else f"{int((~t['passed']).sum())} medians beyond"
    fails = res.failing_unmatched
    lines = [
        "# OBRIN against the shipped sg13g2 typ Liberty",
        "",
        f"**{'PASS' if res.all_passed else 'FAIL'}**: {len(t)} tables and values "
        f"({len(timing)} NLDM tables, {len(p)} points), {verdict} {_pct(res.limit)} "
        f"(spec [limits] shipped_median_rel); worst median {_pct(worst['median'])} "
        f"({worst['cell']} {_arc_name(worst)} {worst['table']}), of an NLDM table "
        f"{_pct(worst_t['median'])} ({worst_t['cell']} {_arc_name(worst_t)} {worst_t['table']}); max |rel| {_pct(abs(top['rel']))} "
        f"({top['cell']} {_arc_name(top)} {top['table']}"
        f"{', ' + _where(top) if _where(top) else ''}{', extrapolated' if top['extrapolated'] else ''}); "
        f"{n_ext} of {len(p)} points extrapolated; {len(res.unmatched)} items on one side only"
        f"{f' ({len(fails)} failing)' if len(fails) else ''}.",
        "",
        f"- OBRIN: `{Path(res.obrin_source).name}` ({res.obrin_conditions}), its own ngspice runs "
        f"(tt models, res_typ, schematic netlists, driver-shaped input edge).",
        f"- Shipped: `{Path(res.shipped_source).name}` ({res.shipped_conditions}), the kit's "
        f"typical library. Only a reference to compare with: none of its values is used by "
        f"OBRIN. The conditions differ by 2 C; OBRIN simulates the kit's schematic spice view "
        f"(no layout parasitics), and the shipped file does not say how its tables were made.",
        f"- Every point of every shipped table, OBRIN's table looked up there (bilinear; outside "
        f"OBRIN's grid extended linearly and marked *). rel = OBRIN / shipped - 1. Gate: median "
        f"|rel| per table or value <= {_pct(res.limit)}; maxima include extrapolated points.",
        f"- Each cell: timing tables as median / max |rel| (max marked * where it lies outside "
        f"OBRIN's grid); capacitances and leakage as rel.",
        "",
    ]
    for cell in res.cells:
        tc = t[t["cell"] == cell]
        if tc.empty:
            continue
        lines += [f"## {cell}", ""]
        tt = tc[tc["kind"] == "timing"]
        if not tt.empty:
            rows = []
            for (pin, when), g in tt.groupby(["related_pin", "when"], sort=False):
                cells_ = {}
                for _, r in g.iterrows():
                    mark = "" if r["passed"] else " **FAIL**"
                    cells_[r["table"]] = (f"{_pct(r['median'])} / {_pct(r['max'])}"
                                          f"{'*' if r['max_extrapolated'] else ''}{mark}")
                rows.append([_arc_name({"related_pin": pin, "when": when}),
                             *[cells_.get(k, "-") for k in TABLE_TYPES]])
            lines += _md_table(["arc", *TABLE_TYPES], rows) + [""]
        tcap = tc[tc["kind"] == "capacitance"]
        if not tcap.empty:
            rows = []
            for pin, g in tcap.groupby("related_pin", sort=False):
                by = {r["table"]: _spct(r["max_rel"]) + ("" if r["passed"] else " **FAIL**")
                      for _, r in g.iterrows()}
                rows.append([pin, *[by.get(k, "-") for k in CAP_ITEMS]])
            short = [k.replace("capacitance", "cap").replace("_range_", " ") for k in CAP_ITEMS]
            lines += _md_table(["pin", *short], rows) + [""]
        tl = tc[tc["kind"] == "leakage"]
        if not tl.empty:
            parts = [f"{r['when'] or 'cell_leakage_power'} {_spct(r['max_rel'])}"
                     f"{'' if r['passed'] else ' **FAIL**'}" for _, r in tl.iterrows()]
            lines += ["Leakage: " + ", ".join(parts) + ".", ""]
    ext = p[p["extrapolated"]]
    if len(ext):
        lines += [_extrapolation_line(res, ext), ""]
    lines += [f"## The {WORST_N} worst points", ""]
    rows = []
    for _, r in res.worst_points().iterrows():
        rows.append([r["cell"], _arc_name(r), r["table"], _where(r) or "-",
                     _value(r["obrin"], r["kind"]), _value(r["shipped"], r["kind"]),
                     _spct(r["rel"]) + (f" * ({_pct(r['beyond'])} outside)" if r["extrapolated"]
                                        else "")])
    lines += _md_table(["cell", "arc", "table", "slew, load", "OBRIN", "shipped", "rel"], rows)
    lines += [""]
    if len(res.unmatched):
        lines += ["## On one side only", ""]
        rows = [[r["cell"], r["what"], r["related_pin"] or "-", r["when"] or "-", r["side"],
                 "yes" if r["fails"] else "no", r["why"]] for _, r in res.unmatched.iterrows()]
        lines += _md_table(["cell", "what", "pin", "when", "side", "fails", "why"], rows) + [""]
    lines += [f"Made by `python -m obrin.charz.shipped`.", ""]
    return "\n".join(lines)


def write_report(res: ShippedComparison, path=REPORT_PATH) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(format_report(res))
    return path


def shipped_corner(header) -> "Corner":
    """The shipped typical library's conditions: tt models, with the resistor
    corner the spec pairs them with, at its nominal temperature and voltage
    (OBRIN's own runs there are what the comparison should be read against)."""
    from ..kit.corner import Corner
    from ..spec import res_corner_for
    return Corner("mos_tt", res_corner_for("mos_tt"), header.nom_temperature,
                  header.nom_voltage * header.voltage_scale)


def compare_files(liberty=None, shipped: str = SHIPPED_TYP, kit=None, cells=None,
                  limit: float | None = None) -> ShippedComparison:
    """compare_shipped on a Liberty file (default the committed sample) and the
    kit's shipped library `shipped`."""
    from ..kit.pdk import load_kit
    kit = kit or load_kit()
    liberty = Path(liberty) if liberty else samples_path()
    cells = list(cells) if cells is not None else list(CELLS)
    ours = read_liberty_tables(liberty, cells)
    ref = read_liberty_tables(kit.shipped_liberty(shipped), cells)
    return compare_shipped(ours, ref, cells, limit)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--liberty", default=None, help="OBRIN's Liberty (default: the committed sample)")
    ap.add_argument("--out", default=str(REPORT_PATH), help="the markdown report to write")
    ap.add_argument("--shipped", default=SHIPPED_TYP, help="the kit's shipped Liberty, by name")
    args = ap.parse_args(argv)
    res = compare_files(args.liberty, args.shipped)
    out = write_report(res, args.out)
    t = res.tables
    worst = t.loc[t["median"].idxmax()]
    print(f"{'PASS' if res.all_passed else 'FAIL'}: {len(t)} tables and values, worst median "
          f"{_pct(worst['median'])} ({worst['cell']} {_arc_name(worst)} {worst['table']}), "
          f"{int(res.points['extrapolated'].sum())} of {len(res.points)} points extrapolated; "
          f"wrote {out}")
    return 0 if res.all_passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
