"""The ngspice text that every kind of cell shares (architecture, section
10, Levels): the header, the sources and the cell on its pins, one table
point's lines, and the session deck around them."""

from dataclasses import dataclass
from pathlib import Path

from ..tools import ToolError
from .cells import SLEW_NS, Arc, CharCell, arcs
from .corners import Corner

T_START_NS = 0.02       # input edge starts here
SETTLE_TAU = 6.0        # time constants of the output after the input edge
SETTLE_FIXED_NS = 0.2
C_PAR_PF = 0.01         # output capacitance of the cell itself, for windows only
STEPS_PER_EDGE = 10     # a point's longest step: its output's faster slew (20-80 %) over this
GUESS_SHARE = 0.8       # a point runs again when its output is faster than this share of the guess
RUNS = 3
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
    return m + ["step_ps"]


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
              f".param tf={fmt(fast)}n thold={fmt(lt.closed_ns)}n tsetup={fmt(SETUP_GAP_NS)}n",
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


def fmt(x: float) -> str:
    return f"{x:.6g}"


def point_lines(corner: Corner, p: Point, load: str | None = None,
                then: list[str] | None = None, guess: str | None = None) -> list[str]:
    """Control lines of one point: set it, run it, measure both edges, print,
    destroy.  load replaces the point's load by an expression (`$&name`);
    then are lines run before the destroy.  The slews stay in vsa (first
    edge) and vsb (second), in ps, and the faster of them in the variable
    osl.  The longest step is the output's faster slew over STEPS_PER_EDGE:
    guessed from the variable guess (ps), or from the input's slew at an
    arc's first point; a run whose output is faster than GUESS_SHARE of the
    guess runs again from its own slews, at most RUNS times.  The input's
    ramp needs no cap: ngspice cuts the step to a tenth of the ramp at the
    source's corners (tests/test_step.py)."""
    v = corner.vdd
    arc = p.arc
    rel, out = arc.related.lower(), arc.output.lower()
    tr = ramp_ns(p.slew_ns)
    c = [f"alterparam tr={fmt(tr)}n",
         f"alterparam t1={fmt(p.t1_ns)}n",
         f"alterparam t2={fmt(p.t2_ns)}n",
         *([f"alterparam tm={fmt(p.windows[0][1])}n"] if arc.edge else []),
         f"alterparam cl={load if load is not None else fmt(p.load_pf) + 'p'}",
         "reset",
         f"set lim = ${guess}" if guess else f"set lim = {fmt(p.slew_ns * 1e3)}"]
    c += ["let runs = 0",
          "set go = 1",
          "while $go > 0",
          "  let runs = runs + 1",
          f"  let stp = $lim / {STEPS_PER_EDGE} * 1e-12",
          f"  tran $&stp {fmt(p.tstop_ns)}n 0 $&stp"]
    charged = set()
    shown = []
    for w in windows(p):
        edge, in_edge, t_from, t_to, tag = w.out_edge, w.in_edge, w.start_ns, w.end_ns, w.tag
        hi, lo = 0.8 * v, 0.2 * v
        s0, s1 = (lo, hi) if edge == "rise" else (hi, lo)
        c += [f"  meas tran d{tag} trig v({rel}) val={fmt(v / 2)} {in_edge}={w.count} "
              f"targ v({out}) val={fmt(v / 2)} {edge}=1",
              f"  meas tran s{tag} trig v({out}) val={fmt(s0)} {edge}=1 "
              f"targ v({out}) val={fmt(s1)} {edge}=1",
              f"  meas tran e{tag} find v({out}) at={fmt(t_to - END_BEFORE_NS)}n",
              f"  meas tran q{tag} integ i(vdd) from={fmt(t_from)}n to={fmt(t_to)}n",
              f"  let vd{tag} = d{tag} * 1e12",
              f"  let vs{tag} = s{tag} * 1e12",
              f"  let vq{tag} = -q{tag} * 1e15"]
        shown += [f'echo "{p.key}.cell_{edge}_ps = $&vd{tag}"',
                  f'echo "{p.key}.{edge}_transition_ps = $&vs{tag}"',
                  f'echo "{p.key}.end_{edge}_v = $&e{tag}"',
                  f'echo "{p.key}.q_{edge}_fc = $&vq{tag}"']
        if (p.i, p.j) == CAP_POINT and in_edge not in charged:
            charged.add(in_edge)
            c += [f"  meas tran qi{tag} integ i(v{rel}) from={fmt(t_from)}n to={fmt(t_to)}n",
                  # charge into the pin on its rise, out of it on its fall
                  f"  let vqi{tag} = {'-' if in_edge == 'rise' else ''}qi{tag} * 1e15"]
            shown.append(f'echo "{p.key}.qin_{in_edge}_fc = $&vqi{tag}"')
    c += ["  let fast = vsa",
          "  if vsb < fast", "    let fast = vsb", "  end",
          "  set go = 0",
          f"  if fast lt {GUESS_SHARE} * $lim",
          f"    if runs lt {RUNS}",
          '      set lim = "$&fast"',
          "      set go = 1",
          "      destroy all",
          "    end",
          "  end",
          "end",
          'set osl = "$&fast"',
          "let stps = stp * 1e12",
          *shown,
          f'echo "{p.key}.step_ps = $&stps"']
    c += then or []
    c.append("destroy all")
    return c


