"""python -m jetclock study: a deck of benches/study/ on the extracted cells.

The deck sees the cells as `signoff extract` wrote them (build/extracted),
with each MOS body on its rail, as in a tapped row.  `signoff sim` gives a
lone row cell floating wells instead, which moves a thick-oxide PMOS by
tens of percent (runs/u2-s3-inverter.md), so studies run here.
"""

import dataclasses
import re
from pathlib import Path

from .char.corners import read_corners
from .char.run import run_session
from .char.spice import header
from .tools import ROOT, ToolError, pdk_root

BENCHES = ROOT / "benches" / "study"
ECHO = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*) = ', re.M)
CELL = re.compile(r"^\s*X\S*\s.*?\s((?:jc|sg13g2|pu)_\w+)\s*$", re.M | re.I)


def figures(text: str) -> list[str]:
    """The names a deck prints, from its echo lines; a deck that prints none fails."""
    names = ECHO.findall(text)
    if not names:
        raise ToolError("the deck prints no `name = value` line")
    return names


def cells(text: str) -> list[str]:
    """The project's cells, the kit's sg13g2_ cells and the pull-up schematics
    (pu_NAME, benches/pullup/NAME.sp) that a deck instantiates."""
    return sorted(set(CELL.findall(text)))


def with_params(body: str, params: dict[str, str]) -> str:
    """The deck with each `.param NAME = value` line of params set anew; a
    name the deck does not set alone on such a line fails."""
    for name, value in params.items():
        body, n = re.subn(rf"^\.param {re.escape(name)} = \S+$", f".param {name} = {value}",
                          body, flags=re.M)
        if n != 1:
            raise ToolError(f"the deck has no line `.param {name} = ...` to set")
    return body


def deck(bench: Path, corner_name: str, temp: float | None, root: Path = ROOT,
         vdd: float | None = None, params: dict[str, str] | None = None) -> tuple[str, list[str]]:
    """The runnable deck: the corner's models and temperature, the extracted
    cells or schematics, then the bench; and the names it prints."""
    try:
        body = bench.read_text()
    except OSError as e:
        raise ToolError(f"{bench}: cannot read the bench: {e}") from e
    body = with_params(body, params or {})
    corners = read_corners(root / "signoff" / "jetclock.limits.toml")
    if corner_name not in corners:
        raise ToolError(f"unknown corner {corner_name}; the locked corners are {', '.join(corners)}")
    corner = corners[corner_name]
    if temp is not None:
        corner = dataclasses.replace(corner, temp=temp)
    if vdd is not None:
        corner = dataclasses.replace(corner, vdd=vdd)
    lines = header(corner, pdk_root(), f"jetclock study {bench.stem}")
    for c in cells(body):
        if c.lower().startswith("pu_"):
            net = root / "benches" / "pullup" / f"{c[3:]}.sp"
            if not net.is_file():
                raise ToolError(f"{net}: missing; no schematic of {c}")
            lines.append(f".include {net}")
            continue
        net = root / "build" / "extracted" / f"{c}.spice"
        if not net.is_file():
            how = (f"signoff extract signoff/jetclock.toml {c}" if c.startswith("sg13g2_")
                   else f"python -m jetclock build {c}")
            raise ToolError(f"{net}: missing; run `{how}` first")
        lines.append(f".include {net}")
    return "\n".join(lines + [body]), figures(body)


def study(bench_name: str, corner_name: str, temp: float | None, root: Path = ROOT,
          vdd: float | None = None, params: dict[str, str] | None = None,
          folder: str = "study") -> dict[str, float]:
    """The figures of benches/FOLDER/BENCH.sp, run in build/FOLDER/BENCH/TAG."""
    bench = root / "benches" / folder / f"{bench_name}.sp"
    text, names = deck(bench, corner_name, temp, root, vdd, params)
    tag = "_".join([corner_name] + ([f"{temp:g}C"] if temp is not None else [])
                   + ([f"{vdd:g}V"] if vdd is not None else [])
                   + [f"{k}{v}" for k, v in (params or {}).items()])
    rundir = root / "build" / folder / bench_name / tag
    rundir.mkdir(parents=True, exist_ok=True)
    run_sp = rundir / "run.sp"
    run_sp.write_text(text)
    return run_session(run_sp, names, pdk_root(), f"{bench_name} at {tag}")
