"""obrin line [CASE] [--run-dir DIR] [--workers N] [--lib-dir DIR] [--rebuild] [--no-check]
obrin char [CASE] [--lib-dir DIR] [--workers N] [--rebuild] [--keep-runs DIR] [--netlist schematic|extracted]
           [--cells C,...]
obrin sweep [CASE] [--mos L] [--vdd L] [--temp L] [--pairs spec|all] [--point P]... [--check N] [--seed S]
            [--run-dir DIR] [--lib-root DIR] [--workers N] [--scheduler ADDR] [--rebuild]
obrin bench [--stages 4,8,16,32,64] [--out DIR] [--repeats N] [--batch N] [--workers N] [--lib-dir DIR]
            [--no-charz] [--sweep] [--library] [--lib-root DIR] [--mc N] [--peer [CELLS@]NxM]
obrin size [CASE] [--pairs spec|all] [--mos L] [--vdd L] [--temp L] [--point P]... [--budget N] [--samples N]
           [--seed S] [--run-dir DIR] [--lib-dir DIR] [--workers N]
obrin mc [CASE] [--samples N] [--seed S] [--check N] [--pairs spec|all] [--mos L] [--vdd L] [--temp L]
            [--point P]... [--run-dir DIR] [--lib-dir DIR] [--workers N]
obrin check FILE... [--lib-dir DIR]
obrin peer charlib [CASE] [--cells C,...] [--grid NxM] [--run-dir DIR] [--lib-dir DIR] [--venv DIR]
            [--workers N]
obrin reports [NAME...] [--list]"""
from __future__ import annotations

import argparse
import re
import sys

from . import ObrinError


class Once(argparse.Action):
    """An option that takes one value: given twice it is refused, never half-used
    (a list is one comma-separated value)."""

    def __call__(self, parser, ns, values, option_string=None):
        seen = f"_given_{self.dest}"
        if getattr(ns, seen, False):
            parser.error(f"argument {option_string}: given twice ({getattr(ns, self.dest)!r}, then "
                         f"{values!r}); give it once (a comma-separated list where it takes several)")
        setattr(ns, seen, True)
        setattr(ns, self.dest, values)


# options whose value may be a negative number or a list of them: argparse
# takes `--temp -40` but reads `--temp -40,125` as an unknown option
NUMBER_OPTIONS = ("--temp", "--vdd", "--point", "--check", "--seed", "--workers", "--repeats",
                  "--batch", "--stages", "--samples", "--mc")
NEGATIVE = re.compile(r"-[0-9.]")


def joined_negatives(argv: list) -> list:
    """`--temp -40,125` as `--temp=-40,125`, so that argparse takes the value."""
    out, k = [], 0
    while k < len(argv):
        a = argv[k]
        if a in NUMBER_OPTIONS and k + 1 < len(argv) and NEGATIVE.match(argv[k + 1]):
            out.append(f"{a}={argv[k + 1]}")
            k += 2
        else:
            out.append(a)
            k += 1
    return out


def _case_arg(p) -> None:
    p.add_argument("case", nargs="?", help="case folder or case.toml (default: tests/cases/line16)")


def _workers_arg(p) -> None:
    p.add_argument("--workers", action=Once, type=int, default=None,
                   help="ngspice runs at once (default: $OBRIN_WORKERS, else cores)")


def _point_args(p, what: str, extra: str = "") -> None:
    """The sweep's point options (obrin.sweep.grid) on another command."""
    p.add_argument("--pairs", action=Once, choices=("spec", "all"), default=None,
                   help=f"{what} the sweep's grid: spec, each cornerMOSlv section with its [corners] pairs "
                        f"cornerRES section; all, with every cornerRES section")
    p.add_argument("--mos", action=Once, help=f"{what} these cornerMOSlv sections, comma-separated")
    p.add_argument("--vdd", action=Once, help=f"{what} these supplies in V, comma-separated")
    p.add_argument("--temp", action=Once, help=f"{what} these temperatures in C, comma-separated")
    p.add_argument("--point", action="append", metavar="MOS[/RES]/VDD/TEMP",
                   help=f"{what} this point, e.g. mos_ss/res_bcs/1.32/-40 (repeatable){extra}")


