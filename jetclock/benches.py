"""python -m jetclock benches: benches/vce.sp and benches/swing.sp from the
Liberty's loads, slews and half periods.

vce's loads are the Liberty's least and greatest (max_capacitance, which the
rating derives) and its slews the table's least and greatest; swing runs
each cell at its rated use, max_capacitance and the input's min_pulse_width
(architecture, section 10).  Each BiCMOS cell of the library is in both: a
latch with its enable held at 1 and its data toggled.  The decks are written
from the slow Liberty, never by hand, and [[rebuilt]] holds the committed
decks to fresh ones.
"""

from dataclasses import dataclass
from pathlib import Path

from .char.cells import evaluate
from .char.spice import ramp_ns
from .char.liberty import Group
from .char.lookup import arc_tables, load
from .layout import CELLS as LIBRARY
from .tools import ROOT, ToolError

LIBERTY = Path("liberty") / "jc_slow.lib"
HALF_PERIOD_NS = 20.0       # settles the slowest edge at the greatest load
STEP_PS = 5.0               # the shunts' kick lasts tens of ps
LEAD_NS = 1.0               # swing: the input's first ramp starts here
PERIODS = 3                 # swing: periods read after the settled start


def _instances(cdl: Path) -> list[list[str]]:
    """The words of each device and instance line of a schematic."""
    try:
        text = cdl.read_text()
    except OSError as e:
        raise ToolError(f"{cdl}: cannot read the schematic: {e}") from None
    return [ln.split() for ln in text.splitlines()
            if ln.strip() and ln.lstrip()[0] not in "*." and ln.split()[0][0].upper() in "XMQ"]


def _npns(root: Path, cell: str, seen: tuple[str, ...] = ()) -> list[tuple[str, str, str]]:
    """Each npn13G2 of the cell's schematic, itself or in a cell of netlists/
    that it instantiates: its path, and the nets of the cell that its
    collector and emitter lie on (an inner net by its own name)."""
    if cell in seen:
        raise ToolError(f"{cell}: its schematic instantiates itself ({' > '.join(seen + (cell,))})")
    out = []
    for words in _instances(root / "netlists" / f"{cell}.cdl"):
        plain = [w for w in words[1:] if "=" not in w]
        if any(w.lower() == "npn13g2" for w in words):
            out.append((words[0], plain[0], plain[2]))
        elif plain and (root / "netlists" / f"{plain[-1]}.cdl").is_file():
            pins = dict(zip(_ports(root / "netlists" / f"{plain[-1]}.cdl"), plain[:-1]))
            out += [(f"{words[0]}.{q}", pins.get(c, c), pins.get(e, e))
                    for q, c, e in _npns(root, plain[-1], seen + (cell,))]
    return out


def holds_npn(root: Path, cell: str) -> bool:
    """Whether the cell's schematic holds an npn13G2, itself or in a cell of
    netlists/ that it instantiates."""
    return bool(_npns(root, cell))


def npn_pins(root: Path, cell: str) -> list[tuple[str, str, str]]:
    """_npns, each on the cell's pins; one on an inner net fails: the benches
    read the cell at its pins."""
    ports = _ports(root / "netlists" / f"{cell}.cdl")
    out = _npns(root, cell)
    for q, c, e in out:
        inner = [n for n in (c, e) if n not in ports]
        if inner:
            raise ToolError(f"{cell}: {q} has its collector or emitter on {inner[0]}, not a pin")
    return out


def bicmos_cells(root: Path = ROOT, library: list[str] | None = None) -> list[str]:
    """The library's cells (default: every drawn cell) with an npn13G2."""
    return [c for c in (LIBRARY if library is None else library) if holds_npn(root, c)]


def _ports(cdl: Path) -> list[str]:
    for line in cdl.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            return words[2:]
    raise ToolError(f"{cdl}: no .SUBCKT line")


