"""Output files are written whole or not at all: into a temporary name beside
the target, then renamed over it."""
from __future__ import annotations

import os
from pathlib import Path


def write_whole(path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".part")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
    return path