def _library_args(p) -> None:
    _case_arg(p)
    _workers_arg(p)
    p.add_argument("--lib-dir", action=Once,
                   help="library folder: the corner's cells part and rppd part go in it, each shared "
                        "with every corner it serves (default: runs/lib)")
    p.add_argument("--rebuild", action="store_true",
                   help="make the corner's library parts again, even if they are current or damaged")


def _workers(ap, n):
    from .spec import load_spec
    top = int(load_spec()["run"]["workers_max"])
    if n is not None and not 1 <= n <= top:
        ap.error(f"--workers must be from 1 to {top} (spec.toml [run] workers_max: each is a process "
                 f"holding its share of the run), not {n}")
    return n


def parser() -> argparse.ArgumentParser:
    """The command line: every subcommand and option (main parses with it)."""
    from .bench import count, stage_list
    ap = argparse.ArgumentParser(prog="obrin", description="Interpolating delay lines timed as interconnect")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("line", help="run a case through every step (default: built-in line16)")
    _library_args(p)
    p.add_argument("--run-dir", action=Once,
                   help="run folder (default: runs/line/<case>; with --no-check runs/answer/<case>)")
    p.add_argument("--no-check", dest="check", action="store_false",
                   help="answer from the corner library alone: no ngspice reference, no OpenSTA")
    c = sub.add_parser("char", help="build or complete the corner library a case needs")
    _library_args(c)
    c.add_argument("--keep-runs", action=Once, metavar="DIR",
                   help="keep the characterisation's ngspice runs (decks, raw tables, waveforms) in DIR")
    c.add_argument("--netlist", action=Once, choices=("schematic", "extracted"), default="schematic",
                   help="the cells' netlist: the kit's schematic one (default), or each cell extracted "
                        "from the kit's GDS with its parasitic capacitance and matched to the kit's "
                        "CDL by LVS (Magic, netgen): the nine cells' NLDM and Liberty in a part of "
                        "their own")
    c.add_argument("--cells", action=Once, metavar="C,...",
                   help="characterise these cells only (default: all nine; an extracted netlist is "
                        "still made of all nine: its sha256 names the part)")
    w = sub.add_parser("sweep", help="answer the case's line at every point of spec.toml's grid of "
                                     "corners, supplies and temperatures (or a subset)")
    _case_arg(w)
    w.add_argument("--mos", action=Once,
                   help="cornerMOSlv sections, comma-separated (default: every [corners] pair)")
    w.add_argument("--vdd", action=Once,
                   help="supplies in V, comma-separated (default: spec.toml [sweep] vdd)")
    w.add_argument("--temp", action=Once,
                   help="temperatures in C, comma-separated, e.g. --temp -40,125 (default: [sweep] temp_c)")
    w.add_argument("--pairs", action=Once, choices=("spec", "all"), default=None,
                   help="spec: each cornerMOSlv section with its [corners] pairs cornerRES section "
                        "(default); all: with every cornerRES section ([corners] pairs and cross)")
    w.add_argument("--point", action="append", metavar="MOS[/RES]/VDD/TEMP",
                   help="one point, e.g. mos_sf/1.08/-40 or mos_ss/res_bcs/1.08/125 (repeatable; "
                        "instead of the grid)")
    w.add_argument("--check", action=Once, type=int, metavar="N",
                   help="run ngspice on the spec's extremes held by the sweep and N more points "
                        "chosen with --seed, and gate each")
    w.add_argument("--seed", action=Once, type=int, default=1,
                   help="seed of --check's choice (default 1)")
    w.add_argument("--run-dir", action=Once, help="sweep folder (default: runs/sweep/<case>)")
    w.add_argument("--lib-root", action=Once,
                   help="library folder holding the points' cells and rppd parts (default: runs/lib)")
    _workers_arg(w)
    w.add_argument("--scheduler", action=Once, metavar="ADDR",
                   help="a Dask scheduler's address (tcp://host:8786): the libraries' ngspice runs go "
                        "to its cluster")
    w.add_argument("--rebuild", action="store_true", help="make every point's library again")
    z = sub.add_parser("size", help="size the ladder (rppd widths at equal length, dummy stages, the first "
                                    "stage's cell) for max |DNL| < goal over the sweep's points, with a "
                                    "mismatch margin, checked by ngspice")
    _case_arg(z)
    _point_args(z, "size over")
    z.add_argument("--budget", action=Once, type=int, default=None, metavar="N",
                   help="answers the search may make, a sizing at a point one (default spec.toml [size] budget)")
    z.add_argument("--samples", action=Once, type=int, default=None,
                   help="Monte Carlo samples of the mismatch margin (default spec.toml [size] samples)")
    z.add_argument("--seed", action=Once, type=int, default=None, help="the Monte Carlo's seed (default [size] seed)")
    z.add_argument("--run-dir", action=Once, help="size folder (default: runs/size/<case>)")
    z.add_argument("--lib-dir", action=Once,
                   help="library folder holding the points' cells and rppd parts (default: runs/lib)")
    _workers_arg(z)
    m = sub.add_parser("mc", help="Monte Carlo of the line's local mismatch, sample for sample "
                                  "against ngspice")
    _case_arg(m)
    m.add_argument("--samples", action=Once, type=int, default=None,
                   help="samples (default: spec.toml [mc] samples)")
    m.add_argument("--seed", action=Once, type=int, default=None,
                   help="the run's seed; each sample's own is derived from it (default: spec.toml [mc] seed)")
    m.add_argument("--check", action=Once, type=int, default=None, metavar="N",
                   help="answer every sample, run ngspice on N of them: the answers' largest and "
                        "smallest max |DNL|, then seeded picks (default: every sample)")
    _point_args(m, "over", ". With any of these five options the case's own corner comes first, then "
                           "the points, every point answering the same samples; --check is then a count a "
                           "point (default spec.toml [mc] points_check)")
    m.add_argument("--run-dir", action=Once, help="Monte Carlo folder (default: runs/mc/<case>)")
    m.add_argument("--lib-dir", action=Once,
                   help="library folder holding the corner's cells and rppd parts (default: runs/lib)")
    _workers_arg(m)
    b = sub.add_parser("bench", help="time OBRIN's answer against full-line ngspice runs (built-in line4, "
                                     "N stages)")
    b.add_argument("--stages", action=Once, type=stage_list, default=[4, 8, 16, 32, 64],
                   help="line lengths, comma-separated (default: 4,8,16,32,64)")
    b.add_argument("--out", action=Once, help="bench folder (default: runs/bench)")
    b.add_argument("--repeats", action=Once, type=count, default=3,
                   help="timed answers after the warm-up (median)")
    b.add_argument("--batch", action=Once, type=count, default=20,
                   help="input slews in the batch call")
    b.add_argument("--workers", action=Once, type=int, default=None,
                   help="ngspice runs at once if the corner library must be built (default: cores)")
    b.add_argument("--lib-dir", action=Once,
                   help="library folder holding the corner's cells and rppd parts (default: runs/lib)")
    b.add_argument("--no-charz", dest="charz", action="store_false",
                   help="leave out the timing of the nine cells' characterisation")
    b.add_argument("--sweep", action="store_true",
                   help="also time the 45-point sweep of line16 (libraries built first, not timed) "
                        "against ngspice runs of its points")
    b.add_argument("--library", action="store_true",
                   help="also time one corner's library characterised afresh (line cells, then all "
                        "nine) on 8 and on 2 cores")
    b.add_argument("--mc", action=Once, type=count, default=0, metavar="N",
                   help="also time N Monte Carlo samples of line16, answered against ngspice")
    b.add_argument("--lib-root", action=Once,
                   help="library folder of --sweep's points (default: runs/lib)")
    b.add_argument("--peer", action=Once, metavar="[CELLS@]NxM",
                   help="also time CharLib and OBRIN's characterisation side by side on the same "
                        "cells (default the nine) and grid, e.g. 3x3")
    b.add_argument("--venv", action=Once,
                   help="CharLib's environment for --peer (default: runs/venv/charlib-1.0.0)")
    pr = sub.add_parser("peer", help="a peer characteriser beside OBRIN's tables (CharLib)")
    prs = pr.add_subparsers(dest="peer", required=True)
    ch = prs.add_parser("charlib", help="CharLib 1.0.0 on the nine cells (or --cells) at the case's "
                                        "corner, its tables against OBRIN's (a report, not a gate)")
    _case_arg(ch)
    ch.add_argument("--cells", action=Once, help="cells, comma-separated (default: the nine)")
    ch.add_argument("--grid", action=Once, default="3x3",
                    help="slews x loads of OBRIN's index points per cell (default 3x3; 7x7 is all)")
    ch.add_argument("--run-dir", action=Once, help="run folder (default: runs/peer/<case>)")
    ch.add_argument("--lib-dir", action=Once,
                    help="library folder holding the corner's cells and rppd parts (default: runs/lib)")
    ch.add_argument("--venv", action=Once,
                    help="CharLib's own Python environment, made there if missing "
                         "(default: runs/venv/charlib-1.0.0)")
    _workers_arg(ch)
    r = sub.add_parser("reports", help="make every committed report under reports/ again, each by the "
                                       "commands README.md names (obrin/report/committed.py)")
    r.add_argument("names", nargs="*", help="reports to make (default: all, in order)")
    r.add_argument("--list", action="store_true", help="print the reports and their commands")
    k = sub.add_parser("check", help="check case, SPEF and Liberty files as the flow reads them: "
                                     "FILE:LINE: message per problem, exit 1 on any")
    k.add_argument("files", nargs="+", metavar="FILE",
                   help="case.toml or case folder, .spef, .lib; a SPEF is also checked against a case "
                        "given with it")
    k.add_argument("--lib-dir", action=Once, help="library folder for a case's extraction (default: "
                                     "runs/lib; never built here)")
    return ap


