"""The rated load (max_capacitance) of each cell, by the rule stated in
cells.py: a bisection on the output load in one ngspice session at the
rating corner, on the extracted cell, with the characteriser's circuits and
point lines.  ngspice walks the bisection; Python judges every step again
from the printed figures and fails when the two disagree."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..tools import ToolError
from .cells import RATED_SLEW_NS, CharCell, arcs
from .corners import Corner
from .run import run_session
from .spice import Point, arc_session, measures, point, point_lines, state_name
from .tables import edge_figures

TOLERANCE = 0.002       # the bisection ends with the bracket's ends within 0.2 %
RESOLUTION_PF = 1e-4    # the rated load is rounded down to 0.1 fF
AGREE = 1e-4            # a printed load against the bisection's (ngspice prints 6 digits)


def steps(lo_pf: float, hi_pf: float) -> int:
    """Halvings (geometric) that take hi/lo to within TOLERANCE."""
    if not 0 < lo_pf < hi_pf:
        raise ToolError(f"rating bracket {lo_pf} to {hi_pf} pF is not a bracket")
    return max(1, math.ceil(math.log2(math.log(hi_pf / lo_pf) / math.log1p(TOLERANCE))))


def within(rise_ns: float, fall_ns: float) -> bool:
    """The rule's limit: the worse of the two slews."""
    return max(rise_ns, fall_ns) <= RATED_SLEW_NS


@dataclass(frozen=True)
class Step:
    load_pf: float
    rise_ns: float      # 20-80 % slew of the output's rise
    fall_ns: float

    @property
    def ok(self) -> bool:
        return within(self.rise_ns, self.fall_ns)


def judge(name: str, lo_pf: float, hi_pf: float, found: list[Step]) -> tuple[float, float]:
    """Walk the bisection again from its printed steps (the bracket's two
    ends, then each middle); return the final bracket."""
    n = steps(lo_pf, hi_pf)
    if len(found) != n + 2:
        raise ToolError(f"{name}: {len(found)} rating steps, not {n + 2}")
    a, b = found[0], found[1]
    for s, want in ((a, lo_pf), (b, hi_pf)):
        if abs(s.load_pf / want - 1) > AGREE:
            raise ToolError(f"{name}: a bracket end was simulated at {s.load_pf:g} pF, not {want:g} pF")
    if not a.ok:
        raise ToolError(f"{name}: the output slew is {max(a.rise_ns, a.fall_ns):g} ns, past "
                        f"{RATED_SLEW_NS:g} ns, already at {lo_pf:g} pF: lower the rating bracket")
    if b.ok:
        raise ToolError(f"{name}: the output slew is {max(b.rise_ns, b.fall_ns):g} ns, within "
                        f"{RATED_SLEW_NS:g} ns, still at {hi_pf:g} pF: raise the rating bracket")
    lo, hi = a.load_pf, b.load_pf
    for k, s in enumerate(found[2:], 1):
        mid = math.sqrt(lo * hi)
        if abs(s.load_pf / mid - 1) > AGREE:
            raise ToolError(f"{name}: bisection step {k} simulated {s.load_pf:g} pF, "
                            f"not the middle {mid:g} pF")
        if s.ok:
            lo = s.load_pf
        else:
            hi = s.load_pf
    if hi / lo > 1 + TOLERANCE:
        raise ToolError(f"{name}: the bracket ends at {lo:g} to {hi:g} pF, wider than {TOLERANCE:.1%}")
    return lo, hi


def rated_pf(lo_pf: float) -> float:
    """The passing end of the final bracket, rounded down to RESOLUTION_PF."""
    return round(math.floor(lo_pf / RESOLUTION_PF + 1e-9) * RESOLUTION_PF, 6)


def _points(cell: CharCell, arc, n: int) -> list[Point]:
    """Every step's point: windows long enough for the bracket's greatest load."""
    return [point(cell, arc, RATED_SLEW_NS, cell.rating_bracket_pf[1], tag=f"rate{k}")
            for k in range(n + 2)]


def _decision(limit_ps: float) -> list[str]:
    return ["let wsl = vsa",
            "if vsb > wsl", "let wsl = vsb", "end",
            f"if wsl > {limit_ps:.6g}", 'set hi = "$&cl"', "else", 'set lo = "$&cl"', "end"]


def control(cell: CharCell, corner: Corner, k: int, arc, file: str) -> tuple[list[str], list[str]]:
    """Control lines and printed names of one arc's bisection (loads in F)."""
    lo, hi = cell.rating_bracket_pf
    n = steps(lo, hi)
    c = [f"* {cell.name}: rating, {arc.related} to {arc.output}, side {state_name(dict(arc.side))}",
         f"source {file}", f"set lo = {lo * 1e-12:.6g}", f"set hi = {hi * 1e-12:.6g}"]
    names = []
    for m, p in enumerate(_points(cell, arc, n)):
        c.append("let cl = " + ("$lo" if m == 0 else "$hi" if m == 1 else "sqrt($lo * $hi)"))
        show = ["let clp = cl * 1e12", f'echo "{p.key}.load_pf = $&clp"']
        c += point_lines(corner, p, load="$&cl", guess="osl" if m > 0 else None,
                         then=show + (_decision(RATED_SLEW_NS * 1e3) if m >= 2 else []))
        names += [f"{p.key}.{x}" for x in measures(cell, p)] + [f"{p.key}.load_pf"]
    return c, names


def write(cells: list[CharCell], corner: Corner, kit: Path, netlists: dict[str, Path],
          rundir: Path) -> tuple[Path, list[str]]:
    """The rating session of the cells with logic: its deck and printed names."""
    return arc_session(cells, corner, kit, netlists, rundir,
                       f"jetclock rating session, corner {corner.name}",
                       lambda cell, arc, k, f: control(cell, corner, k, arc, f))


def rate(cells: list[CharCell], corner: Corner, kit: Path, netlists: dict[str, Path],
         rundir: Path) -> dict[str, float]:
    """The rated load (pF) of each cell with logic: the least over its arcs
    (a latch's opening edge among them)."""
    comb = [c for c in cells if c.timed]
    if not comb:
        return {}
    deck, names = write(comb, corner, kit, netlists, rundir)
    v = run_session(deck, names, kit, f"rating at {corner.name}")
    return {cell.name: rated_pf(min(bracket(cell, corner, arc, v)[0] for arc in arcs(cell)))
            for cell in comb}


def bracket(cell: CharCell, corner: Corner, arc, v: dict[str, float]) -> tuple[float, float]:
    """The final bracket (pF) of one arc from the session's figures."""
    lo, hi = cell.rating_bracket_pf
    found = []
    for p in _points(cell, arc, steps(lo, hi)):
        rise = edge_figures(p, "rise", v, corner.vdd)[1]
        fall = edge_figures(p, "fall", v, corner.vdd)[1]
        found.append(Step(v[f"{p.key}.load_pf"], rise, fall))
    side = f", side {state_name(dict(arc.side))}" if arc.side else ""
    return judge(f"{cell.name} {arc.related} to {arc.output}{side}", lo, hi, found)
