"""What the characteriser needs to know of each cell: pins, function, kind,
table indices from the cell's drive (architecture, section 10)."""

import re
from dataclasses import dataclass, field
from itertools import product

from .. import template as T
from ..layout import module
from ..tools import ToolError

# Input slew index (ns, 20-80 %), the kit's 7-point grid of sg13g2_stdcell.
SLEW_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
# Load index as shares of the cell's max_capacitance; the first point is the
# least load, 1 fF.  Denser at the low end than the kit's grid (0.078, 0.13,
# 0.216, ...): delay and slew bend most between 1 fF and a few fF, where the
# kit's first step left 5 to 6 % between grid points (runs/u2-offgrid.md).
LOAD_SHARES = (None, 0.04, 0.1, 0.2, 0.35, 0.6, 1.0)
LOAD_MIN_PF = 0.001

# Rated load.  An output's max_capacitance is the greatest load at which its
# 20-80 % slew stays within RATED_SLEW_NS, the worse of rise and fall over
# every arc that drives it (a latch's opening edge too), at the
# RATING_CORNER, with a straight-ramp input of the greatest input slew of the
# table (also the input pins' max_transition).  jetclock.char.rating finds it
# by bisection on the extracted cell within the cell's rating_bracket_pf;
# every corner's Liberty states it, and the load index is shares of it.
RATING_CORNER = "slow"
RATED_SLEW_NS = SLEW_NS[-1]

# Rated half period.  An input pin's min_pulse_width_high is the shortest
# 50 %-to-50 % high pulse after which every output the pin drives is within
# SETTLE of its new rail, and min_pulse_width_low the same of a low pulse: the
# time from the input's 50 % crossing to the output's last entry into the
# band, the greatest over outputs and side states, plus half the ramp (the
# next edge's ramp starts there), rounded up to PULSE_RESOLUTION_NS.  At the
# RATING_CORNER, at the rated load, with a straight-ramp input of
# RATED_SLEW_NS.  jetclock.char.pulse finds it on the extracted cell; every
# corner's Liberty states it.
SETTLE = 0.02                   # of VDD
PULSE_RESOLUTION_NS = 0.001
# A latch's data pin takes the rule on its transparent arc (the enable held
# at 1), so that swing.sp toggles it so; its enable pin has no rated half
# period: its min_pulse_width is a constraint (below).

# Constraints of a latch (architecture, section 10), each at every corner on
# its own extracted cell, found by bisection to CONSTRAINT_RESOLUTION_PS with
# both ends of the bracket simulated, over the slews CONSTRAINT_SLEWS_NS of
# the constrained pin (index_1) and the related pin (index_2), the output at
# the tables' least load.  A point passes when (second review, case 1):
#   setup of D to GATE falling: Q ends within CAPTURE_BAND of D's new level
#     and its delay from D's 50 % crossing to its own last one stays within
#     PUSH_OUT of its relaxed value, the D->Q table's figure at that D slew
#     and the least load (GATE held at 1);
#   hold of D to GATE falling: Q stays within CAPTURE_BAND of the level held
#     from before, throughout (no delay: Q does not switch);
#   min_pulse_width of GATE high, 50 % to 50 %, from a GATE = 0 state with D
#     at the other level from Q: Q ends within CAPTURE_BAND of D's level and
#     its delay from GATE's rising 50 % crossing stays within PUSH_OUT of the
#     GATE->Q table's figure at that GATE slew and the least load; the greater
#     over both levels of D.  The shortest pulse tried is full-swing (its two
#     ramps and 1 ps); when that one passes, it is the figure.
# The stated figure is the passing end of the final bracket, as measured.
CONSTRAINT_SLEWS_NS = (SLEW_NS[0], SLEW_NS[4], SLEW_NS[6])
CONSTRAINT_RESOLUTION_PS = 1
CAPTURE_BAND = 0.10             # of VDD, as a disabled GCLK's (section 10)
PUSH_OUT = 0.05