def main(argv=None) -> int:
    from .threads import pin_blas
    pin_blas()
    ap = parser()
    argv = list(sys.argv[1:] if argv is None else argv)
    args = ap.parse_args(joined_negatives(argv))
    args.argv = [str(a) for a in argv]
    if args.cmd == "check":
        from .checks.files import check_files
        try:
            return check_files(args.files, lib_dir=args.lib_dir, out=lambda m: print(m, flush=True))
        except BrokenPipeError:
            # the reader went away (obrin check ... | head): stop without a traceback
            import os
            os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
            return 1
    if args.cmd == "reports":
        from .report.committed import main as reports_main
        return reports_main([*args.names, *(["--list"] if args.list else [])])
    workers = _workers(ap, args.workers)
    if args.cmd == "bench":
        from .bench import format_table, run_bench
        try:
            result = run_bench(args.stages, args.out, args.repeats, args.batch, workers,
                               lib_dir=args.lib_dir, log=lambda m: print(m, file=sys.stderr, flush=True),
                               charz=args.charz, sweep=args.sweep, library=args.library,
                               lib_root=args.lib_root, mc=args.mc, peer=args.peer, venv=args.venv)
        except ObrinError as e:
            print(f"obrin: error: {e}", file=sys.stderr)
            return 1
        print(format_table(result))
        return 0
    try:
        if workers is None:
            from .spice.pool import default_workers
            default_workers()           # a bad $OBRIN_WORKERS is named before anything runs
        if args.cmd == "char":
            from .geometry.case import builtin_case, load_case
            from .library import ensure_library
            from .library.needs import Needs
            case = load_case(args.case or builtin_case())
            needs = None
            if args.cells:
                from .charz.cells import CELLS
                cells = tuple(dict.fromkeys(c.strip() for c in args.cells.split(",") if c.strip()))
                bad = [c for c in cells if c not in CELLS]
                if bad or not cells:
                    ap.error(f"--cells {args.cells}: {', '.join(bad) or 'none'} not among the cells OBRIN "
                             f"characterises ({', '.join(CELLS)})")
                needs = Needs(cells, tuple(c for c in case.line_cells if c in cells), case.rppd_size_set)
            if args.netlist == "extracted":
                print("obrin: extracting the nine cells from the kit's GDS (Magic) and matching each to "
                      "its CDL (netgen)", file=sys.stderr, flush=True)
            lib = ensure_library(case, lib_dir=args.lib_dir, workers=workers, needs=needs,
                                 rebuild=args.rebuild, keep_runs=args.keep_runs, netlist=args.netlist)
            n = len(lib.manifest["entries"])
            what = f"built {', '.join(lib.built)}" if lib.built else "up to date, nothing built"
            print(f"obrin: library {lib.path} at {lib.corner.name}: {n} entries; {what}")
            for part, p in lib.parts.items():
                print(f"  {part} part: {p.manifest_path}")
            print(f"  liberty: {lib.liberty_path}")
            for cell, why in sorted(lib.withheld.items()):
                print(f"  left out of its Liberty: {cell} ({why})")
            if args.netlist == "extracted":      # no current-source models: no answer's solver
                return 0
            from .line.answer import warm_solver
            own = case.line_cells
            out = [c for c in own if c in lib.withheld]
            if out:       # the line cannot be answered from this library (obrin line says so too)
                print(f"  answer's solver not readied: the line's {', '.join(out)} left out")
                return 0
            if any(c not in lib.csm for c in own):       # --cells left the line's out
                print("  answer's solver not readied: the line's cells were not asked for (--cells)")
                return 0
            print(f"  answer's solver ready ({warm_solver(case, lib):.1f} s)")
            return 0
        if args.cmd == "sweep":
            return _sweep(ap, args, workers)
        if args.cmd == "mc":
            return _mc(ap, args, workers)
        if args.cmd == "size":
            return _size(ap, args, workers)
        if args.cmd == "peer":
            return _peer(args, workers)
        from .flow import run_line
        run = run_line(args.case, args.run_dir, workers, lib_dir=args.lib_dir, check=args.check,
                       rebuild=args.rebuild, command=" ".join(["obrin", *args.argv]))
    except ObrinError as e:
        print(f"obrin: error: {e}", file=sys.stderr)
        return 1
    # the user's question first, read back from the metrics.json it wrote
    import json
    from .report.design import verdict_lines
    m = json.loads(run.files["metrics"].read_text())
    for line in verdict_lines(m["design"], m["corner"]):
        print(f"obrin: {run.case.name} {line}" if not line.startswith(" ") else line)
    print(f"obrin: {run.case.name} done in {run.run_dir} "
          f"({'checked' if args.check else 'answer only'}, {run.seconds['total']:.1f} s)")
    print(f"  library: {run.library.path}")
    for k in ("report", "metrics", "nodes"):
        if k in run.files:
            print(f"  {k}: {run.files[k]}")
    return line_exit(m)


