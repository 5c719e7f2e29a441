"""obrin line [CASE] [--run-dir DIR] [--workers N] [--lib-dir DIR] [--rebuild] [--no-check]
obrin char [CASE] [--lib-dir DIR] [--workers N] [--rebuild]
obrin bench [--stages 4,8,16,32,64] [--out DIR] [--repeats N] [--batch N] [--workers N] [--lib-dir DIR]
obrin check FILE... [--lib-dir DIR]"""
from __future__ import annotations

import argparse
import sys

from . import ObrinError


def _library_args(p) -> None:
    p.add_argument("case", nargs="?", help="case folder or case.toml (default: tests/cases/line16)")
    p.add_argument("--workers", type=int, default=None,
                   help="ngspice runs at once (default: $OBRIN_WORKERS, else cores)")
    p.add_argument("--lib-dir", help="corner library folder (default: runs/lib/<kit>_<corner>)")
    p.add_argument("--rebuild", action="store_true",
                   help="make the corner library again, even if it is current or damaged")


def _workers(ap, n):
    if n is not None and n < 1:
        ap.error(f"--workers must be at least 1, not {n}")
    return n


def main(argv=None) -> int:
    from .bench import count, stage_list
    from .threads import pin_blas
    pin_blas()
    ap = argparse.ArgumentParser(prog="obrin", description="Interpolating delay lines timed as interconnect")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("line", help="run a case through every step (default: built-in line16)")
    _library_args(p)
    p.add_argument("--run-dir", help="run folder (default: runs/<case>)")
    p.add_argument("--no-check", dest="check", action="store_false",
                   help="answer from the corner library alone: no ngspice reference, no OpenSTA")
    c = sub.add_parser("char", help="build or complete the corner library a case needs")
    _library_args(c)
    b = sub.add_parser("bench", help="time OBRIN's answer against full-line ngspice runs (built-in line4, "
                                     "N stages)")
    b.add_argument("--stages", type=stage_list, default=[4, 8, 16, 32, 64],
                   help="line lengths, comma-separated (default: 4,8,16,32,64)")
    b.add_argument("--out", help="bench folder (default: runs/bench)")
    b.add_argument("--repeats", type=count, default=3, help="timed answers after the warm-up (median)")
    b.add_argument("--batch", type=count, default=20, help="input slews in the batch call")
    b.add_argument("--workers", type=int, default=None,
                   help="ngspice runs at once if the corner library must be built (default: cores)")
    b.add_argument("--lib-dir", help="corner library folder (default: runs/lib/<kit>_<corner>)")
    b.add_argument("--no-charz", dest="charz", action="store_false",
                   help="leave out the timing of the nine cells' characterisation")
    k = sub.add_parser("check", help="check case, SPEF and Liberty files as the flow reads them: "
                                     "FILE:LINE: message per problem, exit 1 on any")
    k.add_argument("files", nargs="+", metavar="FILE",
                   help="case.toml or case folder, .spef, .lib; a SPEF is also checked against a case "
                        "given with it")
    k.add_argument("--lib-dir", help="corner library for a case's extraction (default: "
                                     "runs/lib/<kit>_<corner>; never built here)")
    args = ap.parse_args(argv)
    if args.cmd == "check":
        from .checks.files import check_files
        try:
            return check_files(args.files, lib_dir=args.lib_dir, out=lambda m: print(m, flush=True))
        except BrokenPipeError:
            # the reader went away (obrin check ... | head): stop without a traceback
            import os
            os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
            return 1
    workers = _workers(ap, args.workers)
    if args.cmd == "bench":
        from .bench import format_table, run_bench
        try:
            result = run_bench(args.stages, args.out, args.repeats, args.batch, workers,
                               lib_dir=args.lib_dir, log=lambda m: print(m, file=sys.stderr, flush=True),
                               charz=args.charz)
        except ObrinError as e:
            print(f"obrin: error: {e}", file=sys.stderr)
            return 1
        print(format_table(result))
        return 0
    try:
        if workers is None:
            from .spice.run import default_workers
            default_workers()           # a bad $OBRIN_WORKERS is named before anything runs
        if args.cmd == "char":
            from .geometry.case import builtin_case
            from .library import ensure_library
            lib = ensure_library(args.case or builtin_case(), lib_dir=args.lib_dir, workers=workers,
                                 rebuild=args.rebuild)
            n = len(lib.manifest["entries"])
            what = f"built {', '.join(lib.built)}" if lib.built else "up to date, nothing built"
            print(f"obrin: library {lib.path}: {n} entries; {what}")
            print(f"  manifest: {lib.manifest_path}")
            print(f"  liberty: {lib.liberty_path}")
            from .geometry.case import load_case
            from .line.answer import warm_solver
            print(f"  answer's solver ready ({warm_solver(load_case(args.case or builtin_case()), lib):.1f} s)")
            return 0
        from .flow import run_line
        run = run_line(args.case, args.run_dir, workers, lib_dir=args.lib_dir, check=args.check,
                       rebuild=args.rebuild)
    except ObrinError as e:
        print(f"obrin: error: {e}", file=sys.stderr)
        return 1
    print(f"obrin: {run.case.name} done in {run.run_dir} "
          f"({'checked' if args.check else 'answer only'}, {run.seconds['total']:.1f} s)")
    print(f"  library: {run.library.path}")
    for k in ("report", "metrics", "nodes"):
        if k in run.files:
            print(f"  {k}: {run.files[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