def table_circuits(cell: CharCell, corner: Corner, kit: Path, netlist: Path) -> dict[str, str]:
    """Each arc's circuit, by role arcK."""
    return {f"arc{k}": arc_circuit(cell, arc, corner, kit, netlist) for k, arc in enumerate(arcs(cell))}


def table_control(cell: CharCell, corner: Corner, files: dict[str, str], pts=points,
                  then=lambda p: []) -> list[str]:
    """Every point of every arc; then(p) gives lines run before its destroy."""
    c = []
    for k, arc in enumerate(arcs(cell)):
        c += [f"* {cell.name}: {arc.related} to {arc.output}, side {state_name(dict(arc.side))}",
              f"source {files[f'arc{k}']}"]
        for p in pts(cell, arc):
            guess = "osl" if p.j > 0 else "osl0" if p.i > 0 else None
            keep = ["set osl0 = $osl"] if p.j == 0 else []
            c += point_lines(corner, p, then=then(p) + keep, guess=guess)
    return c


def table_names(cell: CharCell, pts=points) -> list[str]:
    return [f"{p.key}.{m}" for arc in arcs(cell) for p in pts(cell, arc) for m in measures(cell, p)]


def lint(deck: str, circuits: dict[str, str]) -> list[str]:
    """What a session deck lacks (design review R10): one thread; a `.save`
    in every circuit it sources; a `destroy all` after every analysis, before
    the next analysis, source or quit, in the analysis's own block or one
    around it (a destroy under an `if` of its own may not run)."""
    problems = []
    lines = [ln.strip() for ln in deck.splitlines()]
    if "set num_threads=1" not in lines:
        problems.append("the deck does not set num_threads=1")
    for name, text in circuits.items():
        if not any(ln.strip().lower().startswith(".save") for ln in text.splitlines()):
            problems.append(f"{name} has no .save")
    pending = None          # (line, block depth) of an analysis not yet destroyed
    depth = 0
    for n, ln in enumerate(lines, 1):
        word = ln.split(" ", 1)[0].lower()
        if word in ("tran", "op", "dc", "ac", "source", "quit") and pending is not None:
            problems.append(f"line {pending[0]}: no destroy all after this analysis")
            pending = None
        if word in ("tran", "op", "dc", "ac"):
            pending = (n, depth)
        elif ln == "destroy all" and pending is not None and depth <= pending[1]:
            pending = None
        if word in ("if", "while", "repeat", "dowhile", "foreach"):
            depth += 1
        elif word == "end":
            depth -= 1
        if word == "source" and ln.split(" ", 1)[-1] not in circuits:
            problems.append(f"line {n}: sources a circuit not written here")
    if pending is not None:
        problems.append(f"line {pending[0]}: no destroy all after this analysis")
    return problems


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
                      "* generated by jetclock.char; one ngspice session, one thread",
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
    return "\n".join(["* generated by jetclock.char", "set num_threads=1", "set ng_nomodcheck",
                      *[f"osdi {osdi / n}" for n in ("psp103.osdi", "psp103_nqs.osdi",
                                                      "r3_cmc.osdi", "mosvar.osdi")], ""])
