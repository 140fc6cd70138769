"""Running one generated ngspice session and reading its figures."""

from pathlib import Path

from ..tools import ToolError, need, run
from .cells import CharCell
from .deck import spiceinit
from .parse import parse


def netlists(cells: list[CharCell], root: Path) -> dict[str, Path]:
    """build/extracted/CELL.spice of each cell (architecture, section 10)."""
    out = {}
    for c in cells:
        p = root / "build" / "extracted" / f"{c.name}.spice"
        if not p.is_file():
            raise ToolError(f"{p}: missing; run `python -m jetclock build {c.name}` first")
        out[c.name] = p
    return out


def run_session(deck: Path, expected: list[str], kit: Path, what: str) -> dict[str, float]:
    """ngspice -b on deck in its folder; every expected figure, or an error."""
    rundir = deck.parent
    (rundir / ".spiceinit").write_text(spiceinit(kit))
    log = rundir / "char.log"
    text = run([need("ngspice"), "-b", deck.name], rundir, log, f"ngspice {what}")
    try:
        return parse(text, expected)
    except ToolError as e:
        raise ToolError(f"ngspice {what} ({log}): {e}") from e
