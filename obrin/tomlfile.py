"""TOML input with errors that name the file, the line and the value."""
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

from . import ObrinError
from .files import NotText, decode_text


class InputError(ObrinError):
    pass


MAX_BYTES = 1 << 20     # a case is a few kB: anything past 1 MiB is the wrong file


class TomlDoc:
    """A parsed TOML file that remembers on which line each key was written."""

    def __init__(self, path: Path):
        self.path = Path(path)
        text = self._read_text()
        try:
            self.data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as e:
            raise self._syntax_error(text, str(e)) from None
        self.lines = self._key_lines(text)

    def _read_text(self) -> str:
        """The file as text, or an error at the line of the first byte that is
        not text (line 1 for a file that is not text at all)."""
        import stat as st_
        try:
            st = self.path.stat()
            # a FIFO would hang the read and a device (/dev/zero) never end it
            if not st_.S_ISREG(st.st_mode):
                kind = ("a FIFO" if st_.S_ISFIFO(st.st_mode) else "a device" if
                        st_.S_ISCHR(st.st_mode) or st_.S_ISBLK(st.st_mode) else "a socket"
                        if st_.S_ISSOCK(st.st_mode) else "not a file")
                raise InputError(f"{self.path}:1: {kind}, not a regular file: not a case file")
            size = st.st_size
            if size > MAX_BYTES:
                raise InputError(f"{self.path}:1: {size} bytes: not a case file (a case is a few "
                                 f"kB of TOML; at most {MAX_BYTES} bytes are read)")
            with open(self.path, "rb") as f:
                raw = f.read(MAX_BYTES + 1)     # bounded, whatever the size said
            if len(raw) > MAX_BYTES:
                raise InputError(f"{self.path}:1: more than {MAX_BYTES} bytes: not a case file")
        except OSError as e:
            raise InputError(f"{self.path}:1: cannot read ({e.strerror})") from None
        try:
            return decode_text(raw, "TOML")
        except NotText as e:
            raise InputError(f"{self.path}:{e.line}: {e.why}") from None

    def _syntax_error(self, text: str, msg: str) -> InputError:
        """A TOML syntax error as file:line: message: 'the text of that line'."""
        lines = text.splitlines() or [""]
        m = re.search(r"\(at line (\d+), column \d+\)", msg)
        no = int(m.group(1)) if m else len(lines)
        no = min(max(no, 1), len(lines))
        why = re.sub(r"\s*\(at (line \d+, column \d+|end of document)\)", "", msg)
        return InputError(f"{self.path}:{no}: TOML syntax error: {why}: '{lines[no - 1].strip()}'")

    @staticmethod
    def _split_key(key: str) -> tuple:
        return tuple(p.strip().strip('"').strip("'") for p in key.split("."))

    @classmethod
    def _key_lines(cls, text: str) -> dict:
        lines, table = {}, ()
        for no, line in enumerate(text.splitlines(), 1):
            s = line.split("#", 1)[0].strip()
            m = re.match(r"^\[\[?\s*([^\]]+?)\s*\]\]?$", s)
            if m:
                table = cls._split_key(m.group(1))
                lines.setdefault(table, no)
                continue
            m = re.match(r'^([\w\-"\'. ]+?)\s*=', s)
            if m:
                key = table + cls._split_key(m.group(1))
                for i in range(len(table) + 1, len(key)):   # dotted keys open their tables here
                    lines.setdefault(key[:i], no)
                lines.setdefault(key, no)
                # inline tables: remember their keys on this line too
                for k in re.findall(r"[{,]\s*([\w\-]+)\s*=", s):
                    lines.setdefault(key + (k,), no)
        return lines

    def where(self, *keys) -> str:
        keys = tuple(keys)
        while keys and keys not in self.lines:
            keys = keys[:-1]
        return f"{self.path}:{self.lines.get(keys, 1)}"

    def error(self, keys, value, why: str) -> InputError:
        return InputError(f"{self.where(*keys)}: {'.'.join(keys)} = {value!r}: {why}")

    def get(self, *keys, kind=None, default=..., check=None, why=""):
        node = self.data
        for i, k in enumerate(keys):
            if not isinstance(node, dict):
                raise self.error(keys[:i], node, f"expected a table holding '{k}'")
            if k not in node:
                if default is not ...:
                    return default
                raise InputError(f"{self.where(*keys)}: missing key {'.'.join(keys)}")
            node = node[k]
        if kind is float and isinstance(node, int) and not isinstance(node, bool):
            node = float(node)
        if kind is not None and not isinstance(node, kind) or isinstance(node, bool) and kind in (int, float):
            raise self.error(keys, node, f"expected {getattr(kind, '__name__', kind)}")
        if isinstance(node, float) and not math.isfinite(node):
            raise self.error(keys, node, "not a finite number")
        if check is not None and not check(node):
            raise self.error(keys, node, (why(node) if callable(why) else why) or "value out of range")
        return node

    def check_keys(self, allowed: dict) -> None:
        """Every table and key in the file is one `allowed` names ({table: keys});
        a table mapped to None may hold any keys (checked by the caller)."""
        for table, body in self.data.items():
            if table not in allowed:
                raise self.error((table,), body, f"unknown table (one of {', '.join(allowed)})")
            if not isinstance(body, dict):
                raise self.error((table,), body, "expected a table")
            keys = allowed[table]
            if keys is None:
                continue
            for k in body:
                if k not in keys:
                    raise self.error((table, k), body[k], f"unknown key in [{table}] (one of {', '.join(keys)})")