def line_exit(m: dict, stream=None) -> int:
    """A checked run's exit from its metrics.json: 1 if a gate failed that
    no unmet.toml row holds (each named on stderr with its worst item), else
    0. A gate the unmet list holds is named as a listed miss and does not
    fail the run; everything is written either way."""
    stream = stream or sys.stderr
    failed = 0
    for name, g in (m.get("gates") or {}).items():
        if g["ok"]:
            continue
        if g.get("unmet"):
            print(f"obrin: gate {name}: FAIL, a listed miss (unmet.toml {g['unmet']}): {g['worst']}",
                  file=stream)
        else:
            failed += 1
            print(f"obrin: gate {name}: FAIL on {g['failures']} of {g['checked']}: {g['worst']}",
                  file=stream)
    return 1 if failed else 0


def _peer(args, workers) -> int:
    from .peer.run import parse_grid, run_peer
    cells = [c.strip() for c in args.cells.split(",") if c.strip()] if args.cells else None
    run = run_peer(args.case, cells, parse_grid(args.grid), args.run_dir, args.lib_dir, workers,
                   args.venv, log=lambda m: print(m, file=sys.stderr, flush=True),
                   command=" ".join(["obrin", *args.argv]))
    d = run.doc
    print(f"obrin: CharLib beside OBRIN on {len(run.cells)} cells at {d['corner']} in {run.run_dir}: "
          f"{d['past_5pct']} of {d['points']} table points differ by more than 5 % "
          f"(CharLib {d['seconds']['charlib']:.1f} s)")
    if "referee" in d:
        r = d["referee"]
        print(f"  a real driver agreed better with OBRIN at {r['obrin_closer']} and with CharLib at "
              f"{r['charlib_closer']} of {r['judged']} judged")
    for k in ("md", "json"):
        print(f"  {k}: {run.files[k]}")
    return 0


