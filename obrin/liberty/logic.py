"""Liberty's boolean functions (`function`, `when`): evaluated for pin values,
and the unateness of an output in one input (what `timing_sense` says, or
what the format lets a tool take from the function when it is left out)."""
from __future__ import annotations

import itertools
import re

from .. import ObrinError


class LogicError(ObrinError):
    pass


_FN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def eval_function(function: str, values: dict) -> int:
    """Value of a Liberty function (! ' & * | + ^, juxtaposition = AND) for pin values."""
    toks = []
    for name, const, op in _FN_TOKEN.findall(function):
        if name:
            toks.append(("pin", name))
        elif const:
            toks.append(("const", int(const)))
        elif op.strip():
            toks.append(("op", op))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", None)

    def primary():
        nonlocal pos
        kind, v = peek()
        if kind == "op" and v == "!":
            pos += 1
            r = 1 - primary()
        elif kind == "op" and v == "(":
            pos += 1
            r = expr()
            if peek() != ("op", ")"):
                raise LogicError(f"function '{function}': missing ')'")
            pos += 1
        elif kind == "pin":
            if v not in values:
                raise LogicError(f"function '{function}' names pin {v}, not an input")
            pos += 1
            r = values[v]
        elif kind == "const":
            pos += 1
            r = v
        else:
            raise LogicError(f"function '{function}': unexpected '{v}'")
        while peek() == ("op", "'"):
            pos += 1
            r = 1 - r
        return r

    def term():
        nonlocal pos
        r = primary()
        while True:
            kind, v = peek()
            if kind == "op" and v in "&*":
                pos += 1
                r &= primary()
            elif kind in ("pin", "const") or (kind == "op" and v in "(!"):
                r &= primary()
            else:
                return r

    def xor_term():
        nonlocal pos
        r = term()
        while peek() == ("op", "^"):
            pos += 1
            r ^= term()
        return r

    def expr():
        nonlocal pos
        r = xor_term()
        while peek()[0] == "op" and peek()[1] in "|+":
            pos += 1
            r |= xor_term()
        return r

    r = expr()
    if pos != len(toks):
        raise LogicError(f"function '{function}': cannot read from token {toks[pos]}")
    return r


def names_in(function: str) -> list:
    """The pin names a function reads, in order of first use."""
    return list(dict.fromkeys(n for n, _, _ in _FN_TOKEN.findall(function) if n))


def unateness(function: str, pin: str) -> str:
    """positive_unate, negative_unate or non_unate: how the function moves
    with `pin` over every value of the other pins it reads (a pin it does not
    read: non_unate, no edge follows)."""
    others = [n for n in names_in(function) if n != pin]
    if pin not in names_in(function):
        return "non_unate"
    up = down = False
    for vals in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, vals))
        lo, hi = eval_function(function, {**v, pin: 0}), eval_function(function, {**v, pin: 1})
        up |= hi > lo
        down |= hi < lo
    return "non_unate" if up == down else ("positive_unate" if up else "negative_unate")
