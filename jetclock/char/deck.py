"""Generated ngspice decks: one session a corner (architecture, section 10).

The session deck (char.sp) holds only a .control block.  For each cell it
sources one small circuit per arc (the extracted cell, a straight-ramp driver
on the related pin, the side pins held, a load), then walks the table points
with alterparam and reset, measures, prints `name = value` lines and runs
`destroy all` after every point.  Each circuit .saves only the nodes that are
measured.  Leakage: one circuit a cell, `op` in each input state; a latch's
constraints, quiet edges and held states come from jetclock.char.latch.
"""

from dataclasses import dataclass
from pathlib import Path

from ..tools import ToolError
from .cells import SLEW_NS, Arc, CharCell, arcs
from .corners import Corner

T_START_NS = 0.02       # input edge starts here
SETTLE_TAU = 6.0        # time constants of the output after the input edge
SETTLE_FIXED_NS = 0.2
C_PAR_PF = 0.01         # output capacitance of the cell itself, for windows only
STEPS_PER_WINDOW = 2000  # bounds the step in the flat parts (0.2 % on the slowest table point); LTE cuts edges finer
END_BEFORE_NS = 0.001  # the settled level is read this long before a window ends
CAP_POINT = (3, 3)      # slew and load index where pin capacitance is taken
# An opening edge's point first stores the other level: the enable falls, the
# data moves once the latch is closed (Latch.closed_ns), and the enable rises
# SETUP_GAP_NS after the data's ramp; these ramps are the tables' fastest.
SETUP_GAP_NS = 0.1


def ramp_ns(slew_ns: float) -> float:
    """Full-swing duration of a straight ramp with this 20-80 % slew."""
    return slew_ns / 0.6


def state_name(levels: dict[str, int]) -> str:
    return "_".join(f"{p}{'h' if v else 'l'}" for p, v in levels.items()) or "none"