def _mc(ap, args, workers) -> int:
    import json
    from .mc.run import run_mc
    if args.point or args.mos or args.vdd or args.temp or args.pairs:
        return _mc_points(ap, args, workers)
    run = run_mc(args.case, args.samples, args.seed, args.run_dir, args.lib_dir, workers,
                 command=" ".join(["obrin", *args.argv]), check=args.check)
    s = json.loads(run.files["json"].read_text())["summary"]
    print(f"obrin: {run.case.name} Monte Carlo of {s['samples']} samples in {run.run_dir} "
          f"({run.seconds['total']:.1f} s)")
    for e in ("rise", "fall"):
        p, q = s[e]["pred"], s[e]["spice"]
        w = s[e]["tap_sigma_worst"]
        print(f"  {e}: yield (max |DNL| < {s['goal_max_abs_dnl_lsb']:g} LSB) {p['yield']:.0%} "
              f"(ngspice {q['yield']:.0%}); tap spacing sigma missed most at {w['interval']}: "
              f"{w['sigma_pred_ps']:.3f} ps against {w['sigma_spice_ps']:.3f}")
    if s["checked"] < s["samples"]:
        print(f"  ngspice ran {s['checked']} of the {s['samples']} samples (--check)")
    for g in run.gates.values():
        print(f"  {g.name}: {'pass' if g.ok else 'FAIL: ' + g.describe(g.worst())}")
    for k, why in run.not_judged.items():
        print(f"  {k} gate not judged: {why}")
    for k in ("md", "json"):
        print(f"  {k}: {run.files[k]}")
    return 0 if run.ok else 1


