"""Which circuit's rise the Kirk-effect model may be set against: one whose
pull-up is the thesis's Q1, an npn13G2 from VDD to X with its base fed from
VDD by a PMOS, MM1 (*New BiCMOS Driver Circuit with Improved Analytical Delay
Model*, section 4.2, assumption (a), and section 4.2.1: I_DS is M1's
saturation current)."""

import re
from dataclasses import dataclass
from pathlib import Path

from .benches import Subckt, devices, subckt
from .tools import ROOT, ToolError

LIBRARY_CELL = "jc_bibuf_x4"
STUDY_CIRCUIT = "pu_drawn"          # the BCD-5 port as drawn before unit 5b
# the rise and ids benches read Q1, its base and MM1 by these names
BENCH_NAMES = ("XQ1", "b1", ("XMM1",))
SCHEMATICS = Path("benches") / "pullup"


@dataclass(frozen=True)
class PullUp:
    circuit: str
    netlist: str            # relative to the project
    q1: str | None          # the npn13G2 from VDD to X
    base: str | None
    feed: tuple[str, ...]   # each PMOS onto the base from a net not X: MM1
    feed_from: tuple[str, ...]  # the nets it feeds the base from: VDD for the model
    pmos_um: float          # sg13_hv_pmos width from VDD to X
    pmos_fingers: int
    outside: str | None     # why the model does not hold; None where it does

    @property
    def short(self) -> str:
        """The reason's first clause, before its colon."""
        return (self.outside or "").split(":")[0]

    @property
    def rise(self) -> str:
        parts = []
        if self.q1:
            parts.append(f"Q1 ({self.q1}), base {self.base} fed from "
                         f"{', '.join(self.feed_from)} through {', '.join(self.feed)}"
                         if self.feed else f"Q1 ({self.q1}), base {self.base} fed by no PMOS")
        if self.pmos_fingers:
            parts.append(f"sg13_hv_pmos from VDD to X, {self.pmos_fingers} finger"
                         f"{'s' if self.pmos_fingers > 1 else ''}, {self.pmos_um:g} µm")
        return "; ".join(parts) or "nothing from VDD to X"


def netlist(circuit: str, root: Path = ROOT) -> Path:
    """pu_NAME: benches/pullup/NAME.sp; a library cell: its extraction."""
    if circuit.startswith("pu_"):
        path = root / SCHEMATICS / f"{circuit[3:]}.sp"
        how = f"no schematic {SCHEMATICS / (circuit[3:] + '.sp')}"
    elif circuit.startswith("jc_"):
        path = root / "build" / "extracted" / f"{circuit}.spice"
        how = f"run `python -m jetclock build {circuit}` first"
    else:
        raise ToolError(f"Kirk table: {circuit} is neither a library cell (jc_) nor a pull-up "
                        f"schematic of {SCHEMATICS} (pu_)")
    if not path.is_file():
        raise ToolError(f"Kirk table: {path} missing; {how}")
    return path


def _um(value: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u?)", value.lower())
    if m is None:
        raise ToolError(f"Kirk table: width {value!r} is not a number")
    return float(m.group(1)) * (1.0 if m.group(2) else 1e6)


def _param(words: list[str], name: str, default: str) -> str:
    for w in words:
        k, _, v = w.partition("=")
        if k.lower() == name:
            return v
    return default


def pull_up(circuit: str, root: Path = ROOT) -> PullUp:
    """What pulls the circuit's X up, and whether that is the model's Q1."""
    path = netlist(circuit, root)
    sub = subckt(path)
    if sub.name.lower() != circuit.lower():
        raise ToolError(f"Kirk table: {path} holds {sub.name}, not {circuit}")
    vdd, x = _port(sub, "VDD"), _port(sub, "X")
    q1s = [(name, b) for name, (c, b, e, _) in devices(sub, "npn13G2") if c == vdd and e == x]
    pmos = devices(sub, "sg13_hv_pmos")
    words = {w[0]: w for w in sub.devices}
    up = [words[name] for name, (d, _, s, _) in pmos if {d, s} == {vdd, x}]
    width = sum(_um(_param(w, "w", "0")) * int(_param(w, "m", "1")) for w in up)
    fingers = sum(int(_param(w, "ng", "1")) * int(_param(w, "m", "1")) for w in up)
    rel = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
    if not q1s:
        return PullUp(circuit, rel, None, None, (), (), width, fingers,
                      "no Q1: no npn13G2 has its collector on VDD and its emitter on X, "
                      "so the rise is not the model's (section 4.2, assumption (a))")
    if len(q1s) > 1:
        return PullUp(circuit, rel, q1s[0][0], q1s[0][1], (), (), width, fingers,
                      f"{len(q1s)} npn13G2 from VDD to X ({', '.join(n for n, _ in q1s)}); "
                      "the model has one Q1")
    q1, base = q1s[0]
    on_base = [(name, d if s == base else s) for name, (d, _, s, _) in pmos if base in (d, s)]
    feeds = [(n, other) for n, other in on_base if other != x]
    feed = tuple(n for n, _ in feeds)
    feed_from = tuple(sorted({other for _, other in feeds}))
    why = None
    if not feeds:
        why = f"no PMOS feeds Q1's base {base}: the model's I_DS (section 4.2.1) has no device"
    elif feed_from != (vdd,):
        why = (f"Q1's base {base} is fed from {', '.join(feed_from)}, not VDD alone: a "
               "bootstrapped base can rise past VDD and saturate Q1, whose collector is on "
               "VDD, outside the model's high injection (section 4.1)")
    return PullUp(circuit, rel, q1, base, feed, feed_from, width, fingers, why)


def _port(sub: Subckt, name: str) -> str:
    for p in sub.ports:
        if p.lower() == name.lower():
            return p
    raise ToolError(f"Kirk table: {sub.name} has no port {name}")


def require(circuit: str, root: Path = ROOT) -> PullUp:
    """The circuit the table is asked to compare against: refused unless its
    pull-up is the model's Q1 and the rise and ids benches can read it."""
    p = pull_up(circuit, root)
    if p.outside:
        raise ToolError(f"Kirk table: {circuit} ({p.netlist}) is not the model's circuit: "
                        f"{p.outside}; its pull-up is {p.rise}")
    if (p.q1, p.base, p.feed) != BENCH_NAMES or circuit != STUDY_CIRCUIT:
        raise ToolError(f"Kirk table: benches/kirk/rise.sp and ids.sp instantiate {STUDY_CIRCUIT} "
                        f"and read Q1 as {BENCH_NAMES[0]}, its base as {BENCH_NAMES[1]} and MM1 "
                        f"as {BENCH_NAMES[2][0]}; {circuit} has {p.q1}, {p.base} and "
                        f"{', '.join(p.feed)}")
    return p


def survey(root: Path = ROOT) -> list[PullUp]:
    """The library's cell, then every pull-up schematic of benches/pullup/."""
    names = [LIBRARY_CELL] + [f"pu_{p.stem}" for p in sorted((root / SCHEMATICS).glob("*.sp"))]
    return [pull_up(n, root) for n in names]
