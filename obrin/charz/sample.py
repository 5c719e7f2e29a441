"""Write the committed sample Liberty (obrin/liberty/samples/) from a fresh
characterisation:  python -m obrin.charz.sample [--workers N] [--run-dir DIR]
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

from ..kit.corner import Corner
from ..kit.pdk import load_kit
from ..liberty import samples_path
from ..liberty.writer import write_liberty
from .cells import CELLS
from .characterise import SHIPPED_HEADER_LIB, characterise

# the nine cells of the mission, as the library ships them
SAMPLE_CELLS = tuple(CELLS)


def sample_path(corner: Corner = Corner()) -> Path:
    return samples_path(corner)


def sample_comment(corner: Corner) -> str:
    return (f"Written by OBRIN from its own ngspice runs of the IHP sg13g2 stdcell spice view, "
            f"corner {corner.name}. Units, thresholds and slew_derate_from_library read from "
            f"{SHIPPED_HEADER_LIB}.lib; area from the cell LEF. NLDM, 7 x 7 of OBRIN's own "
            f"index points, every arc and sensitising state; leakage from operating points.")


def write_sample(kit, corner: Corner = Corner(), run_dir="runs/charz_sample", workers=None,
                 path: Path | None = None):
    lib = characterise(kit, corner, SAMPLE_CELLS, run_dir, workers)
    out = write_liberty(lib, path or sample_path(corner), comment=sample_comment(corner))
    return lib, out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--run-dir", default="runs/charz_sample")
    args = ap.parse_args(argv)
    t0 = time.perf_counter()
    _, out = write_sample(load_kit(), run_dir=args.run_dir, workers=args.workers)
    print(f"wrote {out} in {time.perf_counter() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