def _cell(lib_path: Path, cell: str) -> Group:
    found = load(lib_path).find("cell", cell)
    if len(found) != 1:
        raise ToolError(f"{lib_path}: cell {cell} is {'missing' if not found else 'repeated'}")
    return found[0]


def rated(lib_path: Path, cell: str, related: str) -> tuple[list[float], list[float], str]:
    """Least and greatest input slew (ns) and load (pF: the first load of the
    tables, and max_capacitance) of a one-output cell, and the output pin."""
    lib = load(lib_path)
    outs = [p for p in _cell(lib_path, cell).find("pin") if p.attrs.get("direction") == "output"]
    if len(outs) != 1:
        raise ToolError(f"{lib_path}: {cell} has {len(outs)} outputs; the bench takes one")
    out_pin = outs[0].args[0]
    try:
        cmax = float(outs[0].attrs["max_capacitance"])
    except (KeyError, ValueError) as e:
        raise ToolError(f"{lib_path}: {cell}: no readable max_capacitance: {e}") from None
    slews, loads, _ = arc_tables(lib, cell, related, out_pin)["cell_rise"]
    if not 0 < loads[0] < cmax:
        raise ToolError(f"{lib_path}: {cell}: loads {loads[0]} to {cmax} pF are not a range")
    return [slews[0], slews[-1]], [loads[0], cmax], out_pin


@dataclass(frozen=True)
class Drive:
    """How the benches run a cell: one input toggled, the others held."""
    ports: list[str]            # the CDL's order
    toggled: str
    held: dict[str, int]        # a latch's enable at 1
    output: str


def drive(root: Path, lib_path: Path, cell: str) -> Drive:
    """The toggled input: the one input, or a latch's data with its enable
    held at 1; the pins as the schematic and the Liberty both give them."""
    ports = _ports(root / "netlists" / f"{cell}.cdl")
    group = _cell(lib_path, cell)
    pins = {p.args[0]: p.attrs.get("direction") for p in group.find("pin")}
    signals = [p for p in ports if p not in ("VDD", "VSS")]
    if sorted(signals) != sorted(pins):
        raise ToolError(f"{cell}: the schematic's pins {signals} are not the Liberty's {sorted(pins)}")
    ins = [p for p in signals if pins[p] == "input"]
    outs = [p for p in signals if pins[p] == "output"]
    if len(outs) != 1:
        raise ToolError(f"{cell}: the bench takes one output, not {outs}")
    latches = group.find("latch")
    if latches:
        data, enable = (str(latches[0].attrs.get(k, "")) for k in ("data_in", "enable"))
        if sorted((data, enable)) != sorted(ins):
            raise ToolError(f"{lib_path}: {cell}: its latch's data_in {data!r} and enable {enable!r} "
                            f"are not its inputs {ins}")
        return Drive(ports, data, {enable: 1}, outs[0])
    if len(ins) != 1:
        raise ToolError(f"{cell}: the bench takes one input and one output, not {signals}")
    return Drive(ports, ins[0], {}, outs[0])


def _nodes(d: Drive, n: str) -> str:
    """The instance's nodes: the toggled input a_n, the output x_n."""
    nodes = {d.toggled: f"a_{n}", d.output: f"x_{n}", "VDD": "vdd", "VSS": "0",
             **{p: "vdd" if lv else "0" for p, lv in d.held.items()}}
    return " ".join(nodes[p] for p in d.ports)


def _cells(root: Path) -> list[str]:
    cells = bicmos_cells(root)
    if not cells:
        raise ToolError("no cell's schematic holds an npn13G2")
    return cells


def _pin_node(d: Drive, n: str, pin: str) -> str | None:
    """A pin of instance n as the deck's node: None for VSS, ground."""
    node = _nodes(d, n).split()[d.ports.index(pin)]
    return None if node == "0" else f"v({node})"


def _vce_terms(d: Drive, n: str, pins: list[tuple[str, str, str]]) -> list[str]:
    """The greatest V(collector) - V(emitter) of each npn13G2 of instance n."""
    terms = []
    for _, c, e in pins:
        vc, ve = _pin_node(d, n, c), _pin_node(d, n, e)
        diff = " - ".join(v for v in (vc, ve) if v) if vc else f"-{ve}"
        terms.append(f"vecmax({diff})")
    return terms


