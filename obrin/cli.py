"""obrin line [CASE] [--run-dir DIR] [--workers N]
obrin bench [--stages 4,8,16,32,64] [--out DIR] [--repeats N] [--batch N] [--workers N]"""
from __future__ import annotations

import argparse
import sys

from . import ObrinError


def main(argv=None) -> int:
    from .bench import count, stage_list
    from .threads import pin_blas
    pin_blas()
    ap = argparse.ArgumentParser(prog="obrin", description="Interpolating delay lines timed as interconnect")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("line", help="run a case through every step (default: built-in line4)")
    p.add_argument("case", nargs="?", help="case folder or case.toml (default: tests/cases/line4)")
    p.add_argument("--run-dir", help="run folder (default: runs/<case>)")
    p.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: cores)")
    b = sub.add_parser("bench", help="time OBRIN's answer against full-line ngspice runs (built-in line4, "
                                     "N stages)")
    b.add_argument("--stages", type=stage_list, default=[4, 8, 16, 32, 64],
                   help="line lengths, comma-separated (default: 4,8,16,32,64)")
    b.add_argument("--out", help="bench folder (default: runs/bench)")
    b.add_argument("--repeats", type=count, default=3, help="timed answers after the warm-up (median)")
    b.add_argument("--batch", type=count, default=20, help="input slews in the batch call")
    b.add_argument("--workers", type=int, default=None,
                   help="ngspice runs at once while measuring cell models (default: cores)")
    args = ap.parse_args(argv)
    if args.cmd == "bench":
        from .bench import format_table, run_bench
        try:
            result = run_bench(args.stages, args.out, args.repeats, args.batch, args.workers,
                               log=lambda m: print(m, file=sys.stderr, flush=True))
        except ObrinError as e:
            print(f"obrin: error: {e}", file=sys.stderr)
            return 1
        print(format_table(result))
        return 0
    try:
        from .flow import run_line
        run = run_line(args.case, args.run_dir, args.workers)
    except ObrinError as e:
        print(f"obrin: error: {e}", file=sys.stderr)
        return 1
    m = run.files
    print(f"obrin: {run.case.name} done in {run.run_dir}")
    for k in ("report", "metrics", "nodes"):
        print(f"  {k}: {m[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
