"""The spec file (spec.toml at the repository top): limits, derates, SDC
values and corner-RC pairs, read in one place."""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path

# the checkout: spec.toml sits at its top; run folders default under its runs/
REPO = Path(__file__).resolve().parents[1]
SPEC_PATH = REPO / "spec.toml"


def runs_root() -> Path:
    """Where every command's default folder lies: the checkout's runs/, one
    folder a command (line, answer, sweep, lib, bench), none inside another."""
    return REPO / "runs"


@lru_cache(maxsize=None)
def load_spec(path: Path = SPEC_PATH) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def limits() -> dict:
    return load_spec()["limits"]


def goal_lsb() -> float:
    """[goal] max_abs_dnl_lsb: the user's verdict is max |DNL| below it."""
    return float(load_spec()["goal"]["max_abs_dnl_lsb"])


def shipped_median_rel() -> float:
    """[limits] shipped_median_rel: the characterisation against the shipped
    tables, median |relative error| per cell and table type."""
    return float(limits()["shipped_median_rel"])


def corner_pairs() -> list:
    """[corners] pairs: (cornerMOSlv section, cornerRES section) allowed together."""
    return [tuple(p) for p in load_spec()["corners"]["pairs"]]


def corner_cross() -> list:
    """[corners] cross: the crossed (cornerMOSlv, cornerRES) pairs a case may name."""
    return [tuple(p) for p in load_spec()["corners"].get("cross", [])]


def quantized(temp_c: float, vdd: float) -> tuple:
    """A corner's temperature and supply rounded to spec.toml [corners]
    temp_resolution_c and vdd_resolution_v (and -0 made 0)."""
    c = load_spec()["corners"]
    rt, rv = float(c["temp_resolution_c"]), float(c["vdd_resolution_v"])
    t = round(round(float(temp_c) / rt) * rt, 6) + 0.0
    v = round(round(float(vdd) / rv) * rv, 9) + 0.0
    return t, v


def corner_allowed() -> list:
    """Every pair a case may name: the delay pairs, then the crossed ones."""
    return corner_pairs() + [p for p in corner_cross() if p not in corner_pairs()]


def res_corner_for(mos: str) -> str:
    return dict(corner_pairs())[mos]


def sdf_ocv() -> dict:
    """[sdf_ocv] early and late: the factors OBRIN's SDF writes into the min and
    max fields of each (min:typ:max) triple of the SDF round trip."""
    t = load_spec()["sdf_ocv"]
    return {"early": float(t["early"]), "late": float(t["late"])}
