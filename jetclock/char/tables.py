"""From the session's figures to a cell's Liberty data (units: ns, pF, pJ, pW)."""

from dataclasses import dataclass, field

from ..tools import ToolError
from .cells import CharCell, arcs
from .corners import Corner
from .spice import CAP_POINT, GUESS_SHARE, STEPS_PER_EDGE, Point, points, state_name, windows

SETTLED = 0.02      # an output is settled within 2 % of VDD of its rail
STEP_AGREE = 1e-6   # a printed step against its edges


@dataclass
class ArcData:
    related: str
    output: str
    sense: str
    tables: dict[str, list[list[float]]]    # cell_rise, cell_fall, rise_transition,
                                            # fall_transition (ns); rise_power, fall_power (pJ)
    timing: str = "combinational"


@dataclass
class CellData:
    cell: CharCell
    leakage: dict[str, float]               # state name -> pW
    when: dict[str, str]                    # state name -> Liberty when
    cap_pf: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall)
    arcs: list[ArcData] = field(default_factory=list)
    constraints: list = field(default_factory=list)          # latch.Constraint
    # an input's own energy (pJ) over the slew index, on edges that move no
    # output: pin -> (rise_power, fall_power, when)
    passive: dict[str, tuple[list[float], list[float], str]] = field(default_factory=dict)

    @property
    def cell_leakage(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage)


def _when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def edge_figures(p: Point, edge: str, v: dict[str, float], vdd: float) -> tuple[float, float]:
    """Delay and slew (ns) of one output edge of a point; an unsettled end, a
    figure that is not positive or a step coarser than the edge allows fails."""
    key = p.key
    end = v[f"{key}.end_{edge}_v"]
    rail = vdd if edge == "rise" else 0.0
    if abs(end - rail) > SETTLED * vdd:
        raise ToolError(f"{key}: output {edge} ends at {end:.4g} V, not settled "
                        f"within {SETTLED:.0%} of {rail} V: the window is too short")
    delay = v[f"{key}.cell_{edge}_ps"] * 1e-3
    slew = v[f"{key}.{edge}_transition_ps"] * 1e-3
    if delay <= 0 or slew <= 0:
        raise ToolError(f"{key}: {edge} delay {delay} ns, slew {slew} ns: not positive")
    step = v[f"{key}.step_ps"] * 1e-3
    if step * STEPS_PER_EDGE * GUESS_SHARE > slew * (1 + STEP_AGREE):
        raise ToolError(f"{key}: a step of {step * 1e3:.4g} ps is coarser than the output's "
                        f"{edge} of {slew * 1e3:.4g} ps allows")
    return delay, slew


def leakage_data(cell: CharCell, v: dict[str, float], states: list[dict[str, int]]) -> CellData:
    leak = {}
    when = {}
    for st in states:
        name = state_name(st)
        leak[name] = v[f"{cell.name}.leak.{name}.power_pw"]
        if st:
            when[name] = _when(st)
    return CellData(cell, leak, when)


def timing_data(d: CellData, corner: Corner, v: dict[str, float]) -> dict[str, dict[str, list[float]]]:
    """The arcs' tables into d; each input's charges (pin -> edge -> fC)."""
    charges: dict[str, dict[str, list[float]]] = {}
    by_pair: dict[tuple[str, str], list] = {}
    for arc in arcs(d.cell):
        by_pair.setdefault((arc.related, arc.output), []).append(arc)
    for group in by_pair.values():
        d.arcs.append(arc_data(d.cell, corner, v, group, d.cell_leakage * 1e-12, charges))
    return charges


def input_caps(d: CellData, corner: Corner, charges: dict[str, dict[str, list[float]]]) -> None:
    """Each input's capacitance: the greatest charge of each edge over VDD."""
    for pin, got in charges.items():
        c_r, c_f = (max(got.get(e, [0.0])) / corner.vdd * 1e-3 for e in ("rise", "fall"))
        if c_r <= 0 or c_f <= 0:
            raise ToolError(f"{d.cell.name}.{pin}: input capacitance {c_r}, {c_f} pF: not positive")
        d.cap_pf[pin] = (c_r, c_f)


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def arc_data(cell: CharCell, corner: Corner, v: dict[str, float], group: list, leak_w: float,
             charges: dict[str, dict[str, list[float]]]) -> ArcData:
    """The tables of one related pin to one output over its side states:
    timing the slowest state's, energy the mean; each edge's charge into the
    related pin at CAP_POINT goes into charges."""
    vdd = corner.vdd
    n, m = len(cell.slew_ns), len(cell.load_pf)
    rel = group[0].related
    per_state = []
    for arc in group:
        t = {k: [[0.0] * m for _ in range(n)] for k in KINDS}
        for p in points(cell, arc):
            for w in windows(p):
                edge = w.out_edge
                delay, slew = edge_figures(p, edge, v, vdd)
                window_s = (w.end_ns - w.start_ns) * 1e-9
                e_fj = vdd * v[f"{p.key}.q_{edge}_fc"] - leak_w * window_s * 1e15
                if edge == "rise":           # the supply charged the load
                    e_fj -= p.load_pf * 1e3 * vdd * vdd
                t[f"cell_{edge}"][p.i][p.j] = delay
                t[f"{edge}_transition"][p.i][p.j] = slew
                t[f"{edge}_power"][p.i][p.j] = e_fj * 1e-3
            if (p.i, p.j) == CAP_POINT:
                for e in dict.fromkeys(w.in_edge for w in windows(p)):
                    charges.setdefault(rel, {}).setdefault(e, []).append(v[f"{p.key}.qin_{e}_fc"])
        per_state.append(t)
    tables = {}
    for k in KINDS:
        if k.endswith("power"):      # energy: the mean over side states
            tables[k] = [[sum(s[k][i][j] for s in per_state) / len(per_state)
                          for j in range(m)] for i in range(n)]
        else:                        # timing: the slowest side state at each point
            tables[k] = [[max(s[k][i][j] for s in per_state) for j in range(m)]
                         for i in range(n)]
    return ArcData(rel, group[0].output, group[0].sense, tables, group[0].timing)
