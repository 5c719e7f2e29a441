"""obrin line [CASE] [--run-dir DIR] [--workers N]"""
from __future__ import annotations

import argparse
import sys

from . import ObrinError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="obrin", description="Interpolating delay lines timed as interconnect")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("line", help="run a case through every step (default: built-in line4)")
    p.add_argument("case", nargs="?", help="case folder or case.toml (default: tests/cases/line4)")
    p.add_argument("--run-dir", help="run folder (default: runs/<case>)")
    p.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: cores)")
    args = ap.parse_args(argv)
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
