"""A latch's part of the session (architecture, section 10).  Besides its
delay tables: setup and hold of the data against the enable's fall and the
enable's min_pulse_width, each a bisection that ngspice walks and Python
judges again (the rule is stated in cells.py); the quiet edges of the data
and the enable (their own energy and charge); the held states (leakage),
each reached by a DC sweep that carries the stored level from a transparent
state."""

import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from ..tools import ToolError
from . import bisect
from .cells import (CAPTURE_BAND, CONSTRAINT_SLEWS_NS, LOAD_MIN_PF, PUSH_OUT, SLEW_NS,
                    CharCell, arcs)
from .corners import Corner
from .spice import (CAP_POINT, END_BEFORE_NS, SETTLE_FIXED_NS, SETUP_GAP_NS, STEPS_PER_EDGE,
                    T_START_NS, Point, dut_lines, fmt, header, points, ramp_ns, state_name,
                    table_circuits, table_control, table_names, windows)
from .tables import CellData, input_caps, leakage_data, timing_data

KINDS = ("setup", "hold", "pulse")
EDGES = ("rise", "fall")
LEAK_STEPS = 100        # DC sweep points from the transparent state to the held one
# A trial's longest step: a 500th of its window, as before unit 5c.  The
# output's table slew over 2 read jc_dlat_x1's setup 5 to 28 ps off a second
# simulation that this rule meets within 1 ps (runs u5c-setup-a, u5c-setup-b);
# over 4 it moved 18 ps, over 8 npn13G2 lost convergence (run u5c-trial-a;
# design review U5c-3)
TRIAL_STEPS = 500
BIG_PS = 1e12           # a delay printed when the output never crosses


@dataclass(frozen=True)
class Bisection:
    """One constraint point.  setup, hold: edge is the data's, i its slew
    index, j the enable's; pulse: edge is the output's (the data's level),
    i the enable's slew index."""
    cell: CharCell
    kind: str
    edge: str
    i: int
    j: int = -1

    @property
    def key(self) -> str:
        where = f"c{self.i}" if self.kind == "pulse" else f"c{self.i}r{self.j}"
        return f"{self.cell.name}.{self.kind}.{self.edge}.{where}"

    @property
    def data_slew_ns(self) -> float:
        return SLEW_NS[0] if self.kind == "pulse" else CONSTRAINT_SLEWS_NS[self.i]

    @property
    def enable_slew_ns(self) -> float:
        return CONSTRAINT_SLEWS_NS[self.i if self.kind == "pulse" else self.j]

    @property
    def ends_ps(self) -> tuple[int, int]:
        """(failing, passing) ends: x is the setup (enable's 50 % less the
        data's), the hold (data's less enable's) or the pulse's width."""
        lt = self.cell.latch
        rd, rg = ramp_ns(self.data_slew_ns), ramp_ns(self.enable_slew_ns)
        if self.kind == "pulse":
            return _up_ps(rg) + 1, _up_ps(rg + lt.open_ns)
        half = (rd + rg) / 2
        fail, good = ((half + lt.closed_ns, half + lt.open_ns) if self.kind == "setup"
                      else (half + lt.open_ns, half + lt.closed_ns))
        return -_up_ps(fail), _up_ps(good)

    @property
    def count(self) -> int:
        return bisect.steps(*self.ends_ps) + 2

    @property
    def relaxed_pin(self) -> str:
        lt = self.cell.latch
        return lt.enable if self.kind == "pulse" else lt.data

    @property
    def relaxed_index(self) -> int:
        """The slew index, in the delay tables, of the relaxed figure."""
        return SLEW_NS.index(self.enable_slew_ns if self.kind == "pulse" else self.data_slew_ns)

    @property
    def relaxed_key(self) -> str:
        """The figure of the delay tables that the push-out is judged against."""
        arc = next(a for a in arcs(self.cell) if a.related == self.relaxed_pin)
        side = f".{state_name(dict(arc.side))}" if arc.side else ""
        return (f"{self.cell.name}.{arc.related}.{arc.output}{side}.s{self.relaxed_index}l0"
                f".cell_{self.edge}_ps")

    @property
    def relaxed_var(self) -> str:
        return relaxed_var(self.cell, self.relaxed_pin, self.edge, self.relaxed_index)


