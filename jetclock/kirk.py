"""The rise delay of a BiCMOS pull-up under high injection (the Kirk effect):
*New BiCMOS Driver Circuit with Improved Analytical Delay Model*, chapter 4,
equations (4.1) and (4.13) to (4.23).  SI units throughout."""

import math
from dataclasses import dataclass, fields

from .tools import ToolError

A_EMPIRICAL = 0.5   # the thesis's baseline for the constant A of (4.1), section 4.3


@dataclass(frozen=True)
class Params:
    beta_f: float    # forward current gain
    i_kf: float      # A, knee current
    tau_f: float     # s, forward transit time
    c_c: float       # F, collector-base capacitance
    c_cs: float      # F, collector-substrate capacitance
    r_c: float       # ohm, collector resistance
    i_ds: float      # A, the pre-driver's drain current into the base
    vbe_on: float    # V, turn-on base-emitter voltage
    c_1: float       # F, the base node's capacitance, charged before turn-on

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise ToolError(f"Kirk model: parameter {f.name} = {v!r} is not a positive number")


# bench figure -> (parameter, scale to SI)
FIGURES = {
    "beta_f": ("beta_f", 1.0),
    "ikf_ma": ("i_kf", 1e-3),
    "tau_f_ps": ("tau_f", 1e-12),
    "c_c_ff": ("c_c", 1e-15),
    "c_cs_ff": ("c_cs", 1e-15),
    "r_c_ohm": ("r_c", 1.0),
    "i_ds_ma": ("i_ds", 1e-3),
    "vbe_on_v": ("vbe_on", 1.0),
    "c_1_ff": ("c_1", 1e-15),
}


def from_figures(figures: dict[str, float]) -> Params:
    """Params from the parameter benches' `name = value` figures; a missing one fails."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ToolError(f"Kirk model: the benches printed no {', '.join(missing)}")
    return Params(**{p: figures[name] * scale for name, (p, scale) in FIGURES.items()})


def _load(c_l: float, v_s: float) -> None:
    for name, v in (("load", c_l), ("swing V_S", v_s)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ToolError(f"Kirk model: {name} = {v!r} is not a positive number")


def beta_f_prime(p: Params, c_l: float) -> float:
    """(4.5)"""
    return 1.0 / (1.0 / p.beta_f + p.c_c / (p.c_cs + c_l))


def tau_f_prime(p: Params) -> float:
    """(4.6)"""
    return p.tau_f + p.r_c * p.c_c


def beta_star(p: Params, c_l: float) -> float:
    """(4.14)"""
    return math.sqrt(p.i_kf * beta_f_prime(p, c_l) / p.i_ds)


def tau_star(p: Params, c_l: float) -> float:
    """(4.15)"""
    return beta_star(p, c_l) * tau_f_prime(p)


def i_c_gp(p: Params) -> float:
    """(4.12): the static collector current under high injection"""
    return math.sqrt(p.i_kf * p.beta_f * p.i_ds)


def i_c_high(p: Params, c_l: float, t: float) -> float:
    """(4.13): the collector current t after the base current steps to I_DS"""
    return beta_star(p, c_l) * p.i_ds * (1.0 - math.exp(-t / tau_star(p, c_l)))


def dv_dt(p: Params, c_l: float, t: float) -> float:
    """(4.16): the output's slope at t"""
    return i_c_high(p, c_l, t) / (p.c_cs + c_l)


def tau_0(p: Params, c_l: float, v_s: float) -> float:
    """(4.18): the load charged by the static high-injection current (4.12)"""
    _load(c_l, v_s)
    return 0.5 * v_s * (p.c_cs + c_l) / i_c_gp(p)


def criterion(p: Params, c_l: float, v_s: float) -> float:
    """tau_0 / tau* (4.21, first line): above 1 the transistor is in high injection"""
    return tau_0(p, c_l, v_s) / tau_star(p, c_l)


def turn_on(p: Params) -> float:
    """V_BE(on) C_1 / I_DS, the first term of (4.1) and (4.23).  (4.22) is
    printed without C_1; the text calls it the same term as in (4.1)."""
    return p.vbe_on * p.c_1 / p.i_ds


def tau_d_exact(p: Params, c_l: float, v_s: float) -> float:
    """(4.17) solved for tau_d, without the turn-on term: the delay that (4.19)
    and (4.20) approximate.  Its right side grows with tau_d from 0."""
    t0, ts = tau_0(p, c_l, v_s), tau_star(p, c_l)
    lo, hi = 0.0, t0 + ts
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if mid - ts * (1.0 - math.exp(-mid / ts)) < t0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def tau_d_high(p: Params, c_l: float, v_s: float) -> float:
    """(4.19), without the turn-on term"""
    t0, ts = tau_0(p, c_l, v_s), tau_star(p, c_l)
    return t0 + ts * (1.0 - math.exp(-t0 / ts))


def tau_d_low(p: Params, c_l: float, v_s: float) -> float:
    """(4.20), without the turn-on term"""
    return math.sqrt(2.0 * tau_star(p, c_l) * tau_0(p, c_l, v_s))


def tau_d(p: Params, c_l: float, v_s: float) -> float:
    """(4.22) where tau_0 > tau*, else (4.23)"""
    body = tau_d_high if criterion(p, c_l, v_s) > 1.0 else tau_d_low
    return turn_on(p) + body(p, c_l, v_s)


def tau_d_empirical(p: Params, c_l: float, v_s: float, a: float = A_EMPIRICAL) -> float:
    """(4.1)"""
    _load(c_l, v_s)
    return turn_on(p) + a * c_l * v_s / i_c_gp(p)
