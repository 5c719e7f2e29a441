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


class NotText(ValueError):
    """Bytes that are not the text a reader wants: `line` is where it shows."""

    def __init__(self, line: int, why: str):
        super().__init__(why)
        self.line, self.why = line, why


def decode_text(raw: bytes, kind: str) -> str:
    """raw as UTF-8 text (a leading BOM dropped), or NotText naming the line of
    the first byte that is not text: gzip, a NUL byte, bytes that are not
    UTF-8. kind names the format in the message (TOML, SPEF, Liberty)."""
    if raw[:2] == b"\x1f\x8b":
        raise NotText(1, f"gzip-compressed data, not {kind} text (decompress it first)")
    nul = raw.find(b"\0")
    if nul >= 0:
        raise NotText(raw.count(b"\n", 0, nul) + 1,
                      f"binary data (a NUL byte at offset {nul}), not {kind} text")
    try:
        return raw.decode("utf-8-sig")
    except UnicodeDecodeError as e:
        line, col = raw.count(b"\n", 0, e.start) + 1, e.start - raw.rfind(b"\n", 0, e.start)
        raise NotText(line, f"byte 0x{raw[e.start]:02x} at column {col} is not UTF-8, "
                            f"as {kind} text must be") from None
