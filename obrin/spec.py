"""The spec file (spec.toml at the repository top): limits, derates, SDC
values and corner-RC pairs, read in one place."""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path

SPEC_PATH = Path(__file__).resolve().parents[1] / "spec.toml"


@lru_cache(maxsize=None)
def load_spec(path: Path = SPEC_PATH) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def limits() -> dict:
    return load_spec()["limits"]


def res_corner_for(mos: str) -> str:
    return dict(load_spec()["corners"]["pairs"])[mos]
