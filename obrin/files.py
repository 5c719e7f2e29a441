"""Output files are written whole or not at all: into a temporary name beside
the target, then renamed over it. A write the machine refuses (a full disk, a
read-only folder) is an error naming the file, and leaves neither file."""
from __future__ import annotations

import os
from pathlib import Path


def write_whole(path, text: str) -> Path:
    path = Path(path)
    tmp = path.with_name(path.name + ".part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp.write_text(text)
        os.replace(tmp, path)
    except OSError as e:
        from .environment import refusal
        # a failed write() names no file: name the one being written
        r = refusal(e, path) if e.filename is None else refusal(e)
        if r is None:
            raise
        raise r from None
    finally:
        try:
            tmp.unlink(missing_ok=True)
        except OSError:
            pass                # a read-only folder holds no .part either
    return path