def vce_deck(root: Path = ROOT, views: Path | None = None) -> str:
    """The deck; the Liberty is read under views (default: root)."""
    cells = _cells(root)
    lines = ["* vce: Vce and rebound of every BiCMOS cell; generated by "
             "python -m jetclock benches from liberty/jc_slow.lib, do not edit",
             "* vce_max_v: the highest Vce of any npn13G2; rebound_frac: how far an",
             "* output goes back past the band around its new rail once in it, of VDD.",
             "* Each cell toggles with no load and with the Liberty's least and greatest",
             "* load, each at the least and greatest input slew; a latch toggles its data",
             "* with its enable held at 1.  Each npn13G2's Vce is read between the",
             "* cell's pins that its collector and emitter lie on (netlists/).",
             ".param vsup = {vdd}",
             f".param thalf = {HALF_PERIOD_NS:g}n",
             "Vdd vdd 0 {vsup}"]
    vce, rebound, reads = [], [], []
    lib = (views or root) / LIBERTY
    for cell in cells:
        d = drive(root, lib, cell)
        if not _follows(lib, cell, d.toggled, d.output):
            raise ToolError(f"{cell}: {d.output} does not follow {d.toggled}; the rebound reads a following output")
        pins = npn_pins(root, cell)
        (s_lo, s_hi), (c_lo, c_hi), _ = rated(lib, cell, d.toggled)
        k = 0
        for slew in (s_lo, s_hi):
            for load_pf in (None, c_lo, c_hi):
                k += 1
                n = f"{cell}_{k}"
                ramp = f"{slew / 0.6:.6g}n"
                lines.append(f"Va_{n} a_{n} 0 pulse(0 {{vsup}} 1n {ramp} {ramp} {{thalf}} {{2 * thalf}})")
                lines.append(f"X{n} {_nodes(d, n)} {cell}")
                if load_pf is not None:
                    lines.append(f"C_{n} x_{n} 0 {load_pf:.6g}p")
                vce += _vce_terms(d, n, pins)
                reads += [ln for ln in _rebound(VcePoint(n, slew, load_pf)) if not ln.startswith("echo")]
                rebound.append(f"{n}_x_rebound_frac")
    lines += [".control", f"tran {STEP_PS:g}p {4 * HALF_PERIOD_NS + 1:g}n 0 {STEP_PS:g}p"]
    lines += [*extreme_lines(vce, "vce"), 'echo "vce_max_v = $&vce"']
    lines += [*reads, *extreme_lines(rebound, "rebound"), 'echo "rebound_frac = $&rebound"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class RatedUse:
    cell: str
    drive: Drive
    input: str
    output: str
    follows: bool           # the output follows the input (else it inverts it)
    slew_ns: float          # the tables' greatest input slew, 20-80 %
    load_pf: float          # max_capacitance
    high_ns: float          # min_pulse_width_high of the input, 50 % to 50 %
    low_ns: float           # min_pulse_width_low

    @property
    def ramp_ns(self) -> float:
        return ramp_ns(self.slew_ns)


def _half_periods(lib_path: Path, cell: str, pin: str) -> tuple[float, float]:
    """min_pulse_width_high and _low (ns) of an input pin."""
    (group,) = load(lib_path).find("cell", cell)
    pins = group.find("pin", pin)
    if len(pins) != 1 or pins[0].attrs.get("direction") != "input":
        raise ToolError(f"{lib_path}: {cell}: no input pin {pin}")
    out = []
    for k in ("min_pulse_width_high", "min_pulse_width_low"):
        try:
            out.append(float(pins[0].attrs[k]))
        except (KeyError, ValueError) as e:
            raise ToolError(f"{lib_path}: {cell}.{pin}: no readable {k}: {e}") from None
        if out[-1] <= 0:
            raise ToolError(f"{lib_path}: {cell}.{pin}: {k} {out[-1]} is not positive")
    return out[0], out[1]


def _follows(lib_path: Path, cell: str, pin: str, out_pin: str) -> bool:
    """Whether the output's function follows the input or inverts it; a
    latch's output follows its data when it is the latch's state."""
    (group,) = load(lib_path).find("cell", cell)
    fn = str(group.find("pin", out_pin)[0].attrs.get("function", ""))
    for latch in group.find("latch"):
        if pin == latch.attrs.get("data_in") and fn.strip() in latch.args:
            return fn.strip() == latch.args[0]
    try:
        levels = (evaluate(fn, {pin: 0}), evaluate(fn, {pin: 1}))
    except ValueError as e:
        raise ToolError(f"{lib_path}: {cell}.{out_pin}: function {fn!r}: {e}") from None
    if levels[0] == levels[1]:
        raise ToolError(f"{lib_path}: {cell}.{out_pin}: function {fn!r} does not switch with {pin}")
    return levels == (0, 1)


def rated_use(root: Path, views: Path, cell: str) -> RatedUse:
    """A cell's rated use, from the Liberty under views."""
    lib = views / LIBERTY
    d = drive(root, lib, cell)
    pin = d.toggled
    (_, slew), (_, cmax), out_pin = rated(lib, cell, pin)
    high, low = _half_periods(lib, cell, pin)
    use = RatedUse(cell, d, pin, out_pin, _follows(lib, cell, pin, out_pin), slew, cmax, high, low)
    for k, w in (("high", high), ("low", low)):
        if w < use.ramp_ns:
            raise ToolError(f"{lib}: {cell}.{pin}: min_pulse_width_{k} {w:g} ns is shorter than "
                            f"the input's ramp ({use.ramp_ns:.6g} ns), which the bench cannot drive")
    return use


def _reading(n: str, t: str, high: bool) -> list[str]:
    """Read the output at the instant t; fold it into voh (high) or vol."""
    worst, word = ("voh", "<") if high else ("vol", ">")
    return [f"let t = {t}",
            "let dt = time - t",
            f"let lv = {'0' if high else 'vsup'}",
            f"meas tran lv find v(x_{n}) when dt=0 cross=1",
            "let f = lv / vsup",
            f"if f {word} {worst}", f"  let {worst} = f", "end"]


def swing_deck(root: Path = ROOT, views: Path | None = None) -> str:
    """The deck; the Liberty is read under views (default: root)."""
    uses = [rated_use(root, views or root, c) for c in _cells(root)]
    lines = ["* swing: output levels of every BiCMOS cell at the end of each half period, "
             "at its rated load and toggle rate; generated by python -m jetclock benches "
             "from liberty/jc_slow.lib, do not edit",
             "* Rated use (architecture, section 10): each output drives its max_capacitance,",
             "* and its input, straight ramps of the tables' greatest slew, is high for the",
             "* pin's min_pulse_width_high and low for its min_pulse_width_low, 50 % to 50 %;",
             "* a latch's data is that input, with its enable held at 1:"]
    lines += [f"*   {u.cell}: {u.output} {u.load_pf:g} pF; {u.input} high {u.high_ns:g} ns, "
              f"low {u.low_ns:g} ns, slew {u.slew_ns:g} ns"
              + "".join(f"; {p} held at {lv}" for p, lv in u.drive.held.items()) for u in uses]
    lines += ["* Each input starts low at the operating point and first rises at tlead; each",
              "* output level is read where the next input ramp starts, over nper periods.",
              "* vol_frac is the highest low level and voh_frac the lowest high level, of VDD.",
              ".param vsup = {vdd}",
              f".param tlead = {LEAD_NS:g}n",
              f".param nper = {PERIODS}",
              f".param tstep = {STEP_PS:g}p"]
    for u in uses:
        n = u.cell
        lines += [f".param slew_{n} = {u.slew_ns:.6g}n",
                  f".param tramp_{n} = {{slew_{n} / 0.6}}",
                  f".param cl_{n} = {u.load_pf:.6g}p",
                  f".param thi_{n} = {u.high_ns:.6g}n",
                  f".param tlo_{n} = {u.low_ns:.6g}n"]
    last = max(uses, key=lambda u: PERIODS * (u.high_ns + u.low_ns) + u.ramp_ns).cell
    lines.append(f".param tstop = {{tlead + nper * (thi_{last} + tlo_{last}) + tramp_{last}}}")
    shown = ["vsup", "tlead", "nper", "tstep", "tstop"]
    shown += [f"{k}_{u.cell}" for u in uses for k in ("thi", "tlo")]
    lines += [f".csparam {k} = {{{k}}}" for k in shown]
    lines.append("Vdd vdd 0 {vsup}")
    for u in uses:
        n = u.cell
        lines += [f"Va_{n} a_{n} 0 pulse(0 {{vsup}} {{tlead}} {{tramp_{n}}} {{tramp_{n}}} "
                  f"{{thi_{n} - tramp_{n}}} {{thi_{n} + tlo_{n}}})",
                  f"X{n} {_nodes(u.drive, n)} {n}",
                  f"C_{n} x_{n} 0 {{cl_{n}}}"]
    lines += [".save " + " ".join(f"v(x_{u.cell})" for u in uses),
              ".control",
              "set num_threads=1",
              "tran $&tstep $&tstop 0 $&tstep",
              "* vol and voh start at an output's extremes, within which every reading lies",
              f"let vol = vecmin(v(x_{uses[0].cell})) / vsup",
              f"let voh = vecmax(v(x_{uses[0].cell})) / vsup",
              "* t is found by `when dt=0`, to full precision (a $& substitution keeps",
              "* 6 digits); a reading ngspice cannot make leaves lv at the wrong rail"]
    for u in uses:
        n = u.cell
        body = (_reading(n, f"tlead + thi_{n} + k * (thi_{n} + tlo_{n})", u.follows)
                + _reading(n, f"tlead + (k + 1) * (thi_{n} + tlo_{n})", not u.follows)
                + ["let k = k + 1"])
        lines += [f"* {n}: {u.output} {'follows' if u.follows else 'inverts'} {u.input}",
                  "let k = 0", "while k < nper", *("  " + x for x in body), "end"]
    lines += ['echo "vol_frac = $&vol"', 'echo "voh_frac = $&voh"', ".endc", ".end", ""]
    return "\n".join(lines)


def write(out: Path | None = None, root: Path = ROOT) -> list[Path]:
    """benches/vce.sp and benches/swing.sp under out (default: root), from
    out's Liberty; neither is written unless both can be."""
    base = out if out else root
    decks = {"vce.sp": vce_deck(root, base), "swing.sp": swing_deck(root, base)}
    paths = []
    for name, text in decks.items():
        path = base / "benches" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths.append(path)
    return paths


# --- the Vce row's points on a schematic (a candidate of doc/pullup.md) --------------------
@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list[str]
    devices: list[list[str]]    # the words of each element line: name, nets, model, parameters


def subckt(path: Path) -> Subckt:
    """The one .subckt of a hand-written schematic, continuation lines joined."""
    try:
        text = path.read_text()
    except OSError as e:
        raise ToolError(f"{path}: cannot read the schematic: {e}") from None
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    heads = [k for k, s in enumerate(lines) if s.split()[0].lower() == ".subckt"]
    ends = [k for k, s in enumerate(lines) if s.split()[0].lower() == ".ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ToolError(f"{path}: not one .subckt ... .ends")
    words = lines[heads[0]].split()
    if len(words) < 3:
        raise ToolError(f"{path}: .subckt {' '.join(words[1:])} has no ports")
    devices = []
    for s in lines[heads[0] + 1:ends[0]]:
        w = s.split()
        if w[0][0].upper() not in "XCRVEB":
            raise ToolError(f"{path}: {w[0]}: only X, C, R, V, E and B elements are read")
        devices.append(w)
    return Subckt(words[1], words[2:], devices)


def _model(words: list[str]) -> tuple[str, list[str]]:
    """A device line's model and nets: its last and other words that hold no '='."""
    plain = [w for w in words[1:] if "=" not in w]
    return plain[-1].lower(), plain[:-1]


def devices(sub: Subckt, model: str) -> list[tuple[str, list[str]]]:
    """Each device of a model with four nets: its name and nets."""
    out = []
    for w in sub.devices:
        m, nets = _model(w)
        if m == model.lower():
            if len(nets) != 4:
                raise ToolError(f"{sub.name}: {w[0]}: {model} takes four nets, not {nets}")
            out.append((w[0], nets))
    return out


def npns(sub: Subckt) -> list[tuple[str, str, str, str]]:
    """Each npn13G2: its name, collector, base and emitter."""
    out = [(name, c, b, e) for name, (c, b, e, _) in devices(sub, "npn13G2")]
    if not out:
        raise ToolError(f"{sub.name}: no npn13G2")
    return out


def well_pmos(sub: Subckt, supply: str = "VDD") -> list[tuple[str, str, str, str]]:
    """Each sg13_hv_pmos whose body is not the supply (an NWell of its own):
    its name, drain, source and body."""
    return [(name, d, s, b) for name, (d, _, s, b) in devices(sub, "sg13_hv_pmos") if b != supply]


@dataclass(frozen=True)
class VcePoint:
    tag: str                    # p1, p2, ...
    slew_ns: float
    load_pf: float | None       # None: no external load


def vce_points(slews_ns: list[float], loads_pf: list[float | None]) -> list[VcePoint]:
    pts = [(s, c) for s in slews_ns for c in loads_pf]
    return [VcePoint(f"p{k}", s, c) for k, (s, c) in enumerate(pts, 1)]


def _node(net: str, ports: dict[str, str], inst: str) -> str:
    """A net of the schematic as ngspice names it from the top: a port's
    top-level node, or the instance's inner node."""
    top = ports.get(net, f"{inst.lower()}.{net.lower()}")
    return "0" if top == "0" else f"v({top})"


def extreme_lines(terms: list[str], out: str, greatest: bool = True) -> list[str]:
    """ngspice lines that set `out` to the greatest (or least) of terms, each
    step a new vector, so that a term that ngspice cannot make (a failed
    measure) leaves `out` unset and its echo garbled, never a stale value."""
    sign = "+" if greatest else "-"
    lines = [f"let {out}_0 = {terms[0]}"]
    for k, t in enumerate(terms[1:], 1):
        a = f"{out}_{k - 1}"
        lines.append(f"let {out}_{k} = ({a} + ({t}) {sign} abs({a} - ({t}))) / 2")
    return lines + [f"let {out} = {out}_{len(terms) - 1}"]


REBOUND_BAND = 0.10     # of VDD: the icg_glitch row's bound on a clock output's excursion


def _rebound(p: VcePoint) -> list[str]:
    """How far X goes back past the band around its new rail, of VDD, once it
    has entered it, over the first rise and fall: 0 when it stays inside."""
    x = f"v(x_{p.tag})"
    ramp = ramp_ns(p.slew_ns)
    fall_at = f"{1 + ramp + HALF_PERIOD_NS:.6g}n"          # A's first fall starts
    next_rise = f"{1 + 2 * HALF_PERIOD_NS:.6g}n"
    band = REBOUND_BAND
    t = p.tag
    fig = f"{t}_x_rebound_frac"
    return [f"let vh_{t} = {1 - band:g} * v(vdd)[0]", f"let vl_{t} = {band:g} * v(vdd)[0]",
            f"meas tran tr_{t} when {x}=$&vh_{t} rise=1",
            f"meas tran lo_{t} min {x} from=$&tr_{t} to={fall_at}",
            f"meas tran tf_{t} when {x}=$&vl_{t} fall=1",
            f"meas tran hi_{t} max {x} from=$&tf_{t} to={next_rise}",
            *extreme_lines(["0", f"(vh_{t} - lo_{t}) / v(vdd)[0]", f"(hi_{t} - vl_{t}) / v(vdd)[0]"], fig),
            f'echo "{fig} = $&{fig}"']


def schematic_vce_deck(schematic: Path, points: list[VcePoint], root: Path = ROOT) -> tuple[str, list[str]]:
    """The Vce row's points on a schematic whose ports are A X VDD VSS: at
    each point each npn13G2's greatest V(collector) - V(emitter) and reverse
    V(emitter) - V(base), the output's extremes and rebound, and the greatest forward
    bias of a diffusion over its body in any NWell not on VDD; the deck and
    the names it prints."""
    sub = subckt(schematic)
    if sorted(sub.ports) != ["A", "VDD", "VSS", "X"]:
        raise ToolError(f"{schematic}: ports {sub.ports}, not A X VDD VSS")
    qs, wells = npns(sub), well_pmos(sub)
    try:
        rel = schematic.resolve().relative_to(root.resolve())
    except ValueError:
        rel = schematic
    lines = [f"* vce on the schematic {rel}: the Vce row's points; generated by "
             "jetclock.benches.schematic_vce_deck, do not edit",
             f".include {schematic.resolve()}",
             ".param vsup = {vdd}",
             f".param thalf = {HALF_PERIOD_NS:g}n",
             "Vdd vdd 0 {vsup}"]
    for p in points:
        ramp = f"{ramp_ns(p.slew_ns):.6g}n"
        lines.append(f"* {p.tag}: input slew {p.slew_ns:g} ns, "
                     + ("no load" if p.load_pf is None else f"load {p.load_pf:.6g} pF"))
        lines.append(f"Va_{p.tag} a_{p.tag} 0 pulse(0 {{vsup}} 1n {ramp} {ramp} {{thalf}} {{2 * thalf}})")
        nodes = {"A": f"a_{p.tag}", "X": f"x_{p.tag}", "VDD": "vdd", "VSS": "0"}
        lines.append(f"X{p.tag} {' '.join(nodes[q] for q in sub.ports)} {sub.name}")
        if p.load_pf is not None:
            lines.append(f"C_{p.tag} x_{p.tag} 0 {p.load_pf:.6g}p")
    lines += [".control", "set num_threads=1",
              f"tran {STEP_PS:g}p {4 * HALF_PERIOD_NS + 1:g}n 0 {STEP_PS:g}p"]
    names = []
    for p in points:
        ports = {"A": f"a_{p.tag}", "X": f"x_{p.tag}", "VDD": "vdd", "VSS": "0"}
        inst = f"x{p.tag}"
        v = lambda net: _node(net, ports, inst)  # noqa: E731
        for q, c, b, e in qs:
            n = q.lower().lstrip("x")
            for fig, expr in ((f"{p.tag}_{n}_vce_v", f"{v(c)} - {v(e)}"),
                              (f"{p.tag}_{n}_vbe_rev_v", f"{v(e)} - {v(b)}")):
                lines += [f"let {fig} = vecmax({expr})", f'echo "{fig} = ${fig}"'.replace("$", "$&")]
                names.append(fig)
        for fig, fn in ((f"{p.tag}_x_min_v", "vecmin"), (f"{p.tag}_x_max_v", "vecmax")):
            lines += [f"let {fig} = {fn}(v(x_{p.tag}))", f'echo "{fig} = $&{fig}"']
            names.append(fig)
        lines += _rebound(p)
        names.append(f"{p.tag}_x_rebound_frac")
        if wells:
            fig = f"{p.tag}_well_fwd_v"
            terms = [f"vecmax({v(a)} - {v(body)})" for _, d, s, body in wells for a in (d, s)]
            lines += [*extreme_lines(terms, fig), f'echo "{fig} = $&{fig}"']
            names.append(fig)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names