@dataclass
class Point:
    cell: str
    arc: Arc
    i: int              # slew index
    j: int              # load index
    slew_ns: float
    load_pf: float
    t1_ns: float        # first input edge starts
    t2_ns: float        # second input edge starts
    tstop_ns: float
    tag: str = ""       # names a point off the grid (i and j are then -1)
    ta_end_ns: float | None = None  # the first window ends here, not at t2

    @property
    def windows(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """(start, end) in ns of the first edge's window and the second's."""
        return (self.t1_ns, self.ta_end_ns or self.t2_ns), (self.t2_ns, self.tstop_ns)

    @property
    def key(self) -> str:
        side = f".{state_name(dict(self.arc.side))}" if self.arc.side else ""
        where = self.tag or f"s{self.i}l{self.j}"
        return f"{self.cell}.{self.arc.related}.{self.arc.output}{side}.{where}"


def prep_ns(cell: CharCell) -> float:
    """An opening edge's lead: the enable's fall, the data's move, the gap."""
    fast = ramp_ns(SLEW_NS[0])
    return 2 * fast + cell.latch.closed_ns + SETUP_GAP_NS


def point(cell: CharCell, arc: Arc, slew_ns: float, load_pf: float,
          i: int = -1, j: int = -1, tag: str = "") -> Point:
    """A point with its windows: each edge is followed by SETTLE_TAU time
    constants of the cell's worst drive into the load, and by the settling
    of its inner nodes; an opening edge is led by its preparation."""
    tr = ramp_ns(slew_ns)
    settle = SETTLE_TAU * cell.r_kohm * (load_pf + C_PAR_PF) + SETTLE_FIXED_NS + cell.inner_ns
    if arc.edge:
        lead = prep_ns(cell)
        t1 = round(T_START_NS + lead, 4)
        ta_end = round(t1 + tr + settle, 4)
        t2 = round(ta_end + lead, 4)
        return Point(cell.name, arc, i, j, slew_ns, load_pf, t1, t2, round(t2 + tr + settle, 4),
                     tag, ta_end)
    t1 = T_START_NS
    t2 = round(t1 + tr + settle, 4)
    return Point(cell.name, arc, i, j, slew_ns, load_pf, t1, t2, round(t2 + tr + settle, 4), tag)


def points(cell: CharCell, arc: Arc) -> list[Point]:
    return [point(cell, arc, s, c, i, j)
            for i, s in enumerate(cell.slew_ns) for j, c in enumerate(cell.load_pf)]


def expected(cell: CharCell, pts=points, leakage: bool = True) -> list[str]:
    """Every name the session prints for this cell."""
    from . import latch
    names = []
    if cell.timed:
        for arc in arcs(cell):
            for p in pts(cell, arc):
                names += [f"{p.key}.{m}" for m in measures(cell, p)]
    if cell.kind == "latch":
        names += latch.expected(cell)
    if leakage:
        for st in leak_states(cell):
            names += [f"{cell.name}.leak.{state_name(st)}.{m}" for m in leak_figures(cell)]
    return names


def leak_states(cell: CharCell) -> list[dict[str, int]]:
    """Each input state; a latch's closed states also with each level held."""
    from itertools import product
    ins = cell.inputs
    states = [dict(zip(ins, v)) for v in product((0, 1), repeat=len(ins))] or [{}]
    if cell.kind != "latch":
        return states
    lt, (out,) = cell.latch, cell.outputs
    return [{**st, out: q} for st in states for q in (0, 1)
            if not st[lt.enable] or q == st[lt.data]]


def leak_figures(cell: CharCell) -> list[str]:
    """A latch's held state is also shown by its output's level."""
    return ["power_pw", "out_v"] if cell.kind == "latch" else ["power_pw"]


def _edges(arc: Arc) -> tuple[str, str]:
    """Output edges (first, second): the related input rises first."""
    return ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")


@dataclass(frozen=True)
class Window:
    out_edge: str
    in_edge: str        # the related input's edge, and its count in the run
    count: int
    start_ns: float
    end_ns: float
    tag: str


def windows(p: Point) -> list[Window]:
    """The two measured edges of a point: an input rise and fall, or two
    opening edges of a latch's enable (the first stores a 1, the second a 0)."""
    first, second = _edges(p.arc)
    (a0, a1), (b0, b1) = p.windows
    second_in = ("rise", 2) if p.arc.edge else ("fall", 1)
    return [Window(first, "rise", 1, a0, a1, "a"), Window(second, *second_in, b0, b1, "b")]


def measures(cell: CharCell, p: Point) -> list[str]:
    m = []
    for w in windows(p):
        e = w.out_edge
        m += [f"cell_{e}_ps", f"{e}_transition_ps", f"end_{e}_v", f"q_{e}_fc"]
    if (p.i, p.j) == CAP_POINT:
        m += [f"qin_{e}_fc" for e in dict.fromkeys(w.in_edge for w in windows(p))]
    return m


def header(corner: Corner, kit: Path, title: str) -> list[str]:
    return [f"* {title}",
            f"* corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, "
            f"res {corner.res}, cap {corner.cap}, hbt {corner.hbt}",
            *corner.model_lines(kit),
            # as signoff's decks: gear with a tight truncation error; the
            # defaults stall on npn13G2 ("timestep too small") when Q2 empties
            # a heavy load in tens of ps (ff, 1.32 V)
            ".option method=gear trtol=0.15",
            f".temp {corner.temp}",
            f".param vdd={corner.vdd}"]


def arc_circuit(cell: CharCell, arc: Arc, corner: Corner, kit: Path, netlist: Path) -> str:
    if arc.edge:
        return opening_circuit(cell, arc, corner, kit, netlist)
    side = dict(arc.side)
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, {arc.related} to {arc.output}")
    lines += [f".include {netlist}",
              ".param tr=1e-10 t1=2e-11 t2=5e-9 cl=1e-15",
              "Vdd vdd 0 {vdd}",
              "Vss vss 0 0"]
    for pin in cell.inputs:
        n = pin.lower()
        if pin == arc.related:
            lines.append(f"V{n} {n} 0 pwl(0 0 {{t1}} 0 {{t1+tr}} {{vdd}} {{t2}} {{vdd}} {{t2+tr}} 0)")
        else:
            lines.append(f"V{n} {n} 0 {{{'vdd' if side[pin] else '0'}}}")
    nodes = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p.lower()) for p in cell.ports)
    lines.append(f"Xdut {nodes} {cell.name}")
    for o in cell.outputs:
        lines.append(f"Cl_{o.lower()} {o.lower()} 0 {{cl}}" if o == arc.output else
                     f"Cl_{o.lower()} {o.lower()} 0 1f")
    rel, out = arc.related.lower(), arc.output.lower()
    lines += [f".save v({rel}) v({out}) i(vdd) i(v{rel})", ".end", ""]
    return "\n".join(lines)


