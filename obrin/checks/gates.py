"""Gates: a value against its reference within a relative limit or an
absolute floor (whichever is larger), or within an absolute limit alone.
A failed gate names every item outside its tolerance with both values."""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import ObrinError


class GateError(ObrinError):
    pass


@dataclass
class GateRow:
    item: str
    value: float
    ref: float
    tol: float
    why: str = ""      # the value or reference could not be measured: why

    @property
    def err(self) -> float:
        return self.value - self.ref

    @property
    def ok(self) -> bool:
        # NaN (a value not measured) fails: abs(nan) <= tol is False
        return not self.why and abs(self.err) <= self.tol

    @property
    def ratio(self) -> float:
        """|error| / tolerance; infinite where not measured or no tolerance."""
        r = abs(self.err) / self.tol if self.tol else float("inf")
        return float("inf") if self.why or r != r else r


@dataclass
class Gate:
    name: str
    unit: str = ""
    scale: float = 1.0
    rows: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return all(r.ok for r in self.rows)

    @property
    def failures(self) -> list:
        return [r for r in self.rows if not r.ok]

    def worst(self) -> GateRow:
        return max(self.rows, key=lambda r: r.ratio)

    def describe(self, row: GateRow) -> str:
        s, u = self.scale, self.unit
        if row.why:
            return f"{row.item}: not measured ({row.why})"
        return (f"{row.item}: {row.value * s:.4g} {u} vs {row.ref * s:.4g} {u} "
                f"(error {row.err * s:+.4g} {u}, tolerance {row.tol * s:.4g} {u})")

    def check(self) -> "Gate":
        if not self.rows:
            raise GateError(f"gate {self.name}: nothing to check")
        bad = self.failures
        if bad:
            raise GateError(f"gate {self.name} failed on {len(bad)} of {len(self.rows)}:\n  "
                            + "\n  ".join(self.describe(r) for r in bad))
        return self


def tolerance(ref: float, rel: float, abs_: float) -> float:
    return max(rel * abs(ref), abs_)


def rel_abs_gate(name: str, values: dict, refs: dict, rel: float, abs_: float,
                 unit: str = "", scale: float = 1.0) -> Gate:
    """Each value within max(rel * |ref|, abs_) of its reference."""
    g = Gate(name, unit, scale)
    for item, ref in refs.items():
        if item not in values:
            raise GateError(f"gate {name}: no value for {item}")
        g.rows.append(GateRow(str(item), values[item], ref, tolerance(ref, rel, abs_)))
    return g


def abs_gate(name: str, values: dict, refs: dict, tol: float, unit: str = "",
             scale: float = 1.0) -> Gate:
    return rel_abs_gate(name, values, refs, 0.0, tol, unit, scale)