def _up_ps(ns: float) -> int:
    """ns rounded up to a whole ps; a whole ps stays despite float noise."""
    return math.ceil(ns * 1e3 - 1e-6)


def relaxed_var(cell: CharCell, pin: str, edge: str, i: int) -> str:
    return f"rel_{cell.name}_{pin}_{edge}_s{i}"


def leak_states(cell: CharCell) -> list[dict[str, int]]:
    """Each input state; the closed states with each level held."""
    lt, (out,) = cell.latch, cell.outputs
    states = [dict(zip(cell.inputs, v)) for v in product((0, 1), repeat=len(cell.inputs))]
    return [{**st, out: q} for st in states for q in (0, 1)
            if not st[lt.enable] or q == st[lt.data]]


def bisections(cell: CharCell) -> list[Bisection]:
    n = len(CONSTRAINT_SLEWS_NS)
    out = [Bisection(cell, k, e, i, j) for k in ("setup", "hold") for e in EDGES
           for i in range(n) for j in range(n)]
    return out + [Bisection(cell, "pulse", e, i) for e in EDGES for i in range(n)]


def step_figures(b: Bisection) -> list[str]:
    return ["x_ps", "excursion_v"] if b.kind == "hold" else ["x_ps", "delay_ps", "end_v"]


def bisection_names(b: Bisection) -> list[str]:
    return [f"{b.key}.relaxed_ps"] + [f"{b.key}.s{k}.{f}" for k in range(b.count)
                                      for f in step_figures(b)]


# --- quiet edges ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Quiet:
    """An edge that moves no output: the enable's with the data at the
    output's level, the data's while the latch is closed."""
    pin: str
    edge: str
    tag: str


def quiet_edges(cell: CharCell) -> list[Quiet]:
    """In their order in the run: the enable falls, the data rises and falls,
    the enable rises; the output stays low."""
    lt = cell.latch
    return [Quiet(lt.enable, "fall", "a"), Quiet(lt.data, "rise", "b"),
            Quiet(lt.data, "fall", "c"), Quiet(lt.enable, "rise", "d")]


def quiet_window_ns(cell: CharCell, i: int) -> float:
    return ramp_ns(SLEW_NS[i]) + cell.latch.closed_ns + SETTLE_FIXED_NS


def quiet_names(cell: CharCell) -> list[str]:
    names = []
    for i in range(len(SLEW_NS)):
        for q in quiet_edges(cell):
            names += [f"{cell.name}.quiet.s{i}.{q.pin}_{q.edge}.{f}" for f in ("q_fc", "qin_fc")]
        names.append(f"{cell.name}.quiet.s{i}.excursion_v")
    return names


def expected(cell: CharCell, pts=points, tables_only: bool = False) -> list[str]:
    """Every name the session prints for this cell, in its order."""
    names = table_names(cell, pts)
    if tables_only:
        return names
    names += [n for b in bisections(cell) for n in bisection_names(b)] + quiet_names(cell)
    return names + [f"{cell.name}.leak.{state_name(st)}.{m}"
                    for st in leak_states(cell) for m in ("power_pw", "out_v")]


# --- circuits --------------------------------------------------------------------------------
def _dut(cell: CharCell) -> list[str]:
    return ["Vdd vdd 0 {vdd}", "Vss vss 0 0", *dut_lines(cell)]


def _names(cell: CharCell) -> tuple[str, str, str]:
    lt = cell.latch
    (out,) = cell.outputs
    return lt.data.lower(), lt.enable.lower(), out.lower()


def race_circuit(cell: CharCell, corner: Corner, kit: Path, netlist: Path) -> str:
    """The data moves from level dl with ramp trd at td; the enable falls
    with ramp trg at tg."""
    dn, en, out = _names(cell)
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, {cell.latch.data} "
                                f"against {cell.latch.enable} falling")
    lines += [f".include {netlist}",
              ".param trd=1e-10 trg=1e-10 td=1e-9 tg=2e-9 dl=0 cl=1e-15",
              f"V{dn} {dn} 0 pwl(0 {{dl * vdd}} {{td}} {{dl * vdd}} {{td + trd}} {{(1 - dl) * vdd}})",
              f"V{en} {en} 0 pwl(0 {{vdd}} {{tg}} {{vdd}} {{tg + trg}} 0)",
              *_dut(cell), f".save v({out})", ".end", ""]
    return "\n".join(lines)