def dut_lines(cell: CharCell) -> list[str]:
    """The cell on nodes named as its pins, its output loaded by {cl}."""
    nodes = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p.lower()) for p in cell.ports)
    return [f"Xdut {nodes} {cell.name}",
            *(f"Cl_{o.lower()} {o.lower()} 0 {{cl}}" for o in cell.outputs)]


def opening_circuit(cell: CharCell, arc: Arc, corner: Corner, kit: Path, netlist: Path) -> str:
    """A latch's enable opening twice, on the other level each time: the
    enable falls (tf), the data moves (thold after), the enable rises with
    the point's ramp at t1 (Q rises); then again from tm, and at t2 Q falls."""
    lt = cell.latch
    en, dn, out = lt.enable.lower(), lt.data.lower(), arc.output.lower()
    fast = ramp_ns(SLEW_NS[0])
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, {arc.related} "
                                f"opening to {arc.output}")
    lines += [f".include {netlist}",
              ".param tr=1e-10 t1=2e-9 tm=6e-9 t2=8e-9 cl=1e-15",
              f".param tf={_fmt(fast)}n thold={_fmt(lt.closed_ns)}n tsetup={_fmt(SETUP_GAP_NS)}n",
              ".param tlead = {2 * tf + thold + tsetup}",
              "Vdd vdd 0 {vdd}",
              "Vss vss 0 0",
              f"V{en} {en} 0 pwl(0 {{vdd}} {{t1 - tlead}} {{vdd}} {{t1 - tlead + tf}} 0 "
              "{t1} 0 {t1 + tr} {vdd} {tm} {vdd} {tm + tf} 0 {t2} 0 {t2 + tr} {vdd})",
              f"V{dn} {dn} 0 pwl(0 0 {{t1 - tsetup - tf}} 0 {{t1 - tsetup}} {{vdd}} "
              "{t2 - tsetup - tf} {vdd} {t2 - tsetup} 0)",
              *dut_lines(cell),
              f".save v({en}) v({out}) i(vdd) i(v{en})", ".end", ""]
    return "\n".join(lines)