@dataclass(frozen=True)
class Latch:
    """A latch's pins and the margins of its constraint brackets (ns): the
    bracket's open end leaves open_ns between the data's ramp and the
    enable's, its closed end closed_ns; each trial runs tail_ns past the
    later of the enable's ramp and the output's latest passing crossing."""
    data: str
    enable: str                     # transparent while 1
    state: str = "IQ"
    # jc_dlat_x1 at slow, fastest slews: 1.0 ns left Q's rise 10 % late,
    # 1.2 ns within 3 % (run u4-dlat-char); since m drives the redrawn
    # jc_bibuf_x4's 52 fF of A, 2.03 ns still fails (run u5b-char-a)
    open_ns: float = 4.0
    closed_ns: float = 0.5
    # too short since m drives jc_bibuf_x4's A: a hold trial 10 ps past the
    # figure leaves m between the rails and Q falls 7 ns later (design review
    # U5b-1; tests/test_latch.py lists it).  8.0 ns left the npn13G2 of
    # setup trials at typ and fast without convergence (run u5b-char-c).
    tail_ns: float = 1.5


@dataclass(frozen=True)
class CharCell:
    name: str
    kind: str                       # "comb", "latch", "tap" or "filler"
    ports: tuple[str, ...]          # subcircuit order, as the CDL
    outputs: dict[str, str] = field(default_factory=dict)   # pin -> Liberty function
    footprint: str = ""
    max_cap_pf: float = 0.0         # rated load: set from the rating, never by hand
    r_kohm: float = 0.0             # worst drive resistance (slow corner), sets windows
    inner_ns: float = 0.0           # settling of inner nodes that no load slows, added to windows
    rating_bracket_pf: tuple[float, float] = (0.0, 0.0)    # where the rated load is sought
    # rated half periods: input pin -> (min_pulse_width_high, _low) in ns,
    # set from the rule, never by hand
    pulse_ns: dict[str, tuple[float, float]] = field(default_factory=dict)
    latch: Latch | None = None      # kind "latch" only

    @property
    def timed(self) -> bool:
        """Whether the cell has arcs and tables."""
        return self.kind in ("comb", "latch")

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in self.outputs and p not in ("VDD", "VSS"))

    @property
    def area_um2(self) -> float:
        return round(module(self.name).WIDTH * T.ROW_H, 4)

    @property
    def load_pf(self) -> tuple[float, ...]:
        if self.max_cap_pf <= 0:
            raise ToolError(f"{self.name}: not rated yet (no max_capacitance), so no load index")
        return tuple(LOAD_MIN_PF if s is None else round(s * self.max_cap_pf, 5)
                     for s in LOAD_SHARES)

    @property
    def slew_ns(self) -> tuple[float, ...]:
        return SLEW_NS

    def pulse(self, pin: str) -> tuple[float, float]:
        """min_pulse_width_high and _low (ns) of an input pin."""
        if pin not in self.pulse_ns:
            raise ToolError(f"{self.name}: {pin} has no rated half period (min_pulse_width) yet")
        return self.pulse_ns[pin]


CELLS = {
    "jc_tap": CharCell("jc_tap", "tap", ("VDD", "VSS"), footprint="tap"),
    "jc_inv_x2": CharCell("jc_inv_x2", "comb", ("A", "Y", "VDD", "VSS"),
                          outputs={"Y": "!A"}, footprint="inv",
                          r_kohm=40.0, rating_bracket_pf=(0.02, 0.2)),
    "jc_bibuf_x4": CharCell("jc_bibuf_x4", "comb", ("A", "X", "VDD", "VSS"),
                            outputs={"X": "A"}, footprint="buf",
                            r_kohm=1.0, rating_bracket_pf=(0.5, 4.0),
                            # an2, the shunt's small input inverter, finishes the last 2 %
                            inner_ns=5.0),
    "jc_fill1": CharCell("jc_fill1", "filler", ("VDD", "VSS"), footprint="fill"),
    "jc_dlat_x1": CharCell("jc_dlat_x1", "latch", ("D", "GATE", "Q", "VDD", "VSS"),
                           outputs={"Q": "IQ"}, footprint="dlat",
                           r_kohm=1.0, rating_bracket_pf=(0.5, 4.0), inner_ns=5.0,
                           latch=Latch("D", "GATE")),
}