def pulse_times(cell: CharCell) -> tuple[float, float]:
    """(fast ramp, the enable's rise) in ns of a pulse trial: the enable
    falls at T_START_NS, the data moves closed_ns after, the enable rises
    SETUP_GAP_NS after the data's ramp."""
    fast = ramp_ns(SLEW_NS[0])
    return fast, T_START_NS + 2 * fast + cell.latch.closed_ns + SETUP_GAP_NS


def pulse_circuit(cell: CharCell, corner: Corner, kit: Path, netlist: Path) -> str:
    """From a transparent state at the data's other level, the latch closes,
    the data moves to dl, and the enable is high for w (50 % to 50 %, ramps
    trg) from tp."""
    dn, en, out = _names(cell)
    fast, tp = pulse_times(cell)
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, {cell.latch.enable} "
                                "pulse width")
    lines += [f".include {netlist}",
              ".param trg=1e-10 w=1e-9 dl=1 cl=1e-15",
              f".param t0={fmt(T_START_NS)}n tf={fmt(fast)}n thold={fmt(cell.latch.closed_ns)}n "
              f"tp={fmt(tp)}n",
              f"V{en} {en} 0 pwl(0 {{vdd}} {{t0}} {{vdd}} {{t0 + tf}} 0 {{tp}} 0 {{tp + trg}} {{vdd}} "
              "{tp + w} {vdd} {tp + w + trg} 0)",
              f"V{dn} {dn} 0 pwl(0 {{(1 - dl) * vdd}} {{t0 + tf + thold}} {{(1 - dl) * vdd}} "
              "{t0 + 2 * tf + thold} {dl * vdd})",
              *_dut(cell), f".save v({out})", ".end", ""]
    return "\n".join(lines)


def quiet_circuit(cell: CharCell, corner: Corner, kit: Path, netlist: Path) -> str:
    """The enable falls at ta, the data rises at tb and falls at tc, the
    enable rises at td, all with ramp tr; the output stays low."""
    dn, en, out = _names(cell)
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, quiet edges")
    lines += [f".include {netlist}",
              f".param tr=1e-10 ta=1e-9 tb=2e-9 tc=3e-9 td=4e-9 cl={fmt(LOAD_MIN_PF)}p",
              f"V{en} {en} 0 pwl(0 {{vdd}} {{ta}} {{vdd}} {{ta + tr}} 0 {{td}} 0 {{td + tr}} {{vdd}})",
              f"V{dn} {dn} 0 pwl(0 0 {{tb}} 0 {{tb + tr}} {{vdd}} {{tc}} {{vdd}} {{tc + tr}} 0)",
              *_dut(cell), f".save v({out}) i(vdd) i(v{en}) i(v{dn})", ".end", ""]
    return "\n".join(lines)


def leak_circuit(cell: CharCell, corner: Corner, kit: Path, netlist: Path) -> str:
    """A DC sweep of s from 0 to 1: on its first half the enable goes from 1
    to lg with the data at ls; on its second the data goes to ld.  Each
    point starts from the last, so the latch keeps the level it stored."""
    dn, en, out = _names(cell)
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, held states")
    lines += [f".include {netlist}",
              f".param ls=0 ld=0 lg=1 cl={fmt(LOAD_MIN_PF)}p",
              "Vs s 0 0",
              f"B{en} {en} 0 v = {{vdd}} * (1 - (1 - lg) * min(1, max(0, 2 * v(s))))",
              f"B{dn} {dn} 0 v = {{vdd}} * (ls + (ld - ls) * min(1, max(0, 2 * v(s) - 1)))",
              *_dut(cell), f".save i(vdd) v({out})", ".end", ""]
    return "\n".join(lines)


