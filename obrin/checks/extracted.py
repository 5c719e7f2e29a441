"""The cells characterised from their extracted netlists beside the plain
(schematic) ones, each against the kit's shipped tables at the three
corners the kit ships tables for: a report and its gate.

    python -m obrin.checks.extracted [--lib-dir DIR] [--cells C,...] [--workers N]
                                    [--out reports/shipped_extracted.md]

Each shipped library's conditions (its header's nominal temperature and
voltage, its process: typ tt, slow ss, fast ff) are one corner; at each, the
cells are characterised twice into the library folder (obrin.library: the
plain cells' part and the extracted cells' part, `obrin char --netlist
extracted`) and each Liberty compared with the shipped one point by point
(obrin.charz.shipped). The gate, per table: an extracted timing table's
median |rel| within spec.toml [limits] shipped_median_extracted_rel (10 %),
a plain one within shipped_median_rel (25 %); the single values (pin
capacitances, leakage) of both within shipped_median_rel, the mission's 10 %
being for timing tables.
"""
from __future__ import annotations

import argparse
from pathlib import Path

import pandas as pd

from ..charz.cells import CELLS
from ..charz.shipped_libs import SHIPPED, shipped_corner  # noqa: F401  (their home: pincap_origin reads them too)

REPORT = Path(__file__).resolve().parents[2] / "reports" / "shipped_extracted.md"
NETLISTS = ("plain", "extracted")


def gate(tables: pd.DataFrame, netlist: str) -> pd.DataFrame:
    """The comparison's tables with each row's limit and verdict (see the
    module text); a row whose median is not a number fails."""
    from ..spec import limits
    lim = limits()
    t = tables.copy()
    tight = (t["kind"] == "timing") & (netlist == "extracted")
    t["limit"] = [lim["shipped_median_extracted_rel"] if x else lim["shipped_median_rel"] for x in tight]
    t["passed"] = t["median"] <= t["limit"]
    return t


def compare_at(kit, which: str, lib_dir, cells=None, workers=None, netlists=NETLISTS) -> dict:
    """netlist -> (the Liberty, its gated tables, the comparison's unmatched
    rows) at one shipped corner, each netlist's cells built where missing."""
    from ..library import Needs, library_for
    from ..library.build import extracted_corner, nldm_tables
    from ..liberty.reader import read_liberty_tables
    from ..charz.shipped import compare_shipped
    cells = list(cells or CELLS)
    base = shipped_corner(kit, which)
    ref = read_liberty_tables(kit.shipped_liberty(SHIPPED[which][0]), cells)
    out = {}
    for netlist in netlists:
        corner = extracted_corner(kit, base, lib_dir) if netlist == "extracted" else base
        lib = library_for(kit, corner, Needs(nldm=tuple(cells)), lib_dir, workers)
        # every cell as characterised, one left out of the Liberty included: judged again
        res = compare_shipped(nldm_tables(lib, cells), ref, cells)
        out[netlist] = (lib.liberty_path, gate(res.tables, netlist), res.unmatched)
    return out


def leave_out(results: dict, cells) -> dict:
    """Each extracted cell that misses the gate at any corner left out of
    every corner's extracted Liberty (obrin.library.build.withhold), the
    judged others written: corner -> the cells its extracted Liberty holds."""
    from ..library.build import withhold
    miss = missing_cells(verdicts(results))
    reasons = {c: "its extracted model misses the shipped comparison's gate: "
               + ", ".join(f"{tb} {100 * m:.2f} % at {w}" for w, tb, m in got) for c, got in miss.items()}
    return {which: withhold(Path(per["extracted"][0]).parent, reasons, judged=cells,
                            judge="the shipped comparison")
            for which, per in results.items() if "extracted" in per}


