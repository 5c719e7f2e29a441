"""A small Liberty syntax reader: groups, simple and complex attributes.

Liberty is `name (args) { ... }` groups holding `name : value ;` and
`name (args) ;` statements, with C comments and `\\` line continuations.
This reads the syntax only; meaning is given in reader.py.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import ObrinError
from ..files import NotText, decode_text


class LibertyError(ObrinError):
    pass


@dataclass
class Group:
    kind: str                 # e.g. library, cell, pin, timing, cell_rise
    args: list                # the names in (...)
    line: int
    attrs: dict = field(default_factory=dict)     # simple: name -> str
    complex: dict = field(default_factory=dict)   # complex: name -> list of arg lists
    groups: list = field(default_factory=list)
    attr_lines: dict = field(default_factory=dict)     # simple: name -> line of its last statement
    complex_lines: dict = field(default_factory=dict)  # complex: name -> per statement, each arg's line
    twice: list = field(default_factory=list)          # (name, first line, line): a simple attribute given again

    def line_of(self, name: str) -> int:
        """Line of attribute `name` (simple or complex), else of the group."""
        if name in self.attr_lines:
            return self.attr_lines[name]
        if name in self.complex_lines:
            return self.complex_lines[name][0][0] if self.complex_lines[name][0] else self.line
        return self.line

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, kind: str) -> list:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, name: str | None = None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]
        return found[0] if found else None


_TOKEN = re.compile(r"""
    (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<cont>\\\s*\n)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
  | (?P<nl>\n)
  | (?P<space>[ \t\r\f\v]+)
""", re.S | re.X)


def _tokens(text: str, where: str):
    line = 1
    pos = 0
    out = []
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if m is None:
            raise LibertyError(f"{where}:{line}: cannot read '{text[pos:pos + 20]}'")
        kind = m.lastgroup
        tok = m.group()
        if kind in ("string", "punct", "word"):
            out.append((kind, tok, line))
        elif kind == "nl":
            out.append(("nl", "\n", line))
        line += tok.count("\n")
        pos = m.end()
    return out


def _unquote(tok: tuple) -> str:
    kind, text, _ = tok
    return text[1:-1] if kind == "string" else text


def parse_text(text: str, where: str = "<liberty>") -> Group:
    toks = _tokens(text, where)
    pos = 0

    def skip_nl():
        nonlocal pos
        while pos < len(toks) and toks[pos][0] == "nl":
            pos += 1

    def expect(text_, after):
        nonlocal pos
        skip_nl()
        if pos >= len(toks) or toks[pos][1] != text_:
            got = toks[pos][1] if pos < len(toks) else "end of file"
            line = toks[pos][2] if pos < len(toks) else toks[-1][2]
            raise LibertyError(f"{where}:{line}: expected '{text_}' after {after}, found '{got}'")
        pos += 1

    def args_list(after, lines=None):
        nonlocal pos
        expect("(", after)
        args = []
        while True:
            skip_nl()
            if pos >= len(toks):
                raise LibertyError(f"{where}:{last_line}: file ends inside the arguments of {after}")
            kind, text_, line = toks[pos]
            if text_ == ")":
                pos += 1
                return args
            if text_ == ",":
                pos += 1
                continue
            # a bus range, pin(A_ADDR[9:0]): the ':' inside brackets joins one name
            if (text_ == ":" and args and "[" in args[-1] and "]" not in args[-1]
                    and pos + 1 < len(toks) and toks[pos + 1][0] == "word"):
                args[-1] += ":" + toks[pos + 1][1]
                pos += 2
                continue
            if kind not in ("word", "string"):
                raise LibertyError(f"{where}:{line}: '{text_}' inside the arguments of {after}")
            args.append(_unquote(toks[pos]))
            if lines is not None:
                lines.append(line)
            pos += 1

    def body(group: Group):
        nonlocal pos
        while True:
            skip_nl()
            if pos >= len(toks):
                raise LibertyError(f"{where}:{last_line}: file ends inside {group.kind} ({group.name}) "
                                   f"opened at line {group.line}")
            kind, text_, line = toks[pos]
            if text_ == "}":
                pos += 1
                return
            if text_ == ";":
                pos += 1
                continue
            if kind != "word":
                raise LibertyError(f"{where}:{line}: expected an attribute or group name, "
                                   f"found '{text_}'")
            name = text_
            pos += 1
            skip_nl()
            nxt = toks[pos][1] if pos < len(toks) else ""
            if nxt == ":":
                pos += 1
                skip_nl()
                # a simple value runs to ';' or, where the ';' is left out, to the line end
                parts = []
                while pos < len(toks) and toks[pos][1] not in (";", "}") and toks[pos][0] != "nl":
                    parts.append(_unquote(toks[pos]))
                    pos += 1
                if not parts:
                    raise LibertyError(f"{where}:{line}: attribute '{name}' has no value")
                if name in group.attrs:
                    group.twice.append((name, group.attr_lines[name], line))
                group.attrs[name] = " ".join(parts)
                group.attr_lines[name] = line
            elif nxt == "(":
                arg_lines = []
                args = args_list(f"'{name}' at line {line}", arg_lines)
                skip_nl()
                if pos < len(toks) and toks[pos][1] == "{":
                    pos += 1
                    child = Group(name, args, line)
                    body(child)
                    group.groups.append(child)
                else:
                    group.complex.setdefault(name, []).append(args)
                    group.complex_lines.setdefault(name, []).append(arg_lines or [line])
            else:
                raise LibertyError(f"{where}:{line}: '{name}' is followed by '{nxt}', "
                                   f"not ':' or '('")

    last_line = max(1, text.count("\n") + (0 if text.endswith("\n") else 1))
    skip_nl()
    if pos >= len(toks) or toks[pos][1] != "library":
        line = toks[pos][2] if pos < len(toks) else 1
        raise LibertyError(f"{where}:{line}: does not start with a library group")
    line = toks[pos][2]
    pos += 1
    root = Group("library", args_list("library"), line)
    expect("{", "library (...)")
    body(root)
    skip_nl()
    if pos < len(toks):
        raise LibertyError(f"{where}:{toks[pos][2]}: text after the library group closes")
    return root


def read_text(path: Path, where: str) -> str:
    """A Liberty file's text, or an error at the line of the first byte that
    is not text (line 1 for a file that is not text at all)."""
    try:
        return decode_text(path.read_bytes(), "Liberty")
    except NotText as e:
        raise LibertyError(f"{where}:{e.line}: {e.why}") from None


@lru_cache(maxsize=8)
def _parse_cached(path: str, where: str, mtime_ns: int, size: int) -> Group:
    return parse_text(read_text(Path(path), where), where)


def parse_file(path) -> Group:
    """Parse a Liberty file (cached while the file is unchanged); errors name
    the file as it was given."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}:1: Liberty file not found")
    st = path.stat()
    return _parse_cached(str(path.resolve()), str(path), st.st_mtime_ns, st.st_size)
