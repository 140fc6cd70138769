"""python -m jetclock char: one ngspice session a corner on the extracted
cells, writing liberty/jc_CORNER.lib and, at typ, verilog/ (architecture,
sections 6, 8 and 10)."""

from dataclasses import replace
from pathlib import Path

from ..layout import CELLS as ORDER
from ..tools import ROOT, ToolError, need, pdk_root
from . import liberty, pulse, verilog
from .cells import CELLS, RATING_CORNER
from .corners import read_corners
from .rating import rate
from .run import netlists, run_session
from .session import cell_data, expected as figures_of, write_session

TYP = "typ"


def run_folder(root: Path, out: Path | None, tag: str) -> Path:
    """The sessions' folder: under OUT when given, so that runs into
    different folders never share a deck or a log."""
    return (out if out is not None else root / "build") / "char" / tag


def characterise(corner_name: str, cell_names: list[str] | None = None,
                 out: Path | None = None, root: Path = ROOT) -> Path:
    corners = read_corners(root / "signoff" / "jetclock.limits.toml")
    if corner_name not in corners:
        raise ToolError(f"unknown corner {corner_name}; the locked corners are {', '.join(corners)}")
    corner = corners[corner_name]
    # a drawn cell enters the Liberty once CELLS describes it (signoff/pending)
    names = [n for n in ORDER if n in CELLS] if not cell_names else cell_names
    for n in names:
        if n not in CELLS or n not in ORDER:
            raise ToolError(f"unknown cell {n}; cells are {', '.join(ORDER)}")
    cells = [CELLS[n] for n in ORDER if n in names]
    nets = netlists(cells, root)
    kit = pdk_root()
    need("ngspice")
    tag = corner.name if not cell_names else f"{corner.name}-{'-'.join(names)}"
    rundir = run_folder(root, out, tag)
    # every corner rates its cells at the same corner, so that each Liberty
    # states the same max_capacitance, load index and min_pulse_width
    rated = rate(cells, corners[RATING_CORNER], kit, nets, rundir / "rating")
    cells = [replace(c, max_cap_pf=rated[c.name]) if c.name in rated else c for c in cells]
    half = pulse.widths(cells, corners[RATING_CORNER], kit, nets, rundir / "pulse")
    cells = [replace(c, pulse_ns=half[c.name]) if c.name in half else c for c in cells]
    deck, expected = write_session(cells, corner, kit, nets, rundir)
    marks = {figures_of(c)[-1]: f"{corner.name}: {c.name} characterised" for c in cells}
    values = run_session(deck, expected, kit, f"at {corner.name}", marks)
    blocks = {c.name: liberty.cell_block(cell_data(c, corner, values)) for c in cells}
    base = out if out is not None else root
    lib = base / "liberty" / f"jc_{corner.name}.lib"
    if cell_names and lib.exists():
        liberty.merge(lib, corner, blocks, list(ORDER))
    else:
        liberty.write(lib, corner, blocks, list(ORDER))
    print(f"jetclock: {corner.name}: wrote {lib}", flush=True)
    if corner.name == TYP:
        group = liberty.read(lib.read_text())
        verilog.write_all([CELLS[n] for n in ORDER if n in CELLS], group, f"liberty/{lib.name}",
                          base / "verilog")
    return lib