def leak_circuit(cell: CharCell, corner: Corner, kit: Path, netlist: Path) -> str:
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, leakage")
    ins = cell.inputs
    lines += [f".include {netlist}",
              ".param " + " ".join([f"l{p.lower()}=0" for p in ins] or ["lnone=0"]),
              "Vdd vdd 0 {vdd}",
              "Vss vss 0 0"]
    for p in ins:
        lines.append(f"V{p.lower()} {p.lower()} 0 {{l{p.lower()}*vdd}}")
    nodes = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p.lower()) for p in cell.ports)
    lines += [f"Xdut {nodes} {cell.name}", ".save i(vdd)", ".end", ""]
    return "\n".join(lines)


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def point_lines(corner: Corner, p: Point, load: str | None = None,
                then: list[str] | None = None) -> list[str]:
    """Control lines of one point: set it, run it, measure both edges, print,
    destroy.  load replaces the point's load by an expression (`$&name`);
    then are lines run before the destroy.  The slews stay in vsa (first
    edge) and vsb (second), in ps."""
    v = corner.vdd
    arc = p.arc
    rel, out = arc.related.lower(), arc.output.lower()
    tr = ramp_ns(p.slew_ns)
    step = p.tstop_ns / STEPS_PER_WINDOW
    c = [f"alterparam tr={_fmt(tr)}n",
         f"alterparam t1={_fmt(p.t1_ns)}n",
         f"alterparam t2={_fmt(p.t2_ns)}n",
         *([f"alterparam tm={_fmt(p.windows[0][1])}n"] if arc.edge else []),
         f"alterparam cl={load if load is not None else _fmt(p.load_pf) + 'p'}",
         "reset",
         f"tran {_fmt(step)}n {_fmt(p.tstop_ns)}n 0 {_fmt(step)}n"]
    charged = set()
    for w in windows(p):
        edge, in_edge, t_from, t_to, tag = w.out_edge, w.in_edge, w.start_ns, w.end_ns, w.tag
        hi, lo = 0.8 * v, 0.2 * v
        s0, s1 = (lo, hi) if edge == "rise" else (hi, lo)
        c += [f"meas tran d{tag} trig v({rel}) val={_fmt(v / 2)} {in_edge}={w.count} "
              f"targ v({out}) val={_fmt(v / 2)} {edge}=1",
              f"meas tran s{tag} trig v({out}) val={_fmt(s0)} {edge}=1 "
              f"targ v({out}) val={_fmt(s1)} {edge}=1",
              f"meas tran e{tag} find v({out}) at={_fmt(t_to - END_BEFORE_NS)}n",
              f"meas tran q{tag} integ i(vdd) from={_fmt(t_from)}n to={_fmt(t_to)}n",
              f"let vd{tag} = d{tag} * 1e12",
              f"let vs{tag} = s{tag} * 1e12",
              f"let vq{tag} = -q{tag} * 1e15",
              f'echo "{p.key}.cell_{edge}_ps = $&vd{tag}"',
              f'echo "{p.key}.{edge}_transition_ps = $&vs{tag}"',
              f'echo "{p.key}.end_{edge}_v = $&e{tag}"',
              f'echo "{p.key}.q_{edge}_fc = $&vq{tag}"']
        if (p.i, p.j) == CAP_POINT and in_edge not in charged:
            charged.add(in_edge)
            c += [f"meas tran qi{tag} integ i(v{rel}) from={_fmt(t_from)}n to={_fmt(t_to)}n",
                  # charge into the pin on its rise, out of it on its fall
                  f"let vqi{tag} = {'-' if in_edge == 'rise' else ''}qi{tag} * 1e15",
                  f'echo "{p.key}.qin_{in_edge}_fc = $&vqi{tag}"']
    c += then or []
    c.append("destroy all")
    return c


def control(cell: CharCell, corner: Corner, files: dict[str, str], pts=points,
            leakage: bool = True) -> list[str]:
    """Control lines for one cell; files maps circuit role to its file name."""
    from . import latch
    c = []
    if cell.timed:
        for k, arc in enumerate(arcs(cell)):
            c += [f"* {cell.name}: {arc.related} to {arc.output}, side {state_name(dict(arc.side))}",
                  f"source {files[f'arc{k}']}"]
            for p in pts(cell, arc):
                c += point_lines(corner, p, then=latch.keep_relaxed(cell, p))
    if cell.kind == "latch":
        c += latch.control(cell, corner, files)
    if not leakage:
        return c
    if cell.kind == "latch":
        return c + latch.leak_control(cell, corner, files["leak"])
    c += [f"* {cell.name}: leakage", f"source {files['leak']}"]
    for st in leak_states(cell):
        for pin, lv in st.items():
            c.append(f"alterparam l{pin.lower()}={lv}")
        c += ["reset", "op",
              f"let pw = -i(vdd) * {_fmt(corner.vdd)} * 1e12",
              f'echo "{cell.name}.leak.{state_name(st)}.power_pw = $&pw"',
              "destroy all"]
    return c