# --- Liberty functions -----------------------------------------------------------
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^*+()'])|(\S))")


def evaluate(function: str, values: dict[str, int]) -> int:
    """Value (0 or 1) of a Liberty function: ! ' & * | + ^ and parentheses."""
    toks = []
    pos = 0
    text = function.strip()
    if not text:
        raise ValueError("empty function")
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None or m.group(3):
            raise ValueError(f"function {function!r}: cannot read at {text[pos:]!r}")
        toks.append(m.group(1) or m.group(2))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        if i >= len(toks):
            raise ValueError(f"function {function!r} ends early")
        i += 1
        return toks[i - 1]

    def primary():
        t = peek()
        if t is None:
            raise ValueError(f"function {function!r} ends early")
        if t == "!":
            take()
            v = 1 - primary()
        elif t == "(":
            take()
            v = expr_or()
            if take() != ")":
                raise ValueError(f"function {function!r}: ')' missing")
        elif t[0].isalpha() or t[0] == "_":
            take()
            if t not in values:
                raise ValueError(f"function {function!r}: no value for {t}")
            v = values[t]
        else:
            raise ValueError(f"function {function!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def expr_and():
        v = primary()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(") or peek()[0].isalpha())):
            if peek() in ("&", "*"):
                take()
            v = v & primary()
        return v

    def expr_xor():
        v = expr_and()
        while peek() == "^":
            take()
            v = v ^ expr_and()
        return v

    def expr_or():
        v = expr_xor()
        while peek() in ("|", "+"):
            take()
            v = v | expr_xor()
        return v

    v = expr_or()
    if i != len(toks):
        raise ValueError(f"function {function!r}: unexpected {toks[i]!r}")
    return v


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                      # positive_unate, negative_unate; non_unate for an edge
    side: tuple[tuple[str, int], ...]   # other inputs held at these levels
    timing: str = "combinational"   # or rising_edge: a latch's enable opening

    @property
    def edge(self) -> bool:
        return self.timing != "combinational"


def latch_arcs(cell: CharCell) -> list[Arc]:
    """The transparent arc (the enable held at 1) and the enable's opening
    edge, with the data at the other level from the output."""
    lt = cell.latch
    (out,) = cell.outputs
    if cell.outputs[out] != lt.state:
        raise ValueError(f"{cell.name}: {out} is {cell.outputs[out]!r}, not the latch's {lt.state}")
    return [Arc(lt.data, out, "positive_unate", ((lt.enable, 1),)),
            Arc(lt.enable, out, "non_unate", (), "rising_edge")]


def combinational(cell: CharCell) -> list[Arc]:
    """The arcs that the rated half period rule takes: input to output."""
    return [a for a in arcs(cell) if not a.edge]


def rated_pins(cell: CharCell) -> tuple[str, ...]:
    """The inputs that state a rated half period: a latch's data only."""
    return (cell.latch.data,) if cell.kind == "latch" else cell.inputs


def arcs(cell: CharCell) -> list[Arc]:
    """Each input-to-output arc with every side state that makes it switch.

    A non-unate arc (a mux's select) is refused for now; it comes with the
    cells that need it."""
    if cell.kind == "latch":
        return latch_arcs(cell)
    out = []
    for o, fn in cell.outputs.items():
        for a in cell.inputs:
            others = [p for p in cell.inputs if p != a]
            for levels in product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                lo = evaluate(fn, {**side, a: 0})
                hi = evaluate(fn, {**side, a: 1})
                if lo == hi:
                    continue
                sense = "positive_unate" if hi > lo else "negative_unate"
                out.append(Arc(a, o, sense, tuple(sorted(side.items()))))
    for x in out:
        for y in out:
            if (x.related, x.output) == (y.related, y.output) and x.sense != y.sense:
                raise ValueError(f"{cell.name}: {x.related} to {x.output} is not unate")
    return out