def circuits(cell: CharCell, corner: Corner, kit: Path, netlist: Path,
             tables_only: bool = False) -> dict[str, str]:
    """Circuits by role: arcK, race, pulse, quiet, leak."""
    out = table_circuits(cell, corner, kit, netlist)
    if tables_only:
        return out
    return {**out, "race": race_circuit(cell, corner, kit, netlist),
            "pulse": pulse_circuit(cell, corner, kit, netlist),
            "quiet": quiet_circuit(cell, corner, kit, netlist),
            "leak": leak_circuit(cell, corner, kit, netlist)}


# --- control lines ------------------------------------------------------------------------------
def keep_relaxed(cell: CharCell, p: Point) -> list[str]:
    """At a table point the constraints are judged against (least load, a
    constraint slew), keep each edge's delay for the session."""
    if p.tag or p.j != 0 or SLEW_NS[p.i] not in CONSTRAINT_SLEWS_NS:
        return []
    return [f'set {relaxed_var(cell, p.arc.related, w.out_edge, p.i)} = "$&vd{w.tag}"'
            for w in windows(p)]


def _x(k: int, b: Bisection) -> str:
    fail, good = b.ends_ps
    return f"let x = {fail if k == 0 else good if k == 1 else 'floor(($fl + $pa) / 2)'}"


def _race_times(b: Bisection) -> list[str]:
    """Each edge's 50 % point (ns, vectors d50 and g50): the leading one as
    early as both ramps allow, the lagging one x later; then the window."""
    hd, hg = ramp_ns(b.data_slew_ns) / 2, ramp_ns(b.enable_slew_ns) / 2
    (lead, hl), (lag, hlag) = (("d50", hd), ("g50", hg)) if b.kind == "setup" else (("g50", hg), ("d50", hd))
    return [f"let {lead} = {fmt(T_START_NS + hl)}",
            f"if {fmt(T_START_NS + hlag)} - x / 1000 > {lead}",
            f"  let {lead} = {fmt(T_START_NS + hlag)} - x / 1000",
            "end",
            f"let {lag} = {lead} + x / 1000",
            f"let tds = (d50 - {fmt(hd)}) * 1e-9",
            f"let tgs = (g50 - {fmt(hg)}) * 1e-9",
            f"let tend = d50 + {fmt(1 + PUSH_OUT)} * $rel / 1000",
            f"if g50 + {fmt(hg)} > tend",
            f"  let tend = g50 + {fmt(hg)}",
            "end",
            "alterparam td=$&tds",
            "alterparam tg=$&tgs"]


def _pulse_times(b: Bisection) -> list[str]:
    _, tp = pulse_times(b.cell)
    rg = ramp_ns(b.enable_slew_ns)
    return [f"let r50 = {fmt(tp + rg / 2)}",
            "let ws = x * 1e-12",
            f"let tend = r50 + {fmt(1 + PUSH_OUT)} * $rel / 1000",
            f"if {fmt(tp + rg)} + x / 1000 > tend",
            f"  let tend = {fmt(tp + rg)} + x / 1000",
            "end",
            "alterparam w=$&ws"]


def _run(b: Bisection) -> list[str]:
    return [f"let tend = tend + {fmt(b.cell.latch.tail_ns)}",
            "let tstops = tend * 1e-9",
            f"let tsteps = tstops / {TRIAL_STEPS}",
            f"let tat = (tend - {fmt(END_BEFORE_NS)}) * 1e-9",
            "reset",
            "tran $&tsteps $&tstops 0 $&tsteps"]


def _measures(b: Bisection, k: int, vdd: float) -> list[str]:
    _, _, out = _names(b.cell)
    name = f"{b.key}.s{k}"
    if b.kind == "hold":
        rail = 0.0 if b.edge == "rise" else vdd
        return [f"meas tran qmx max v({out})",
                f"meas tran qmn min v({out})",
                f"let xc = qmx - {fmt(rail)}",
                f"if {fmt(rail)} - qmn > xc", f"  let xc = {fmt(rail)} - qmn", "end",
                f'echo "{name}.x_ps = $&x"',
                f'echo "{name}.excursion_v = $&xc"']
    start = "d50" if b.kind == "setup" else "r50"
    return [f"let tq = {fmt(-BIG_PS * 1e-12)}",
            f"meas tran tq when v({out})={fmt(vdd / 2)} {b.edge}=LAST",
            "meas tran qe find v(" + out + ") at=$&tat",
            f"let dly = (tq - {start} * 1e-9) * 1e12",
            f'echo "{name}.x_ps = $&x"',
            f'echo "{name}.delay_ps = $&dly"',
            f'echo "{name}.end_v = $&qe"']


