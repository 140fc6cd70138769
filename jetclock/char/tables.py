"""From the session's figures to a cell's Liberty data (units: ns, pF, pJ, pW)."""

from dataclasses import dataclass, field

from ..tools import ToolError
from .cells import CharCell, arcs
from .corners import Corner
from .deck import CAP_POINT, leak_states, points, state_name

SETTLED = 0.02      # an output is settled within 2 % of VDD of its rail


@dataclass
class ArcData:
    related: str
    output: str
    sense: str
    tables: dict[str, list[list[float]]]    # cell_rise, cell_fall, rise_transition,
                                            # fall_transition (ns); rise_power, fall_power (pJ)


@dataclass
class CellData:
    cell: CharCell
    leakage: dict[str, float]               # state name -> pW
    when: dict[str, str]                    # state name -> Liberty when
    cap_pf: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall)
    arcs: list[ArcData] = field(default_factory=list)

    @property
    def cell_leakage(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage)


def _when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def edge_figures(key: str, edge: str, v: dict[str, float], vdd: float) -> tuple[float, float]:
    """Delay and slew (ns) of one output edge of a point; an unsettled end or
    a figure that is not positive fails."""
    end = v[f"{key}.end_{edge}_v"]
    rail = vdd if edge == "rise" else 0.0
    if abs(end - rail) > SETTLED * vdd:
        raise ToolError(f"{key}: output {edge} ends at {end:.4g} V, not settled "
                        f"within {SETTLED:.0%} of {rail} V: the window is too short")
    delay = v[f"{key}.cell_{edge}_ps"] * 1e-3
    slew = v[f"{key}.{edge}_transition_ps"] * 1e-3
    if delay <= 0 or slew <= 0:
        raise ToolError(f"{key}: {edge} delay {delay} ns, slew {slew} ns: not positive")
    return delay, slew


def cell_data(cell: CharCell, corner: Corner, v: dict[str, float]) -> CellData:
    vdd = corner.vdd
    leak = {}
    when = {}
    for st in leak_states(cell):
        name = state_name(st)
        leak[name] = v[f"{cell.name}.leak.{name}.power_pw"]
        if st:
            when[name] = _when(st)
    d = CellData(cell, leak, when)
    if cell.kind != "comb":
        return d
    mean_leak_w = d.cell_leakage * 1e-12
    by_pair: dict[tuple[str, str], list] = {}
    for arc in arcs(cell):
        by_pair.setdefault((arc.related, arc.output), []).append(arc)
    for (rel, out), group in by_pair.items():
        n, m = len(cell.slew_ns), len(cell.load_pf)
        kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_power", "fall_power")
        per_state = []
        qin = {"rise": [], "fall": []}
        for arc in group:
            t = {k: [[0.0] * m for _ in range(n)] for k in kinds}
            for p in points(cell, arc):
                for edge in ("rise", "fall"):
                    key = p.key
                    delay, slew = edge_figures(key, edge, v, vdd)
                    window_s = ((p.t2_ns - p.t1_ns) if (edge == "fall") == (arc.sense == "negative_unate")
                                else (p.tstop_ns - p.t2_ns)) * 1e-9
                    e_fj = vdd * v[f"{key}.q_{edge}_fc"] - mean_leak_w * window_s * 1e15
                    if edge == "rise":           # the supply charged the load
                        e_fj -= p.load_pf * 1e3 * vdd * vdd
                    t[f"cell_{edge}"][p.i][p.j] = delay
                    t[f"{edge}_transition"][p.i][p.j] = slew
                    t[f"{edge}_power"][p.i][p.j] = e_fj * 1e-3
                if (p.i, p.j) == CAP_POINT:
                    for e in ("rise", "fall"):
                        qin[e].append(v[f"{key}.qin_{e}_fc"] / vdd * 1e-3)
            per_state.append(t)
        tables = {}
        for k in kinds:
            if k.endswith("power"):      # energy: the mean over side states
                tables[k] = [[sum(s[k][i][j] for s in per_state) / len(per_state)
                              for j in range(m)] for i in range(n)]
            else:                        # timing: the slowest side state at each point
                tables[k] = [[max(s[k][i][j] for s in per_state) for j in range(m)]
                             for i in range(n)]
        d.arcs.append(ArcData(rel, out, group[0].sense, tables))
        c_r = max(qin["rise"])
        c_f = max(qin["fall"])
        if c_r <= 0 or c_f <= 0:
            raise ToolError(f"{cell.name}.{rel}: input capacitance {c_r}, {c_f} pF: not positive")
        old = d.cap_pf.get(rel, (0.0, 0.0))
        d.cap_pf[rel] = (max(old[0], c_r), max(old[1], c_f))
    return d
