"""python -m jetclock setup: a second simulation of jc_dlat_x1's setup of D
rising against GATE falling (architecture, section 10, Step), one run of
benches/study/dlat_setup.sp a trial, judged by the characteriser's rule
(jetclock/char/cells.py, constraints of a latch).

A point is named as the characteriser names it: cIrJ, I the index of D's
slew and J of GATE's in CONSTRAINT_SLEWS_NS.  Three verdicts of each trial:
full, the characteriser's rule on the whole run; capture, its capture band
alone on the whole run; window, its rule on the figures read at the end of
the characteriser's own window (the deck's char_ figures)."""

import math
from dataclasses import dataclass
from pathlib import Path

from .char.cells import CELLS, CONSTRAINT_SLEWS_NS, LOAD_MIN_PF
from .char.corners import read_corners
from .char.latch import Bisection, captured, pushed_out
from .char.liberty import table
from .char.lookup import arc_tables, load
from .study import study
from .tools import ROOT, ToolError

CELL = "jc_dlat_x1"
BENCH = "dlat_setup"
RULES = ("full", "capture", "window")
FIGURES = ("setup_ps", "relaxed_ps", "delay_ps", "q_end_v", "char_delay_ps", "char_q_end_v",
           "m_gate_low_v", "m_char_end_v", "m_end_v", "gb_lag_ps", "m_half_ps", "gate_at_m_half_v")
SWEEP_PS = 100.0
RESOLUTION_PS = 1.0
TMAX_PS = 1.0
SAME = 1e-5             # ngspice's echo keeps six digits


@dataclass(frozen=True)
class Trial:
    x_ps: float
    delay_ps: float         # D's 50 % to Q's last rising 50 %, whole run
    q_end_v: float
    char_delay_ps: float    # the same within the characteriser's window
    char_q_end_v: float
    m_gate_low_v: float     # m when GATE's ramp ends
    m_char_end_v: float
    m_end_v: float
    gb_lag_ps: float        # gb's rising 50 % less GATE's falling 50 %
    m_half_ps: float        # D's 50 % to m's first rising 50 %
    gate_at_m_half_v: float


def point(name: str) -> Bisection:
    """The characteriser's setup, D rising, at cIrJ."""
    try:
        i, j = (int(k) for k in name.removeprefix("c").split("r"))
    except ValueError:
        raise ToolError(f"point {name!r}: not cIrJ") from None
    n = len(CONSTRAINT_SLEWS_NS)
    if not (0 <= i < n and 0 <= j < n):
        raise ToolError(f"point {name}: indices run from 0 to {n - 1}")
    return Bisection(CELLS[CELL], "setup", "rise", i, j)


def relaxed_ps(lib: Path, d_slew_ns: float) -> float:
    """The Liberty's D to Q rise at this D slew and the least load, in ps."""
    slews, loads, rows = arc_tables(load(lib), CELL, "D", "Q")["cell_rise"]
    if d_slew_ns not in slews or loads[0] != LOAD_MIN_PF:
        raise ToolError(f"{lib}: D to Q has no point at {d_slew_ns:g} ns and {LOAD_MIN_PF:g} pF")
    return rows[slews.index(d_slew_ns)][0] * 1e3


def read_trial(v: dict[str, float], x_ps: float, rel_ps: float) -> Trial:
    """A trial from the deck's figures; a missing one, or a deck that did not
    take x or rel, fails."""
    missing = [f for f in FIGURES if f not in v]
    if missing:
        raise ToolError(f"{BENCH}: no {', '.join(missing)}")
    for name, want in (("setup_ps", x_ps), ("relaxed_ps", rel_ps)):
        if abs(v[name] - want) > SAME * max(1.0, abs(want)):
            raise ToolError(f"{BENCH}: printed {name} = {v[name]:g}, set {want:g}")
    return Trial(x_ps, *(v[f] for f in FIGURES[2:]))