def _decision(b: Bisection, vdd: float) -> list[str]:
    """The session's own judgement, which moves the bracket; Python's is
    made again from the printed figures."""
    band = CAPTURE_BAND * vdd
    if b.kind == "hold":
        c = ["let ok = 0", f"if xc le {fmt(band)}", "  let ok = 1", "end"]
    else:
        rail = vdd if b.edge == "rise" else 0.0
        c = ["let ok = 0",
             f"if abs(qe - {fmt(rail)}) le {fmt(band)}",
             "  if dly > 0",
             f"    if dly le {fmt(1 + PUSH_OUT)} * $rel",
             "      let ok = 1",
             "    end",
             "  end",
             "end"]
    return c + ["if ok > 0", '  set pa = "$&x"', "else", '  set fl = "$&x"', "end"]


def bisection_control(b: Bisection, corner: Corner) -> list[str]:
    lt = b.cell.latch
    fail, good = b.ends_ps
    rise = b.edge == "rise"
    what = (f"{lt.enable} high pulse, {lt.data} = {int(rise)}, {lt.enable} slew {fmt(b.enable_slew_ns)} ns"
            if b.kind == "pulse" else
            f"{b.kind}, {lt.data} {b.edge}, {lt.data} slew {fmt(b.data_slew_ns)} ns, "
            f"{lt.enable} slew {fmt(b.enable_slew_ns)} ns")
    c = [f"* {b.cell.name}: {what}",
         f"alterparam trg={fmt(ramp_ns(b.enable_slew_ns))}n",
         f"alterparam cl={fmt(LOAD_MIN_PF)}p"]
    if b.kind == "pulse":
        c.append(f"alterparam dl={int(rise)}")
    else:
        c += [f"alterparam trd={fmt(ramp_ns(b.data_slew_ns))}n", f"alterparam dl={int(not rise)}"]
    c += [f"set rel = ${b.relaxed_var}",
          f'echo "{b.key}.relaxed_ps = $rel"',
          f"set fl = {fail}", f"set pa = {good}"]
    for k in range(b.count):
        c.append(_x(k, b))
        c += _pulse_times(b) if b.kind == "pulse" else _race_times(b)
        c += _run(b) + _measures(b, k, corner.vdd)
        if k >= 2:
            c += _decision(b, corner.vdd)
        c.append("destroy all")
    return c


def quiet_control(cell: CharCell, corner: Corner) -> list[str]:
    _, _, out = _names(cell)
    c = []
    for i, slew in enumerate(SLEW_NS):
        w = quiet_window_ns(cell, i)
        starts = [T_START_NS + k * w for k in range(4)]
        tend = starts[-1] + w
        step = slew / STEPS_PER_EDGE
        c += [f"alterparam tr={fmt(ramp_ns(slew))}n",
              *(f"alterparam t{q.tag}={fmt(t)}n" for q, t in zip(quiet_edges(cell), starts)),
              "reset", f"tran {fmt(step)}n {fmt(tend)}n 0 {fmt(step)}n"]
        for q, t in zip(quiet_edges(cell), starts):
            name = f"{cell.name}.quiet.s{i}.{q.pin}_{q.edge}"
            sign = "-" if q.edge == "rise" else ""
            c += [f"meas tran q{q.tag} integ i(vdd) from={fmt(t)}n to={fmt(t + w)}n",
                  f"meas tran qi{q.tag} integ i(v{q.pin.lower()}) from={fmt(t)}n to={fmt(t + w)}n",
                  f"let vq{q.tag} = -q{q.tag} * 1e15",
                  # charge into the pin on its rise, out of it on its fall
                  f"let vqi{q.tag} = {sign}qi{q.tag} * 1e15",
                  f'echo "{name}.q_fc = $&vq{q.tag}"',
                  f'echo "{name}.qin_fc = $&vqi{q.tag}"']
        c += [f"meas tran qmx max v({out})", f"meas tran qmn min v({out})",
              "let xc = qmx", "if 0 - qmn > xc", "  let xc = 0 - qmn", "end",
              f'echo "{cell.name}.quiet.s{i}.excursion_v = $&xc"', "destroy all"]
    return c


