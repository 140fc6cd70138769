"""An arc's delay and slew tables in a Liberty, and bilinear interpolation
in them, as a timer reads a table_lookup model between its grid points."""

from bisect import bisect_right
from pathlib import Path

from ..tools import ToolError
from .liberty import Group, read, table

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

Table = tuple[list[float], list[float], list[list[float]]]


def load(path: Path) -> Group:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ToolError(f"{path}: cannot read the Liberty: {e}") from e
    try:
        return read(text)
    except ToolError as e:
        raise ToolError(f"{path}: {e}") from e


def arc_tables(lib: Group, cell: str, related: str, output: str) -> dict[str, Table]:
    """cell_rise, cell_fall, rise_transition and fall_transition of one arc;
    a missing cell, pin, arc or table fails."""
    where = f"{lib.args[0]}: {cell}"
    cells = lib.find("cell", cell)
    if len(cells) != 1:
        raise ToolError(f"{where}: the cell is {'missing' if not cells else 'repeated'}")
    pins = cells[0].find("pin", output)
    if len(pins) != 1:
        raise ToolError(f"{where}: pin {output} is {'missing' if not pins else 'repeated'}")
    timings = [t for t in pins[0].find("timing") if t.attrs.get("related_pin") == related]
    if len(timings) != 1:
        raise ToolError(f"{where}: {related} to {output} is {'missing' if not timings else 'repeated'}")
    out = {}
    for k in KINDS:
        g = timings[0].find(k)
        if len(g) != 1:
            raise ToolError(f"{where}: {related} to {output}: table {k} is "
                            f"{'missing' if not g else 'repeated'}")
        out[k] = table(g[0])
    return out


def _span(index: list[float], x: float, name: str) -> tuple[int, float]:
    """The grid interval that holds x and x's share of it."""
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ToolError(f"{name} index is not increasing: {index}")
    if not index[0] <= x <= index[-1]:
        raise ToolError(f"{name} {x:g} is outside the table ({index[0]:g} to {index[-1]:g})")
    k = min(bisect_right(index, x), len(index) - 1) - 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


def bilinear(t: Table, slew: float, load: float) -> float:
    i1, i2, rows = t
    i, u = _span(i1, slew, "input slew")
    j, w = _span(i2, load, "load")
    return ((1 - u) * (1 - w) * rows[i][j] + u * (1 - w) * rows[i + 1][j]
            + (1 - u) * w * rows[i][j + 1] + u * w * rows[i + 1][j + 1])