def verdicts(t: Trial, vdd: float, rel_ps: float) -> dict[str, bool]:
    cap = captured(t.q_end_v, vdd, vdd)
    return {"full": cap and not pushed_out(t.delay_ps, rel_ps),
            "capture": cap,
            "window": captured(t.char_q_end_v, vdd, vdd) and not pushed_out(t.char_delay_ps, rel_ps)}


def _ps(x: float) -> str:
    return f"{x:.10g}p"


def run_trial(corner: str, b: Bisection, x_ps: float, rel_ps: float, tmax_ps: float,
              root: Path = ROOT) -> Trial:
    params = {"dslew": _ps(b.data_slew_ns * 1e3), "gslew": _ps(b.enable_slew_ns * 1e3),
              "x": _ps(x_ps), "rel": _ps(rel_ps), "tmax": _ps(tmax_ps)}
    return read_trial(study(BENCH, corner, None, root, params=params), x_ps, rel_ps)


def changes(swept: list[tuple[float, bool]]) -> list[tuple[float, float]]:
    """Neighbouring x (in increasing x) whose verdicts differ."""
    s = sorted(swept)
    return [(a, b) for (a, oa), (b, ob) in zip(s, s[1:]) if oa != ob]


def bisect(lo: float, hi: float, ok, resolution: float) -> tuple[float, float]:
    """(failing x, passing x), resolution or less apart, between lo and hi,
    whose verdicts ok(x) differ."""
    a = ok(lo)
    if ok(hi) == a:
        raise ToolError(f"{lo:g} and {hi:g} ps have the same verdict: nothing to bisect")
    while abs(hi - lo) > resolution:
        mid = (lo + hi) / 2
        if ok(mid) == a:
            lo = mid
        else:
            hi = mid
    return (hi, lo) if a else (lo, hi)


def stated(bounds: list[tuple[float, float]], top_passes: bool) -> float | None:
    """As the characteriser states a figure: the passing end of the bracket
    above which every x passes; None when the greatest x fails."""
    rising = [p for f, p in bounds if p > f]
    if not top_passes or not rising:
        return None
    return max(rising)


@dataclass
class Search:
    corner: str
    b: Bisection
    vdd: float
    rel_ps: float
    tmax_ps: float
    root: Path = ROOT
    runner = staticmethod(run_trial)

    def __post_init__(self):
        self.trials: dict[float, Trial] = {}
        self.log = None

    def trial(self, x_ps: float) -> Trial:
        if x_ps not in self.trials:
            t = self.runner(self.corner, self.b, x_ps, self.rel_ps, self.tmax_ps, self.root)
            self.trials[x_ps] = t
            if self.log:
                self.log(f"x {x_ps:.10g} ps: delay {t.delay_ps:.6g} ps, q end {t.q_end_v:.4g} V, "
                         f"{verdicts(t, self.vdd, self.rel_ps)}")
        return self.trials[x_ps]

    def ok(self, rule: str):
        return lambda x: verdicts(self.trial(x), self.vdd, self.rel_ps)[rule]

    def sweep(self, lo: float, hi: float, step: float) -> list[float]:
        n = math.floor((hi - lo) / step + 1e-9)
        xs = [lo + k * step for k in range(n + 1)]
        if xs[-1] < hi:
            xs.append(hi)
        for x in xs:
            self.trial(x)
        return xs

    def boundaries(self, xs: list[float], rule: str, resolution: float) -> list[tuple[float, float]]:
        """Each change of the rule's verdict along xs, bisected."""
        ok = self.ok(rule)
        return [bisect(a, b, ok, resolution) for a, b in changes([(x, ok(x)) for x in xs])]