def control(cell: CharCell, corner: Corner, files: dict[str, str], pts=points,
            tables_only: bool = False) -> list[str]:
    """The delay tables; then the constraints, which read the tables'
    relaxed figures, the quiet edges and the held states."""
    c = table_control(cell, corner, files, pts, then=lambda p: keep_relaxed(cell, p))
    if tables_only:
        return c
    every = bisections(cell)
    c += [f"* {cell.name}: setup and hold", f"source {files['race']}"]
    for b in (b for b in every if b.kind != "pulse"):
        c += bisection_control(b, corner)
    c += [f"* {cell.name}: pulse width", f"source {files['pulse']}"]
    for b in (b for b in every if b.kind == "pulse"):
        c += bisection_control(b, corner)
    c += [f"* {cell.name}: quiet edges", f"source {files['quiet']}"]
    return c + quiet_control(cell, corner) + leak_control(cell, corner, files["leak"])


def sweep_levels(st: dict[str, int], cell: CharCell) -> tuple[int, int, int]:
    """(ls, ld, lg) of the leakage sweep that ends in the state st."""
    lt = cell.latch
    (out,) = cell.outputs
    stored = st[out] if not st[lt.enable] else st[lt.data]
    return stored, st[lt.data], st[lt.enable]


def leak_control(cell: CharCell, corner: Corner, file: str) -> list[str]:
    _, _, out = _names(cell)
    c = [f"* {cell.name}: held states", f"source {file}"]
    for st in leak_states(cell):
        ls, ld, lg = sweep_levels(st, cell)
        name = f"{cell.name}.leak.{state_name(st)}"
        c += [f"alterparam ls={ls}", f"alterparam ld={ld}", f"alterparam lg={lg}", "reset",
              f"dc vs 0 1 {fmt(1 / LEAK_STEPS)}",
              f"let n = length(v({out})) - 1",
              f"let pw = -i(vdd)[n] * {fmt(corner.vdd)} * 1e12",
              f"let qv = v({out})[n]",
              f'echo "{name}.power_pw = $&pw"',
              f'echo "{name}.out_v = $&qv"',
              "destroy all"]
    return c


# --- Python's judgement --------------------------------------------------------------------------
def captured(end_v: float, rail: float, vdd: float) -> bool:
    return abs(end_v - rail) <= CAPTURE_BAND * vdd


def pushed_out(delay_ps: float, relaxed_ps: float) -> bool:
    """Past PUSH_OUT of the relaxed delay, or never crossing (not positive)."""
    return not 0 < delay_ps <= (1 + PUSH_OUT) * relaxed_ps


def passes(b: Bisection, v: dict[str, float], k: int, vdd: float, relaxed_ps: float) -> bool:
    name = f"{b.key}.s{k}"
    if b.kind == "hold":
        return v[f"{name}.excursion_v"] <= CAPTURE_BAND * vdd
    rail = vdd if b.edge == "rise" else 0.0
    return captured(v[f"{name}.end_v"], rail, vdd) and not pushed_out(v[f"{name}.delay_ps"], relaxed_ps)


def figure_ps(b: Bisection, v: dict[str, float], vdd: float) -> int:
    """The constraint of one point (ps), judged again from the figures."""
    relaxed = v[b.relaxed_key]
    if v[f"{b.key}.relaxed_ps"] != relaxed:
        raise ToolError(f"{b.key}: judged against {v[f'{b.key}.relaxed_ps']:g} ps, "
                        f"not the table's {relaxed:g} ps ({b.relaxed_key})")
    if relaxed <= 0:
        raise ToolError(f"{b.key}: the relaxed delay {relaxed:g} ps is not positive")
    found = [bisect.Step(v[f"{b.key}.s{k}.x_ps"], passes(b, v, k, vdd, relaxed))
             for k in range(b.count)]
    return bisect.judge(b.key, *b.ends_ps, found, fail_end_may_pass=b.kind == "pulse")


