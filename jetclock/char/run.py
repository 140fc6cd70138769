"""Running one generated ngspice session and reading its figures."""

import time
from pathlib import Path

from ..tools import ToolError, need, run
from .cells import CharCell
from .spice import spiceinit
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


def progress(marks: dict[str, str]):
    """A line handler that prints marks[name], with the time since it was made,
    when the session prints the figure `name`."""
    t0 = time.monotonic()

    def seen(line: str) -> None:
        name = line.split(" = ", 1)[0].strip()
        if name in marks:
            print(f"jetclock: {marks[name]} ({time.monotonic() - t0:.1f} s)", flush=True)
    return seen


def run_session(deck: Path, expected: list[str], kit: Path, what: str,
                marks: dict[str, str] | None = None) -> dict[str, float]:
    """ngspice -b on deck in its folder; every expected figure, or an error.
    marks: figure name -> progress line printed when it appears."""
    rundir = deck.parent
    (rundir / ".spiceinit").write_text(spiceinit(kit))
    log = rundir / f"{deck.stem}.log"
    text = run([need("ngspice"), "-b", deck.name], rundir, log, f"ngspice {what}",
               progress(marks) if marks else None)
    try:
        return parse(text, expected)
    except ToolError as e:
        raise ToolError(f"ngspice {what} ({log}): {e}") from e