def search(corner_name: str, name: str, lib: Path | None = None, step_ps: float = SWEEP_PS,
           resolution_ps: float = RESOLUTION_PS, tmax_ps: float = TMAX_PS,
           bracket: tuple[float, float] | None = None, root: Path = ROOT, runner=None,
           log=None) -> tuple[Search, list[float], dict[str, list[tuple[float, float]]]]:
    """The trials, the swept x and each rule's bisected boundaries at one
    point: over the characteriser's bracket in steps of step_ps, or over
    bracket (its two ends only)."""
    corners = read_corners(root / "signoff" / "jetclock.limits.toml")
    if corner_name not in corners:
        raise ToolError(f"unknown corner {corner_name}; the locked corners are {', '.join(corners)}")
    b = point(name)
    lib = lib or root / "liberty" / f"jc_{corner_name}.lib"
    s = Search(corner_name, b, corners[corner_name].vdd, relaxed_ps(lib, b.data_slew_ns), tmax_ps,
               root)
    if runner is not None:
        s.runner = runner
    s.log = log
    lo, hi = bracket or b.ends_ps
    xs = [lo, hi] if bracket else s.sweep(lo, hi, step_ps)
    return s, xs, {r: s.boundaries(xs, r, resolution_ps) for r in RULES}


def report(s: Search, xs: list[float], bounds: dict[str, list[tuple[float, float]]],
           lib_ps: float | None) -> list[str]:
    """Each trial in increasing x, then each rule's boundaries and figure."""
    head = f"{BENCH} {s.corner} {s.b.key.split('.')[-1]}"
    out = [f"{head}: relaxed_ps = {s.rel_ps:.6g}", f"{head}: tmax_ps = {s.tmax_ps:g}"]
    swept = set(xs)
    for x in sorted(s.trials):
        t = s.trials[x]
        v = verdicts(t, s.vdd, s.rel_ps)
        out.append(f"{head}: x {x:.10g} ps{'' if x in swept else ' (bisection)'}: "
                   f"delay {t.delay_ps:.6g} ps, q end {t.q_end_v:.4g} V; window delay "
                   f"{t.char_delay_ps:.6g} ps, q end {t.char_q_end_v:.4g} V; m {t.m_gate_low_v:.4g} "
                   f"{t.m_char_end_v:.4g} {t.m_end_v:.4g} V; gb lag {t.gb_lag_ps:.4g} ps; m half "
                   f"{t.m_half_ps:.6g} ps at GATE {t.gate_at_m_half_v:.4g} V; "
                   + ", ".join(f"{r} {'pass' if v[r] else 'fail'}" for r in RULES))
    top = max(xs)
    for r in RULES:
        for f, p in bounds[r]:
            out.append(f"{head}: {r} changes between {f:.10g} ps (fail) and {p:.10g} ps (pass)")
        out.append(f"{head}: {r}_changes_n = {len(bounds[r])}")
        fig = stated(bounds[r], verdicts(s.trials[top], s.vdd, s.rel_ps)[r])
        if fig is not None:
            out.append(f"{head}: {r}_setup_rise_ps = {fig:.10g}")
    if lib_ps is not None:
        out.append(f"{head}: liberty_setup_rise_ps = {lib_ps:.6g}")
    return out


def liberty_setup_ps(lib: Path, b: Bisection) -> float:
    """The Liberty's setup_falling rise_constraint at the point, in ps."""
    g = load(lib).find("cell", CELL)
    pins = g[0].find("pin", "D") if len(g) == 1 else []
    timings = [t for p in pins for t in p.find("timing")
               if t.attrs.get("timing_type") == "setup_falling"]
    groups = [c for t in timings for c in t.find("rise_constraint")]
    if len(groups) != 1:
        raise ToolError(f"{lib}: {CELL} has {len(groups)} setup_falling rise_constraint tables, not 1")
    i1, i2, rows = table(groups[0])
    if i1[b.i] != b.data_slew_ns or i2[b.j] != b.enable_slew_ns:
        raise ToolError(f"{lib}: the setup table's indices are not the characteriser's")
    return rows[b.i][b.j] * 1e3