@dataclass
class Constraint:
    """A Liberty constraint group of the data pin (setup, hold: 3 x 3 over
    the data's slew and the enable's, ns) or of the enable (pulse: 3)."""
    kind: str
    rise: list
    fall: list


def constraints(cell: CharCell, v: dict[str, float], vdd: float) -> list[Constraint]:
    """Setup and hold tables; the pulse's figure is the greater over the
    data's two levels."""
    n = len(CONSTRAINT_SLEWS_NS)
    got = {(b.kind, b.edge, b.i, b.j): figure_ps(b, v, vdd) * 1e-3 for b in bisections(cell)}
    out = [Constraint(k, *([[got[k, e, i, j] for j in range(n)] for i in range(n)] for e in EDGES))
           for k in ("setup", "hold")]
    width = [max(got["pulse", e, i, -1] for e in EDGES) for i in range(n)]
    return out + [Constraint("pulse", width, [])]


def quiet_figures(cell: CharCell, v: dict[str, float], vdd: float, leak_w: float
                  ) -> dict[tuple[str, str], tuple[list[float], list[float]]]:
    """(pin, edge) -> (energy in pJ at each slew, charge into the pin in fC
    at each slew) of every quiet edge; an output that moved fails."""
    out = {}
    for i in range(len(SLEW_NS)):
        x = v[f"{cell.name}.quiet.s{i}.excursion_v"]
        if x > CAPTURE_BAND * vdd:
            raise ToolError(f"{cell.name}: a quiet edge at slew {SLEW_NS[i]:g} ns moved the output "
                            f"by {x:.4g} V, past {CAPTURE_BAND:.0%} of {vdd:g} V")
        window_s = quiet_window_ns(cell, i) * 1e-9
        for q in quiet_edges(cell):
            name = f"{cell.name}.quiet.s{i}.{q.pin}_{q.edge}"
            e_fj = vdd * v[f"{name}.q_fc"] - leak_w * window_s * 1e15
            energy, charge = out.setdefault((q.pin, q.edge), ([], []))
            energy.append(e_fj * 1e-3)
            charge.append(v[f"{name}.qin_fc"])
    return out


def held_levels(cell: CharCell, v: dict[str, float], vdd: float) -> None:
    """Each held state's output at its stated level, or the sweep lost it."""
    (out,) = cell.outputs
    for st in leak_states(cell):
        q = v[f"{cell.name}.leak.{state_name(st)}.out_v"]
        if not captured(q, vdd * st[out], vdd):
            raise ToolError(f"{cell.name}: state {state_name(st)} ends with {out} at {q:.4g} V: "
                            "the sweep lost the stored level")


def data(cell: CharCell, corner: Corner, v: dict[str, float]) -> CellData:
    """The tables; constraints, the quiet edges' own energy and charge, and
    the enable's own energy taken out of its arc (the enable pin states it,
    on every edge); the held states checked."""
    vdd = corner.vdd
    lt = cell.latch
    d = leakage_data(cell, v, leak_states(cell))
    charges = timing_data(d, corner, v)
    held_levels(cell, v, vdd)
    d.constraints = constraints(cell, v, vdd)
    quiet = quiet_figures(cell, v, vdd, d.cell_leakage * 1e-12)
    for pin, when in ((lt.data, f"!{lt.enable}"), (lt.enable, "")):
        d.passive[pin] = (quiet[pin, "rise"][0], quiet[pin, "fall"][0], when)
        for edge in ("rise", "fall"):
            charges.setdefault(pin, {}).setdefault(edge, []).append(
                quiet[pin, edge][1][CAP_POINT[0]])
    own = quiet[lt.enable, "rise"][0]
    for a in d.arcs:
        if a.related == lt.enable:
            for k in ("rise_power", "fall_power"):
                a.tables[k] = [[e - own[i] for e in row] for i, row in enumerate(a.tables[k])]
    input_caps(d, corner, charges)
    return d
