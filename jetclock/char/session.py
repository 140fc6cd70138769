"""The session deck of a corner: each cell's part from its kind's module
(architecture, section 10, Levels)."""

from pathlib import Path

from . import comb, latch
from .cells import CharCell
from .corners import Corner
from .spice import finish, points
from .tables import CellData

# a tap and a filler take the combinational module's leakage alone
KINDS = {"comb": comb, "tap": comb, "filler": comb, "latch": latch}


def kind(cell: CharCell):
    return KINDS[cell.kind]


def expected(cell: CharCell, pts=points, tables_only: bool = False) -> list[str]:
    """Every name the session prints for this cell."""
    return kind(cell).expected(cell, pts, tables_only)


def cell_data(cell: CharCell, corner: Corner, v: dict[str, float]) -> CellData:
    return kind(cell).data(cell, corner, v)


def write_session(cells: list[CharCell], corner: Corner, kit: Path,
                  netlists: dict[str, Path], rundir: Path, pts=points,
                  tables_only: bool = False,
                  title: str = "jetclock characterisation session") -> tuple[Path, list[str]]:
    """Write every circuit and the session deck into rundir; return the deck
    and the names it prints.  pts(cell, arc) gives the points of an arc;
    tables_only leaves out all but the delay tables."""
    rundir.mkdir(parents=True, exist_ok=True)
    ctl = ["set num_threads=1", "set numdgt=10"]
    names = []
    circuits: dict[str, str] = {}
    for cell in cells:
        k = kind(cell)
        files = {}
        for role, body in k.circuits(cell, corner, kit, netlists[cell.name], tables_only).items():
            files[role] = f"{cell.name}.{role}.cir"
            circuits[files[role]] = body
        ctl += k.control(cell, corner, files, pts, tables_only)
        names += k.expected(cell, pts, tables_only)
    return finish(rundir, f"{title}, corner {corner.name}", ctl, circuits), names
