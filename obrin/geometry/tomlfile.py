"""TOML input with errors that name the file, the line and the value."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

from .. import ObrinError


class InputError(ObrinError):
    pass


class TomlDoc:
    """A parsed TOML file that remembers on which line each key was written."""

    def __init__(self, path: Path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as e:
            raise InputError(f"{self.path}: cannot read ({e.strerror})") from None
        try:
            self.data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as e:
            raise InputError(f"{self.path}: {e}") from None
        self.lines = self._key_lines(text)

    @staticmethod
    def _key_lines(text: str) -> dict:
        lines, table = {}, ()
        for no, line in enumerate(text.splitlines(), 1):
            s = line.split("#", 1)[0].strip()
            m = re.match(r"^\[\[?\s*([^\]]+?)\s*\]\]?$", s)
            if m:
                table = tuple(p.strip().strip('"') for p in m.group(1).split("."))
                lines.setdefault(table, no)
                continue
            m = re.match(r'^("?[\w\-]+"?)\s*=', s)
            if m:
                key = table + (m.group(1).strip('"'),)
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
        for k in keys:
            if not isinstance(node, dict) or k not in node:
                if default is not ...:
                    return default
                raise InputError(f"{self.where(*keys)}: missing key {'.'.join(keys)}")
            node = node[k]
        if kind is float and isinstance(node, int) and not isinstance(node, bool):
            node = float(node)
        if kind is not None and not isinstance(node, kind) or isinstance(node, bool) and kind in (int, float):
            raise self.error(keys, node, f"expected {getattr(kind, '__name__', kind)}")
        if check is not None and not check(node):
            raise self.error(keys, node, why or "value out of range")
        return node
