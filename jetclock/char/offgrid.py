"""python -m jetclock offgrid: points drawn between the grid points of a
corner's Liberty, simulated on the extracted cell and compared with bilinear
interpolation of its delay and slew tables (a score, not a CI gate)."""

import random
import statistics
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..layout import CELLS as ORDER
from ..tools import ROOT, ToolError, pdk_root
from .cells import CELLS, CharCell, arcs
from .corners import Corner, read_corners
from .lookup import KINDS, Table, arc_tables, bilinear, load
from .run import netlists, run_session
from .session import write_session
from .spice import point
from .tables import edge_figures

# signoff's arcs limits: a point misses only when it is past both
ERROR_PCT = 5.0
ERROR_PS = 2.0
POINTS = 160
SEED = 1
DIGITS = 5          # significant digits of a drawn slew or load, as the deck writes them


@dataclass(frozen=True)
class Check:
    """One table at one point."""
    cell: str
    related: str
    output: str
    kind: str
    slew_ns: float
    load_pf: float
    table_ns: float
    sim_ns: float

    @property
    def table_name(self) -> str:
        return f"{self.cell}.{self.related}.{self.output}.{self.kind}"

    @property
    def error_ps(self) -> float:
        return (self.table_ns - self.sim_ns) * 1e3

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.table_ns - self.sim_ns) / self.sim_ns

    @property
    def allowed_ps(self) -> float:
        return max(ERROR_PCT / 100 * abs(self.sim_ns) * 1e3, ERROR_PS)

    @property
    def within(self) -> bool:
        return abs(self.error_ps) <= self.allowed_ps

    @property
    def score(self) -> float:
        """Share of the allowance used: past 1 is a miss."""
        return abs(self.error_ps) / self.allowed_ps


@dataclass
class Summary:
    table: str
    points: int
    worst: Check
    median_abs_pct: float
    misses: list[Check]


def worst(checks: list[Check]) -> Check:
    """The check that uses most of its allowance; the first of equals."""
    if not checks:
        raise ToolError("no point to judge")
    best = checks[0]
    for c in checks[1:]:
        if c.score > best.score:
            best = c
    return best


def summarise(checks: list[Check]) -> list[Summary]:
    groups: dict[str, list[Check]] = {}
    for c in checks:
        groups.setdefault(c.table_name, []).append(c)
    return [Summary(name, len(g), worst(g), statistics.median(abs(c.error_pct) for c in g),
                    [c for c in g if not c.within])
            for name, g in groups.items()]


def _round(x: float) -> float:
    return float(f"{x:.{DIGITS}g}")


def draw(slews: list[float], loads: list[float], n: int, seed: str) -> list[tuple[float, float]]:
    """n points, each strictly inside a grid cell picked at random, fixed by seed."""
    if n < 1:
        raise ToolError(f"{n} points: at least one is needed")
    if len(slews) < 2 or len(loads) < 2:
        raise ToolError("a table of one row or column has nothing between its grid points")
    rng = random.Random(seed)
    out = []
    for _ in range(n):
        i = rng.randrange(len(slews) - 1)
        j = rng.randrange(len(loads) - 1)
        s = _round(slews[i] + rng.random() * (slews[i + 1] - slews[i]))
        c = _round(loads[j] + rng.random() * (loads[j + 1] - loads[j]))
        # a draw that rounds onto a grid line is moved to the cell's middle
        if not slews[i] < s < slews[i + 1]:
            s = _round((slews[i] + slews[i + 1]) / 2)
        if not loads[j] < c < loads[j + 1]:
            c = _round((loads[j] + loads[j + 1]) / 2)
        out.append((s, c))
    return out


def tag(k: int) -> str:
    return f"p{k}"


def measured(cell: CharCell, corner: Corner, pts: list[tuple[float, float]],
             v: dict[str, float]) -> dict[tuple[str, str], list[dict[str, float]]]:
    """Each arc's delay and slew (ns) at each point, the slowest side state, as the tables."""
    out: dict[tuple[str, str], list[dict[str, float]]] = {}
    for arc in arcs(cell):
        rows = out.setdefault((arc.related, arc.output), [{} for _ in pts])
        for k, ((s, c), row) in enumerate(zip(pts, rows)):
            p = point(cell, arc, s, c, tag=tag(k))
            for edge in ("rise", "fall"):
                d, t = edge_figures(p, edge, v, corner.vdd)
                row[f"cell_{edge}"] = max(row.get(f"cell_{edge}", 0.0), d)
                row[f"{edge}_transition"] = max(row.get(f"{edge}_transition", 0.0), t)
    return out


def compare(cell: str, pair: tuple[str, str], tables: dict[str, Table],
            pts: list[tuple[float, float]], sims: list[dict[str, float]]) -> list[Check]:
    return [Check(cell, pair[0], pair[1], k, s, c, bilinear(tables[k], s, c), sim[k])
            for k in KINDS for (s, c), sim in zip(pts, sims)]


