"""The rated half period (min_pulse_width) of each input pin, by the rule
stated in cells.py: one ngspice session at the rating corner, on the
extracted cell at its rated load, with the characteriser's circuits and point
lines.  ngspice finds each output's last entry into the band; Python checks
the level and the window of every entry, then adds half the ramp."""

import math
from pathlib import Path

from ..tools import ToolError
from .cells import PULSE_RESOLUTION_NS, RATED_SLEW_NS, SETTLE, CharCell, combinational, rated_pins
from .corners import Corner
from .run import run_session
from .spice import Point, arc_session, measures, point, point_lines, ramp_ns, state_name
from .tables import edge_figures

LEVEL_AGREE = 1e-4      # of VDD: an entry's printed level against the band's edge
TAG = "pulse"
# the input's edge, the window it starts (deck.point_lines: a, then b)
WINDOWS = (("rise", "a"), ("fall", "b"))


def out_edge(arc, in_edge: str) -> str:
    """The output's edge that follows the input's in_edge."""
    same = arc.sense == "positive_unate"
    return in_edge if same else ("fall" if in_edge == "rise" else "rise")


def pulse_point(cell: CharCell, arc) -> Point:
    if cell.max_cap_pf <= 0:
        raise ToolError(f"{cell.name}: not rated yet (no max_capacitance), so no rated half period")
    return point(cell, arc, RATED_SLEW_NS, cell.max_cap_pf, tag=TAG)


def figures(p: Point) -> list[str]:
    names = []
    for in_edge, _ in WINDOWS:
        e = out_edge(p.arc, in_edge)
        names += [f"{p.key}.settle_{e}_ps", f"{p.key}.band_{e}_v"]
    return names


def band_lines(corner: Corner, p: Point) -> list[str]:
    """Each output edge's last entry into the band around its new rail, from
    the input's 50 % crossing; its level there."""
    v = corner.vdd
    rel, out = p.arc.related.lower(), p.arc.output.lower()
    band = f"{SETTLE * v:.6g}"
    t2 = f"{p.t2_ns:.6g}n"
    c = []
    for in_edge, tag in WINDOWS:
        e = out_edge(p.arc, in_edge)
        rail = f"{v:.6g}" if e == "rise" else "0"
        # the other window is held out of the band
        away = f"time ge {t2}" if tag == "a" else f"time lt {t2}"
        c += [f"let w{tag} = abs(v({out}) - {rail}) + {v:.6g} * ({away})",
              f"meas tran p{tag} trig v({rel}) val={v / 2:.6g} {in_edge}=1 "
              f"targ w{tag} val={band} fall=LAST",
              f"meas tran l{tag} find v({out}) when w{tag}={band} fall=LAST",
              f"let vp{tag} = p{tag} * 1e12",
              f'echo "{p.key}.settle_{e}_ps = $&vp{tag}"',
              f'echo "{p.key}.band_{e}_v = $&l{tag}"']
    return c


def control(cell: CharCell, corner: Corner, arc, file: str) -> tuple[list[str], list[str]]:
    """Control lines and printed names of one arc."""
    p = pulse_point(cell, arc)
    c = [f"* {cell.name}: rated half period, {arc.related} to {arc.output}, "
         f"side {state_name(dict(arc.side))}", f"source {file}"]
    c += point_lines(corner, p, then=band_lines(corner, p))
    return c, [f"{p.key}.{m}" for m in measures(cell, p)] + figures(p)


def write(cells: list[CharCell], corner: Corner, kit: Path, netlists: dict[str, Path],
          rundir: Path) -> tuple[Path, list[str]]:
    """The session of the cells with logic: its deck and printed names."""
    return arc_session(cells, corner, kit, netlists, rundir,
                       f"jetclock rated half period session, corner {corner.name}",
                       lambda cell, arc, k, f: control(cell, corner, arc, f), combinational)


def settle_ns(p: Point, in_edge: str, vdd: float, v: dict[str, float]) -> float:
    """Time (ns) from the input's 50 % crossing to the output's last entry
    into the band; the entry's level must be the band's edge, the entry
    inside its window, the output still in the band at the window's end."""
    e = out_edge(p.arc, in_edge)
    where = f"{p.key}, output {e}"
    rail = vdd if e == "rise" else 0.0
    level = v[f"{p.key}.band_{e}_v"]
    if abs(abs(level - rail) - SETTLE * vdd) > LEVEL_AGREE * vdd:
        raise ToolError(f"{where}: enters the band at {level:.6g} V, not at {SETTLE:.0%} "
                        f"of {vdd:g} V from {rail:g} V")
    settle = v[f"{p.key}.settle_{e}_ps"] * 1e-3
    start, end = (p.t1_ns, p.t2_ns) if in_edge == "rise" else (p.t2_ns, p.tstop_ns)
    entry = start + ramp_ns(p.slew_ns) / 2 + settle
    if not start < entry < end:
        raise ToolError(f"{where}: enters the band at {entry:.6g} ns, outside its window "
                        f"{start:g} to {end:g} ns")
    edge_figures(p, e, v, vdd)
    return settle


def width_ns(settle: float, slew_ns: float) -> float:
    """The rule's pulse: settle plus half the ramp, rounded up to the resolution."""
    w = settle + ramp_ns(slew_ns) / 2
    n = math.ceil(w / PULSE_RESOLUTION_NS - 1e-6)     # a whole ps stays despite float noise
    if n <= 0:
        raise ToolError(f"a pulse of {w:g} ns is not positive")
    return round(n * PULSE_RESOLUTION_NS, 6)


def pin_widths(cell: CharCell, corner: Corner, v: dict[str, float]) -> dict[str, tuple[float, float]]:
    """Each rated input's (high, low): the greatest over the arcs it drives."""
    got: dict[str, list[tuple[float, float]]] = {}
    for arc in combinational(cell):
        p = pulse_point(cell, arc)
        high, low = (width_ns(settle_ns(p, e, corner.vdd, v), p.slew_ns) for e, _ in WINDOWS)
        got.setdefault(arc.related, []).append((high, low))
    missing = [pin for pin in rated_pins(cell) if pin not in got]
    if missing:
        raise ToolError(f"{cell.name}: {', '.join(missing)} switch no output, so no rated half period")
    return {pin: (max(h for h, _ in got[pin]), max(lo for _, lo in got[pin])) for pin in rated_pins(cell)}


def widths(cells: list[CharCell], corner: Corner, kit: Path, netlists: dict[str, Path],
           rundir: Path) -> dict[str, dict[str, tuple[float, float]]]:
    """The rated half periods of every cell with logic, from one session."""
    comb = [c for c in cells if c.timed]
    if not comb:
        return {}
    deck, names = write(comb, corner, kit, netlists, rundir)
    last = {c.name: [n for n in names if n.startswith(f"{c.name}.")][-1] for c in comb}
    marks = {n: f"{c} rated half periods at {corner.name}" for c, n in last.items()}
    v = run_session(deck, names, kit, f"rated half period at {corner.name}", marks)
    return {c.name: pin_widths(c, corner, v) for c in comb}
