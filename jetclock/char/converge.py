"""python -m jetclock converge: each cell's delay tables at a corner, by the
characteriser's own deck and again with the step halved twice; the delay and
slew of each edge at the four corner points of each table, the one against
the other (architecture, section 10, Step)."""

from dataclasses import dataclass, replace
from pathlib import Path

from ..layout import CELLS as ORDER
from ..tools import ROOT, ToolError, pdk_root
from .cells import CELLS, CharCell, arcs
from .corners import read_corners
from .lookup import load
from .run import netlists, run_session
from .session import write_session
from .spice import STEPS_PER_EDGE, Point, points
from .tables import edge_figures

LIMIT_PCT = 0.5
FINER = 4           # the step halved twice
CORNERS = ((0, 0), (0, 6), (6, 0), (6, 6))
STEP_LINE = "  let stp = $lim / {n} * 1e-12"
FIGURES = ("cell", "transition")


@dataclass(frozen=True)
class Row:
    point: str
    edge: str
    figure: str         # cell or transition
    coarse_ps: float
    fine_ps: float

    @property
    def change_pct(self) -> float:
        """The coarse figure against the fine one."""
        return 100.0 * (self.coarse_ps / self.fine_ps - 1)

    @property
    def within(self) -> bool:
        return abs(self.change_pct) <= LIMIT_PCT


def worst(rows: list[Row]) -> Row:
    """The row of the greatest change; the first of equals."""
    if not rows:
        raise ToolError("no figure to judge")
    w = rows[0]
    for r in rows[1:]:
        if abs(r.change_pct) > abs(w.change_pct):
            w = r
    return w


def corner_points(cell: CharCell, arc) -> list[Point]:
    return [p for p in points(cell, arc) if (p.i, p.j) in CORNERS]


def finer(deck: Path) -> None:
    """The session's step halved twice: each point's step line, STEPS_PER_EDGE
    times FINER; a deck with no such line fails."""
    text = deck.read_text()
    old, new = STEP_LINE.format(n=STEPS_PER_EDGE), STEP_LINE.format(n=STEPS_PER_EDGE * FINER)
    n = text.count(old + "\n")
    if n == 0:
        raise ToolError(f"{deck}: no step line `{old.strip()}` to make finer")
    deck.write_text(text.replace(old + "\n", new + "\n"))


def rows(cells: list[CharCell], vdd: float, coarse: dict[str, float],
         fine: dict[str, float]) -> list[Row]:
    out = []
    for c in cells:
        for arc in arcs(c):
            for p in corner_points(c, arc):
                for e in ("rise", "fall"):
                    a, b = edge_figures(p, e, coarse, vdd), edge_figures(p, e, fine, vdd)
                    out += [Row(p.key, e, f, a[k] * 1e3, b[k] * 1e3) for k, f in enumerate(FIGURES)]
    return out


def check(corner_name: str, cell_names: list[str] | None = None, root: Path = ROOT,
          out: Path | None = None) -> list[Row]:
    corners = read_corners(root / "signoff" / "jetclock.limits.toml")
    if corner_name not in corners:
        raise ToolError(f"unknown corner {corner_name}; the locked corners are {', '.join(corners)}")
    corner = corners[corner_name]
    names = cell_names or [n for n in ORDER if n in CELLS and CELLS[n].timed]
    for n in names:
        if n not in CELLS or not CELLS[n].timed:
            raise ToolError(f"{n}: no cell with delay tables")
    lib = load(root / "liberty" / f"jc_{corner.name}.lib")
    cells = []
    for n in names:
        g = lib.find("cell", n)
        caps = [float(p.attrs["max_capacitance"]) for p in (g[0].find("pin") if g else [])
                if "max_capacitance" in p.attrs]
        if len(caps) != 1:
            raise ToolError(f"{n}: no single max_capacitance in liberty/jc_{corner.name}.lib")
        cells.append(replace(CELLS[n], max_cap_pf=caps[0]))
    nets = netlists(cells, root)
    kit = pdk_root()
    base = (out or root / "build") / "converge" / corner.name
    got = []
    for tag in ("coarse", "fine"):
        # the whole walk, so that each point's first guess is the characteriser's
        deck, expected = write_session(cells, corner, kit, nets, base / tag, points,
                                       tables_only=True, title=f"jetclock step check, {tag}")
        if tag == "fine":
            finer(deck)
        got.append(run_session(deck, expected, kit, f"step check ({tag}) at {corner.name}"))
    return rows(cells, corner.vdd, *got)


def report(found: list[Row]) -> str:
    lines = [f"{r.point}.{r.edge}.{r.figure}_change_pct = {r.change_pct:.4f}" for r in found]
    w = worst(found)
    misses = [r for r in found if not r.within]
    lines += [f"step_worst_pct = {w.change_pct:.4f}", f"step_misses = {len(misses)}", "",
              f"{'point':<28} {'edge':<5} {'figure':<11} {'coarse ps':>10} {'fine ps':>10} {'change %':>9}"]
    lines += [f"{r.point:<28} {r.edge:<5} {r.figure:<11} {r.coarse_ps:>10.2f} {r.fine_ps:>10.2f} "
              f"{r.change_pct:>+9.3f}" for r in found]
    lines += [f"miss: {r.point} {r.edge} {r.figure}: {r.coarse_ps:.2f} ps against {r.fine_ps:.2f} ps "
              f"({r.change_pct:+.3f} %, past {LIMIT_PCT:g} %)" for r in misses]
    return "\n".join(lines)