def verdicts(results: dict) -> pd.DataFrame:
    """A row per corner, netlist, cell and table type: the worst median over
    the arcs, states and pins, its limit and verdict."""
    rows = []
    for which, per in results.items():
        for netlist, (_, t, _) in per.items():
            for (cell, table), g in t.groupby(["cell", "table"], sort=False):
                k = g["median"].idxmax()
                rows.append({"corner": which, "netlist": netlist, "cell": cell, "table": table,
                             "kind": g.at[k, "kind"], "median": float(g.at[k, "median"]),
                             "limit": float(g.at[k, "limit"]), "passed": bool(g["passed"].all())})
    return pd.DataFrame(rows)


def missing_cells(v: pd.DataFrame) -> dict:
    """cell -> the (corner, table, median) its extracted model misses at."""
    bad = v[(v["netlist"] == "extracted") & ~v["passed"]]
    out = {}
    for r in bad.itertuples():
        out.setdefault(r.cell, []).append((r.corner, r.table, r.median))
    return out


def origin_section(origin, shipped: dict) -> list:
    """report.md's lines on where each extracted pin's capacitance comes
    from (obrin.charz.pincap_origin's measurement at typ)."""
    from ..charz.pincap_origin import origin_md
    return ["## Where each extracted pin's capacitance comes from (typ)", "",
            "Each input pin measured in ngspice on five netlists of its cell (obrin/charz/pincap_origin.py): "
            "the kit's schematic; the extracted cell as characterised (Magic's capacitors, pre_layout=1); "
            "the same with pre_layout=0; Magic's devices alone with pre_layout 1 and 0. Full-swing "
            "charge over VDD (80 ps ramps, 3 fF on the output, side inputs in the pin's first "
            "sensitising state), fF; \"pre_layout's part\" is devices minus devices pl0 (the kit's gate "
            "overlap lov and C-V length dlq, which Magic's rules do not extract), \"Magic's part\" "
            "extracted minus devices; then Magic's capacitors on the pin by the node at their other "
            "end (static, fF), and the shipped Liberty's pin capacitance (charge to the delay "
            "threshold, a smaller measure than the full swing) for reference.", "",
            *origin_md(origin, shipped), ""]


