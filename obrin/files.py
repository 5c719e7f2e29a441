"""Output files are written whole or not at all: into a temporary name beside
the target, then renamed over it. A write the machine refuses (a full disk, a
read-only folder) is an error naming the file, and leaves neither file.

The operating system's refusals while writing (a full disk, a read-only
folder, no permission) become one sentence naming the file here, at the
bottom, so every layer that writes can reach them without reaching up."""
from __future__ import annotations

import errno
import os
from pathlib import Path

from . import ObrinError


class WriteRefused(ObrinError):
    """The operating system refused a write: disk full, read-only, no permission."""


# errors that say something about the machine, not about OBRIN
_REFUSALS = {errno.ENOSPC: "the disk is full", errno.EDQUOT: "the disk quota is used up",
             errno.EROFS: "it is on a read-only file system", errno.EACCES: "permission denied",
             errno.EPERM: "the operation is not permitted", errno.ENOTDIR: "a part of its path is a file",
             errno.EEXIST: "a file of that name is in the way"}


def why(e: OSError) -> str:
    """The machine's reason for an OSError, in words, with the system's own."""
    r = _REFUSALS.get(e.errno)
    return f"{r} ({e.strerror})" if r else str(e.strerror or e)


def refusal(e: OSError, where=None) -> WriteRefused | None:
    """The sentence for an OSError that the machine caused (None for others):
    what could not be written and why. `where` names the file when the error
    does not."""
    if e.errno not in _REFUSALS:
        return None
    what = e.filename or where or "a file"
    if e.filename2:
        what = f"{e.filename} -> {e.filename2}"
    return WriteRefused(f"cannot write {what}: {why(e)}")


class writes_to:
    """`with writes_to(folder):` turns a refused write inside the block into
    WriteRefused naming the file (or `folder`); other errors pass unchanged."""

    def __init__(self, where):
        self.where = where

    def __enter__(self):
        return self

    def __exit__(self, kind, e, tb):
        if isinstance(e, OSError):
            r = refusal(e, self.where)
            if r is not None:
                raise r from None
        return False


# a run's stage inside its run folder (obrin.runfolder): moved into place whole
STAGE_PREFIX = ".obrin-stage-"


def _stage_of(p: Path):
    return next((a for a in (p, *p.parents) if a.name.startswith(STAGE_PREFIX)), None)


def portable_path(path, cwd) -> str:
    """path as a script run in cwd should name it: relative to cwd when both
    lie in one run's stage (the stage's names move into the run folder when
    the run ends, and a relative name still holds there), else absolute."""
    path, cwd = Path(path).resolve(), Path(cwd).resolve()
    stage = _stage_of(path)
    if stage is not None and _stage_of(cwd) == stage:
        return os.path.relpath(path, cwd)
    return str(path)


def shown_path(path) -> str:
    """A path as a report a user reads names it: relative to the folder the
    command ran in when it lies under it (runs/lib, not this machine's
    /home/.../runs/lib), else as it is."""
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except (ValueError, OSError):
        return str(path)


def matplotlib_config() -> None:
    """matplotlib's font cache in a folder of this user's under the temporary
    folder, never in a run folder (a run writes only its outputs there) nor
    under HOME (CI leaves HOME empty); a MPLCONFIGDIR already set is kept."""
    import tempfile
    os.environ.setdefault("MPLCONFIGDIR", os.path.join(tempfile.gettempdir(), f"obrin-mpl-{os.getuid()}"))


def write_whole(path, text: str) -> Path:
    return _whole(path, lambda tmp: tmp.write_text(text))


def save_figure(fig, path, dpi: int = 90) -> Path:
    """A matplotlib figure written whole as a PNG, as write_whole writes text:
    a 256-colour palette image (a plot holds fewer colours than that; the
    file is a third to a quarter of the full-colour one)."""
    import io

    from PIL import Image

    def write(tmp):
        buf = io.BytesIO()
        fig.savefig(buf, dpi=dpi, format="png")
        buf.seek(0)
        with Image.open(buf) as im:
            im.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT).save(
                tmp, format="PNG", optimize=True)
    return _whole(path, write)


def write_with(path, write) -> Path:
    """write(tmp) makes the file at tmp (any format: numpy's .npz, ...); it
    is renamed over path once whole, as write_whole does with text."""
    return _whole(path, write)


def _whole(path, write) -> Path:
    """write(tmp) beside path, renamed over it once whole; a refusal names
    the file."""
    path = Path(path)
    tmp = path.with_name(path.name + ".part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        write(tmp)
        os.replace(tmp, path)
    except OSError as e:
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


def tool_word(p, run_dir) -> str:
    """p as one word of a tool's script or command run in run_dir (Yosys):
    its path relative to run_dir when it lies inside; a file from elsewhere
    (the repository's, the user's) is copied in first under inputs/, so no
    folder name on its way (a checkout named with a space) reaches the
    script. ValueError if the word would still need quoting."""
    import hashlib
    import re
    import shutil
    run_dir = Path(run_dir).resolve()
    p = Path(p).resolve()
    if not p.is_relative_to(run_dir):
        tag = hashlib.sha1(str(p.parent).encode()).hexdigest()[:8]
        dst = run_dir / "inputs" / f"{tag}_{re.sub(r'[^A-Za-z0-9_.-]', '_', p.name)}"
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(p, dst)
        p = dst
    s = p.relative_to(run_dir).as_posix()
    if re.search(r"[\s\"';#]", s):
        raise ValueError(f"path '{s}' in {run_dir} has a character a tool's script cannot take unquoted")
    return s
