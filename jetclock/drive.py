"""benches/drive.sp's delays into 1 pF against the characteriser's table of
the same arc, read at the deck's input slew and load: the second simulation
of architecture, section 14."""

import re
from dataclasses import dataclass
from pathlib import Path

from .char.lookup import arc_tables, bilinear, load
from .char.parse import parse
from .tools import ROOT, ToolError

DECK = ROOT / "benches" / "drive.sp"
CELL, RELATED, OUTPUT = "jc_bibuf_x4", "A", "X"
SLEW_PARAM, LOAD_PARAM = "slew_user", "cl_delay"
FIGURES = {"rise": ("tpd_rise_ns", "cell_rise"), "fall": ("tpd_fall_ns", "cell_fall")}
# signoff's arcs allowance for a table read between its grid points
# (jetclock.char.offgrid); rise and fall, about 20 % apart on the extracted
# cell, swapped land past it
TOLERANCE = 0.05

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.I)


def spice_number(text: str) -> float:
    m = NUMBER.match(text.strip())
    if m is None:
        raise ToolError(f"{text!r} is not a number")
    return float(m.group(1)) * SUFFIX[m.group(2).lower()]


def param(deck_text: str, name: str) -> float:
    """A `.param NAME = value` of the deck, given as a number."""
    found = re.findall(rf"^\.param {re.escape(name)} = (.*?)\s*$", deck_text, re.M)
    if len(found) != 1:
        raise ToolError(f"the deck has {len(found)} lines `.param {name} = number`, not one")
    try:
        return spice_number(found[0])
    except ToolError as e:
        raise ToolError(f".param {name}: {e}") from None


def deck_point(deck: Path = DECK) -> tuple[float, float]:
    """The delay figures' input slew (ns) and load (pF)."""
    try:
        text = deck.read_text()
    except OSError as e:
        raise ToolError(f"{deck}: cannot read the bench: {e}") from None
    return (float(f"{param(text, SLEW_PARAM) * 1e9:.9g}"),
            float(f"{param(text, LOAD_PARAM) * 1e12:.9g}"))


@dataclass(frozen=True)
class Agreement:
    edge: str
    bench_ns: float
    table_ns: float

    @property
    def ratio(self) -> float:
        return self.bench_ns / self.table_ns

    @property
    def within(self) -> bool:
        return abs(self.ratio - 1) <= TOLERANCE


def compare(printed: str, liberty: Path, deck: Path = DECK) -> list[Agreement]:
    """Each edge's delay as the bench printed it and as the Liberty's table
    gives it at the deck's slew and load."""
    slew_ns, load_pf = deck_point(deck)
    figures = parse(printed, [fig for fig, _ in FIGURES.values()])
    tables = arc_tables(load(liberty), CELL, RELATED, OUTPUT)
    out = []
    for edge, (fig, kind) in FIGURES.items():
        bench, table = figures[fig], bilinear(tables[kind], slew_ns, load_pf)
        if bench <= 0 or table <= 0:
            raise ToolError(f"{edge}: bench {bench:g} ns, table {table:g} ns: not positive")
        out.append(Agreement(edge, bench, table))
    return out


def check(printed: str, liberty: Path, deck: Path = DECK) -> list[Agreement]:
    """compare, failing when an edge is past TOLERANCE."""
    found = compare(printed, liberty, deck)
    misses = [f"{a.edge}: bench {a.bench_ns:.4g} ns, table {a.table_ns:.4g} ns "
              f"(ratio {a.ratio:.4f})" for a in found if not a.within]
    if misses:
        raise ToolError(f"drive delays and {liberty.name} disagree past "
                        f"{TOLERANCE:.0%}: " + "; ".join(misses))
    return found
