"""The three-moment pi model of a net's driving-point admittance (O'Brien and Savarino).

A pi of near C c1, series r and far C c2 has

    Y(s) = s c1 + s c2 / (1 + s r c2) = s (c1 + c2) - s^2 r c2^2 + s^3 r^2 c2^3 - ...

so matching y1, y2, y3 of the net gives

    c2 = y2^2 / y3,   r = -y3^2 / y2^3,   c1 = y1 - c2.

A uniform open RC line (total R, C) has y2 = -R C^2/3, y3 = 2 R^2 C^3/15,
hence c1 = C/6, r = 12 R/25, c2 = 5 C/6.

Degenerate case, decided here: when |y2| <= t_floor * y1 (the resistive
shielding time y2/y1 is below t_floor, default one attosecond) the net is
purely capacitive as seen from its driver and the pi is a lumped C:
c1 = y1, r = 0, c2 = 0.  Signs that no RC network can give (y2 > 0, y3 <= 0
with y2 < 0, or c1 clearly negative) raise ObrinError naming the net.
"""
from __future__ import annotations

from dataclasses import dataclass

from obrin import ObrinError

T_FLOOR = 1e-18


@dataclass(frozen=True)
class PiModel:
    c1: float   # near C, at the driver
    r: float
    c2: float   # far C, behind r

    @property
    def c_near(self) -> float:
        return self.c1

    @property
    def c_far(self) -> float:
        return self.c2

    @property
    def r_pi(self) -> float:
        return self.r

    @property
    def lumped(self) -> bool:
        return self.r == 0 or self.c2 == 0

    @property
    def total_c(self) -> float:
        return self.c1 + self.c2


def pi_moments(c1: float, r: float, c2: float) -> tuple:
    """(y1, y2, y3) of a pi."""
    return c1 + c2, -r * c2 ** 2, r ** 2 * c2 ** 3


def pi_model(y1: float, y2: float, y3: float, net: str = "", t_floor: float = T_FLOOR) -> PiModel:
    """Pi matching y1..y3; lumped C when the net shows no resistive shielding."""
    where = f"net {net}" if net else "net"
    if not y1 >= 0:
        raise ObrinError(f"{where}: total capacitance y1 = {y1:.6g} F is negative")
    if abs(y2) <= t_floor * y1:
        return PiModel(c1=float(y1), r=0.0, c2=0.0)
    if y2 > 0:
        raise ObrinError(f"{where}: admittance moment y2 = {y2:.6g} is positive; "
                         f"no RC net gives that")
    if not y3 > 0:
        raise ObrinError(f"{where}: admittance moment y3 = {y3:.6g} is not positive "
                         f"while y2 = {y2:.6g}; the pi is undefined")
    c2 = y2 * y2 / y3
    r = -y3 * y3 / y2 ** 3
    c1 = y1 - c2
    if c1 < 0:
        if c1 < -1e-9 * y1:
            raise ObrinError(f"{where}: pi near capacitance c1 = {c1:.6g} F is negative "
                             f"(y1={y1:.6g}, y2={y2:.6g}, y3={y3:.6g})")
        c1 = 0.0    # round-off below a part per billion of the total
    return PiModel(c1=float(c1), r=float(r), c2=float(c2))


def check_pi(net_name: str, pi, y, rel: float = 1e-3, t_floor: float = T_FLOOR) -> None:
    """Raise ObrinError when the pi does not give back the net's y1, y2, y3 within rel.

    An exchanged c1/c2 keeps y1 but moves y2 and y3, so it is caught here.
    Near zero (a lumped net) the comparison floor is t_floor * y1 for y2 and
    t_floor^2 * y1 for y3.
    """
    if not isinstance(pi, PiModel):
        pi = PiModel(*pi)
    y1, y2, y3 = (float(v) for v in y[:3])
    got = pi_moments(pi.c1, pi.r, pi.c2)
    floors = (0.0, t_floor * abs(y1), t_floor ** 2 * abs(y1))
    for k, (want, have, floor) in enumerate(zip((y1, y2, y3), got, floors), start=1):
        scale = max(abs(want), floor)
        err = abs(have - want)
        if err > rel * scale or (scale == 0 and err > 0):
            off = err / scale if scale else float("inf")
            raise ObrinError(
                f"net {net_name}: pi model (c1={pi.c1:.6g} F, r={pi.r:.6g} ohm, "
                f"c2={pi.c2:.6g} F) gives y{k} = {have:.6g} but the net has y{k} = {want:.6g}: "
                f"off by {off:.3%}, tolerance {rel:.3%}")