def lint(deck: str, circuits: dict[str, str]) -> list[str]:
    """What a session deck lacks (design review R10): one thread; a `.save`
    in every circuit it sources; a `destroy all` after every analysis, before
    the next analysis, source or quit."""
    problems = []
    lines = [ln.strip() for ln in deck.splitlines()]
    if "set num_threads=1" not in lines:
        problems.append("the deck does not set num_threads=1")
    for name, text in circuits.items():
        if not any(ln.strip().lower().startswith(".save") for ln in text.splitlines()):
            problems.append(f"{name} has no .save")
    pending = None
    for n, ln in enumerate(lines, 1):
        word = ln.split(" ", 1)[0].lower()
        if word in ("tran", "op", "dc", "ac", "source", "quit") and pending is not None:
            problems.append(f"line {pending}: no destroy all after this analysis")
            pending = None
        if word in ("tran", "op", "dc", "ac"):
            pending = n
        elif ln == "destroy all":
            pending = None
        if word == "source" and ln.split(" ", 1)[-1] not in circuits:
            problems.append(f"line {n}: sources a circuit not written here")
    if pending is not None:
        problems.append(f"line {pending}: no destroy all after this analysis")
    return problems


def write_session(cells: list[CharCell], corner: Corner, kit: Path,
                  netlists: dict[str, Path], rundir: Path, pts=points,
                  leakage: bool = True,
                  title: str = "jetclock characterisation session") -> tuple[Path, list[str]]:
    """Write every circuit and the session deck into rundir; return the deck
    and the names it prints.  pts(cell, arc) gives the points of an arc."""
    rundir.mkdir(parents=True, exist_ok=True)
    ctl = ["set num_threads=1", "set numdgt=10"]
    names = []
    circuits: dict[str, str] = {}
    from . import latch     # which imports this module
    for cell in cells:
        files = {}
        if cell.timed:
            for k, arc in enumerate(arcs(cell)):
                f = f"{cell.name}.arc{k}.cir"
                circuits[f] = arc_circuit(cell, arc, corner, kit, netlists[cell.name])
                files[f"arc{k}"] = f
        if cell.kind == "latch":
            for role, body in latch.circuits(cell, corner, kit, netlists[cell.name]).items():
                f = f"{cell.name}.{role}.cir"
                circuits[f] = body
                files[role] = f
        if leakage:
            f = f"{cell.name}.leak.cir"
            circuits[f] = (latch.leak_circuit(cell, corner, kit, netlists[cell.name])
                           if cell.kind == "latch" else
                           leak_circuit(cell, corner, kit, netlists[cell.name]))
            files["leak"] = f
        ctl += control(cell, corner, files, pts, leakage)
        names += expected(cell, pts, leakage)
    return finish(rundir, f"{title}, corner {corner.name}", ctl, circuits), names


def arc_session(cells: list[CharCell], corner: Corner, kit: Path, netlists: dict[str, Path],
                rundir: Path, title: str, control, arcs_of=arcs) -> tuple[Path, list[str]]:
    """A session over every arc (arcs_of) of the cells: control(cell, arc,
    k, file) gives each arc's control lines and printed names."""
    rundir.mkdir(parents=True, exist_ok=True)
    ctl = ["set num_threads=1", "set numdgt=10"]
    circuits, names = {}, []
    for cell in cells:
        for k, arc in enumerate(arcs_of(cell)):
            f = f"{cell.name}.arc{k}.cir"
            circuits[f] = arc_circuit(cell, arc, corner, kit, netlists[cell.name])
            c, n = control(cell, arc, k, f)
            ctl += c
            names += n
    return finish(rundir, title, ctl, circuits), names


def finish(rundir: Path, title: str, ctl: list[str], circuits: dict[str, str]) -> Path:
    """Lint the session, then write its circuits and char.sp into rundir."""
    text = "\n".join([f"* {title}",
                      "* generated by jetclock.char.deck; one ngspice session, one thread",
                      ".control", *ctl, "quit", ".endc", ".end", ""])
    problems = lint(text, circuits)
    if problems:
        raise ToolError("the generated deck is unfit: " + "; ".join(problems))
    for f, body in circuits.items():
        (rundir / f).write_text(body)
    deck = rundir / "char.sp"
    deck.write_text(text)
    return deck


def spiceinit(kit: Path) -> str:
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    return "\n".join(["* generated by jetclock.char.deck", "set num_threads=1", "set ng_nomodcheck",
                      *[f"osdi {osdi / n}" for n in ("psp103.osdi", "psp103_nqs.osdi",
                                                      "r3_cmc.osdi", "mosvar.osdi")], ""])