def _mc_points(ap, args, workers) -> int:
    import json
    from .mc.points import run_mc_points
    points = _points_of(ap, args)
    run = run_mc_points(args.case, points, args.samples, args.seed, args.check, args.run_dir, args.lib_dir,
                        workers, command=" ".join(["obrin", *args.argv]))
    doc = json.loads(run.files["json"].read_text())
    first = doc["worst_first"][0]
    s = next(p for p in doc["points"] if p["point"] == first)["summary"]["pred"]
    y = s["both"]
    print(f"obrin: {run.case.name} Monte Carlo of {run.samples} samples at {len(run.points)} points in "
          f"{run.run_dir} ({run.seconds['total']:.1f} s)")
    print(f"  worst point {first}: yield of both edges {y['yield']:.0%} "
          f"({100 * y['ci95'][0]:.1f}-{100 * y['ci95'][1]:.1f} %, Wilson 95 %)"
          + "".join(f"; {e} max |DNL| mean {s[e]['mean']:.3f} LSB" for e in ("rise", "fall")
                    if s[e]["mean"] is not None))
    w = doc["worst_sample"]
    if w:
        print(f"  worst sample {w['sample']} at {w['point']} ({w['edge']}, bin {w['bin']}): "
              f"{w['max_abs_dnl_lsb']:.3f} LSB")
    bad = [p["point"] for p in doc["points"] if not p["ok"]]
    print(f"  against ngspice ({run.check} samples a point): "
          + (f"FAILED at {', '.join(bad)}" if bad else "every checked sample within its gate"))
    for k in ("md", "json", "points", "heatmap"):
        print(f"  {k}: {run.files[k]}")
    return 0 if run.ok else 1


