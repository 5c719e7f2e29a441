"""The unmet list (unmet.toml): figures not yet met, with measured values."""
from __future__ import annotations

import tomllib
from pathlib import Path

UNMET_PATH = Path(__file__).resolve().parents[1] / "unmet.toml"


def load_unmet(path: Path = UNMET_PATH) -> dict:
    """row id -> {figure, limit, measured, test}"""
    with open(path, "rb") as f:
        return tomllib.load(f).get("unmet", {})


def format_unmet(rows: dict) -> str:
    if not rows:
        return "unmet list: empty"
    out = [f"unmet list: {len(rows)} row(s)"]
    for rid, row in rows.items():
        out.append(f"  {rid}: {row.get('figure', '')}; limit {row.get('limit', '')}; "
                   f"measured {row.get('measured', '')} ({row.get('test', '')})")
    return "\n".join(out)


if __name__ == "__main__":
    print(format_unmet(load_unmet()))