def report_md(results: dict, command: str, origin=None, shipped_caps: dict | None = None,
              written: dict | None = None) -> str:
    from ..environment import run_context
    v = verdicts(results)
    timing = v[v["kind"] == "timing"]
    lines = ["# The cells extracted from the kit's layout against its shipped tables", ""]
    miss = missing_cells(v)
    n_cells = v["cell"].nunique()
    ext = v[v["netlist"] == "extracted"]
    t_ok = ext[ext["kind"] == "timing"]
    worst_t = t_ok.loc[t_ok["median"].idxmax()] if len(t_ok) else None
    lines.append(f"**Extracted cells within the gate at all {len(results)} corners (every timing "
                 f"table's median within {100 * timing[timing['netlist'] == 'extracted']['limit'].max():.0f} %, "
                 f"pin capacitances and leakage within "
                 f"{100 * ext[ext['kind'] != 'timing']['limit'].max():.0f} %): {n_cells - len(miss)} of "
                 f"{n_cells} cells"
                 + (f"; missing: " + "; ".join(
                     f"{c} ({', '.join(f'{tb} {100 * m:.2f} % at {w}' for w, tb, m in got)})"
                     for c, got in sorted(miss.items())) if miss else "") + ".**")
    if worst_t is not None:
        lines.append(f"The worst extracted timing table: {100 * worst_t['median']:.2f} % "
                     f"({worst_t['cell']} {worst_t['table']} at {worst_t['corner']}).")
    if written is not None:
        lines.append("Written to the extracted Liberty: "
                     + "; ".join(f"{w}: {len(c)} cells" for w, c in written.items())
                     + (f"; left out of every corner's file: {', '.join(sorted(miss))}" if miss
                        else "; none left out") + ".")
    lines += ["", "Each cell extracted from the kit's GDS by Magic with every parasitic capacitance and "
              "matched to the kit's CDL by netgen (obrin/layout/extract.py), characterised like the plain "
              "(schematic) cell: every arc and state on the same grid, driver-shaped input edges of "
              "the same netlist's buf_2. Each shipped library's conditions are its corner.", ""]
    for which, per in results.items():
        lines += [f"## {which} ({SHIPPED[which][0]})", "",
                  "Worst median |rel| per cell and table type (over arcs, states and pins); the "
                  "extracted timing tables gated at 10 %, the rest at 25 %:", "",
                  "| cell | table | plain | extracted | extracted passes |", "|---|---|---|---|---|"]
        w = v[v["corner"] == which]
        for (cell, table), g in w.groupby(["cell", "table"], sort=False):
            p = g[g["netlist"] == "plain"].iloc[0]
            e = g[g["netlist"] == "extracted"].iloc[0]
            lines.append(f"| {cell} | {table} | {100 * p['median']:.2f} % | {100 * e['median']:.2f} % | "
                         f"{'yes' if e['passed'] else 'NO'} |")
        for netlist, (_, _, unmatched) in per.items():
            if len(unmatched):
                lines.append(f"\n{netlist}: on one side only: "
                             + "; ".join(f"{r.cell} {r.what} {r.related_pin} ({r.side})"
                                         for r in unmatched.itertuples()))
        lines.append("")
    if origin is not None:
        lines += origin_section(origin, shipped_caps or {})
    lines += [run_context(command), ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    from ..files import write_whole
    from ..kit.pdk import load_kit
    from ..library.needs import default_lib_dir
    ap = argparse.ArgumentParser(prog="python -m obrin.checks.extracted", description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib-dir", default=None, help="library folder (default runs/lib)")
    ap.add_argument("--cells", default=None, help="cells, comma-separated (default: the nine)")
    ap.add_argument("--corners", default=",".join(SHIPPED), help="of typ, slow, fast (default all)")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--out", default=str(REPORT))
    args = ap.parse_args(argv)
    kit = load_kit()
    lib_dir = Path(args.lib_dir) if args.lib_dir else default_lib_dir()
    cells = args.cells.split(",") if args.cells else list(CELLS)
    unknown = [c for c in cells if c not in CELLS]
    corners = args.corners.split(",")
    if unknown or any(c not in SHIPPED for c in corners):
        ap.error(f"unknown cells {unknown} or corners {corners}: cells of {', '.join(CELLS)}, "
                 f"corners of {', '.join(SHIPPED)}")
    results = {w: compare_at(kit, w, lib_dir, cells, args.workers) for w in corners}
    origin, shipped_caps = None, {}
    if "typ" in corners:
        from ..liberty.reader import read_liberty_tables
        from ..charz.pincap_origin import measure
        origin = measure(kit, shipped_corner(kit, "typ"), cells, lib_dir / "pincap_origin", args.workers)
        ship = read_liberty_tables(kit.shipped_liberty(SHIPPED["typ"][0]), cells)
        shipped_caps = {(c, p): ship.cells[c].pins[p].capacitance for c, p in
                        origin[["cell", "pin"]].drop_duplicates().itertuples(index=False)}
    written = leave_out(results, cells)
    import sys
    cmd = " ".join(["python -m obrin.checks.extracted", *(sys.argv[1:] if argv is None else argv)])
    write_whole(Path(args.out), report_md(results, cmd, origin, shipped_caps, written))
    miss = missing_cells(verdicts(results))
    print(f"{'PASS' if not miss else 'FAIL'}: extracted cells within the gate at {', '.join(corners)}: "
          f"{len(cells) - len(miss)} of {len(cells)}" + (f" (missing {', '.join(sorted(miss))})" if miss else "")
          + f"; wrote {args.out}")
    return 0 if not miss else 1


if __name__ == "__main__":
    raise SystemExit(main())