def _points_of(ap, args) -> list:
    """The sweep's point options as points (the spec's grid when none is given)."""
    from .sweep.grid import check_count, grid, parse_point
    if args.point and (args.mos or args.vdd or args.temp or args.pairs):
        ap.error("--point names points one by one: not with --mos, --vdd, --temp or --pairs")
    if args.point:
        check_count(len(args.point))
        return [parse_point(p) for p in args.point]
    return grid(args.mos, args.vdd, args.temp, args.pairs or "spec")


def _size(ap, args, workers) -> int:
    from .size.run import run_size
    points = _points_of(ap, args)
    run = run_size(args.case, points, args.budget, args.samples, args.seed, args.run_dir, args.lib_dir,
                   workers, command=" ".join(["obrin", *args.argv]))
    s = run.score(run.chosen) if run.chosen is not None else None
    print(f"obrin: {run.case.name} sized over {len(run.points)} points in {run.run_dir} "
          f"({run.seconds['total']:.1f} s, {run.search.answers} answers)")
    if s is None:
        print("  no sizing switches at every point with the margin")
        return 1
    pt, e, b, v = s.worst_at()
    print(f"  {'met' if run.met else 'NOT met'}: {run.chosen.name}; worst max |DNL| {v:.3f} LSB at {pt} "
          f"({e}, bin {b}); the case's own ladder {run.original.worst:.3f} LSB")
    print(f"  checked by ngspice: {'pass' if run.check_ok else 'FAILED (a failed search)'}")
    for k in ("md", "case", "json"):
        print(f"  {k}: {run.files[k]}")
    return 0 if run.check_ok else 1


def _sweep(ap, args, workers) -> int:
    from .sweep.run import run_sweep
    if args.point and (args.mos or args.vdd or args.temp or args.pairs):
        ap.error("--point names points one by one: not with --mos, --vdd, --temp or --pairs")
    if args.check is not None and args.check < 0:
        ap.error(f"--check must be a count (0 or more), not {args.check}")
    if args.scheduler is not None and not args.scheduler.strip():
        raise ObrinError(f"--scheduler {args.scheduler!r}: an empty address; give the scheduler's, "
                         f"e.g. tcp://HOST:8786, or leave --scheduler out for the local pool")
    points = _points_of(ap, args)
    run = run_sweep(args.case, points, args.run_dir, args.lib_root, workers, args.check, args.seed,
                    args.scheduler, args.rebuild, command=" ".join(["obrin", *args.argv]))
    import json
    v = json.loads(run.files["json"].read_text())["verdict"]
    from .sweep.tables import worst_row
    worst = worst_row(json.loads(run.files["json"].read_text())["rows"])
    print(f"obrin: {run.case.name} swept over {len(run.points)} points in {run.run_dir} "
          f"({run.seconds['total']:.1f} s): max |DNL| < goal at {v['points_dnl_ok']} of {v['points']}"
          + (f"; worst {worst['max_abs_dnl_lsb']:.3f} LSB at {worst['point']} ({worst['edge']}, bin "
             f"{worst['worst_bin']})" if worst else ""))
    if run.checks:
        bad = [c.point.name for c in run.checks if not c.ok]
        print(f"  against ngspice at {len(run.checks)} points: "
              + (f"FAILED at {', '.join(bad)}" if bad else "every gate passed"))
    for k in ("md", "json", "csv", "heatmap", "worst"):
        print(f"  {k}: {run.files[k]}")
    return 1 if run.checks and not all(c.ok for c in run.checks) else 0


if __name__ == "__main__":
    sys.exit(main())