def simulate(cell: CharCell, corner: Corner, pts: list[tuple[float, float]], kit: Path,
             netlist: Path, rundir: Path) -> dict[tuple[str, str], list[dict[str, float]]]:
    """One ngspice session (one thread) over the points, as the characteriser's deck."""
    def at(c, arc):
        return [point(c, arc, s, load_pf, tag=tag(k)) for k, (s, load_pf) in enumerate(pts)]
    deck, names = write_session([cell], corner, kit, {cell.name: netlist}, rundir, at,
                                tables_only=True, title="jetclock off-grid check")
    v = run_session(deck, names, kit, f"off-grid at {corner.name}")
    return measured(cell, corner, pts, v)


def check(corner_name: str, cell_names: list[str] | None = None, n: int = POINTS,
          seed: int = SEED, lib_path: Path | None = None, root: Path = ROOT) -> list[Check]:
    corners = read_corners(root / "signoff" / "jetclock.limits.toml")
    if corner_name not in corners:
        raise ToolError(f"unknown corner {corner_name}; the locked corners are {', '.join(corners)}")
    corner = corners[corner_name]
    for name in cell_names or []:
        if name not in CELLS or name not in ORDER:
            raise ToolError(f"unknown cell {name}; cells are {', '.join(ORDER)}")
        if not CELLS[name].timed:
            raise ToolError(f"{name} has no delay tables ({CELLS[name].kind})")
    # a drawn cell has tables once CELLS describes it, as in characterise; a
    # latch's D->Q and GATE->Q tables as a combinational cell's
    cells = [CELLS[c] for c in ORDER
             if (c in cell_names if cell_names else c in CELLS and CELLS[c].timed)]
    lib = load(lib_path or root / "liberty" / f"jc_{corner.name}.lib")
    tables = {(c.name, a.related, a.output): arc_tables(lib, c.name, a.related, a.output)
              for c in cells for a in arcs(c)}
    nets = netlists(cells, root)
    kit = pdk_root()
    out = []
    for c in cells:
        first = next(t for (name, _, _), t in tables.items() if name == c.name)["cell_rise"]
        pts = draw(first[0], first[1], n, f"{seed}/{c.name}")
        # a folder of its own: runs side by side must not share a deck or log
        base = root / "build" / "offgrid"
        base.mkdir(parents=True, exist_ok=True)
        rundir = Path(tempfile.mkdtemp(prefix=f"{corner.name}-{c.name}-seed{seed}-", dir=base))
        sims = simulate(c, corner, pts, kit, nets[c.name], rundir)
        for pair, rows in sims.items():
            out += compare(c.name, pair, tables[(c.name, *pair)], pts, rows)
    return out


def report(summaries: list[Summary]) -> str:
    lines = []
    for s in summaries:
        w = s.worst
        lines += [f"{s.table}.points = {s.points}",
                  f"{s.table}.worst_pct = {w.error_pct:.3f}",
                  f"{s.table}.worst_ps = {w.error_ps:.2f}",
                  f"{s.table}.worst_slew_ns = {w.slew_ns:g}",
                  f"{s.table}.worst_load_pf = {w.load_pf:g}",
                  f"{s.table}.median_abs_pct = {s.median_abs_pct:.3f}",
                  f"{s.table}.misses = {len(s.misses)}"]
    lines += [f"offgrid_misses = {sum(len(s.misses) for s in summaries)}", "",
              f"{'table':<34} {'worst %':>8} {'worst ps':>9} {'slew ns':>8} {'load pF':>9} "
              f"{'median |%|':>10} {'misses':>6}"]
    for s in summaries:
        w = s.worst
        lines.append(f"{s.table:<34} {w.error_pct:>8.2f} {w.error_ps:>9.1f} {w.slew_ns:>8.4g} "
                     f"{w.load_pf:>9.4g} {s.median_abs_pct:>10.2f} {len(s.misses):>6}")
    for s in summaries:
        for m in s.misses:
            lines.append(f"miss: {m.table_name} at slew {m.slew_ns:g} ns, load {m.load_pf:g} pF: "
                         f"table {m.table_ns * 1e3:.1f} ps, ngspice {m.sim_ns * 1e3:.1f} ps "
                         f"({m.error_pct:+.2f} %, {m.error_ps:+.1f} ps; allowed {m.allowed_ps:.1f} ps)")
    return "\n".join(lines)


def write_csv(path: Path, checks: list[Check]) -> None:
    rows = ["table,slew_ns,load_pf,table_ns,ngspice_ns,error_ps,error_pct,within"]
    rows += [f"{c.table_name},{c.slew_ns:g},{c.load_pf:g},{c.table_ns:.6g},{c.sim_ns:.6g},"
             f"{c.error_ps:.4g},{c.error_pct:.4g},{int(c.within)}" for c in checks]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")
