"""python -m jetclock pullup: the port's pull-up candidates of benches/pullup/,
each a schematic of jc_bibuf_x4 with another pull-up, judged at the Vce
row's own points and measured for the targets of doc/pullup.md."""

import dataclasses
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import template as T
from .benches import (REBOUND_BAND, VcePoint, extreme_lines, rated, schematic_vce_deck, subckt,
                      vce_points, well_pmos)
from .char.cells import LOAD_MIN_PF, RATED_SLEW_NS, SETTLE
from .char.corners import Corner, read_corners
from .char.lookup import load
from .char.pulse import width_ns
from .char.run import run_session
from .char.spice import header, ramp_ns
from .tools import ROOT, ToolError, pdk_root

BENCHES = Path("benches") / "pullup"
LIBERTY = Path("liberty") / "jc_slow.lib"
DRAWN_CELL = "jc_bibuf_x4"
# The BCD-5 port as drawn before unit 5b (benches/pullup/drawn.sp): the
# candidates state the sites they add to it.
DRAWN_SITES = 54
SWING_CORNERS = ("typ", "slow", "fast")

# Vce judged on the schematic: the drawn port read 1.360 V there and 1.3716 V
# extracted (run u3-ci), so its shift is added to every candidate; a node
# the drawn cell lacks (bt) adds as much again for its own wiring.
EXTRACTION_SHIFT_V = 0.012
NEW_NODE_ALLOWANCE_V = 0.012

# Targets (doc/pullup.md): rise and fall into 1 pF at typ, rated load, area
TARGET_DELAY_NS = 1.0
TARGET_RATED_PF = 0.5
TARGET_AREA_UM2 = 325.5
WELL_FWD_LIMIT_V = 0.4          # a p+ diffusion over the bt well: a vertical PNP past this
REBOUND_RESOLUTION = 1e-3       # of VDD: ngspice's reltol, under which a return is the integration's
IDD_LIMIT_NA = 100.0            # the bibuf_idd rows (a test holds both to them)
SWING_LOW, SWING_HIGH = 0.05, 0.95      # the locked swing rows

# Measurements
DRIVE_SLEW_NS = 0.1             # 20-80 %, as doc/study.md's side by side
DRIVE_LOAD_PF = 1.0
SLEW_LOAD_PF = 0.5              # slew at slow with the rule's input slew
FLIP_FLOP_PINS = (("jc_dlat_x1", "GATE"), ("jc_inv_x2", "A"))   # a slave and its master's GATE inverter
TYP_LIBERTY = Path("liberty") / "jc_typ.lib"
WIRE_PF = 0.0025                # a flip-flop's share of clock wire
FLIP_FLOPS = (1, 2, 3, 4, 6, 8)
CLOCK_SLEW_PS = 150.0           # every clock pin at typ (signoff help timing, clocks)
RATING_BRACKET_PF = (LOAD_MIN_PF, 8.0)
RATING_RESOLUTION = 1.01        # the bracket's ratio when the bisection stops
WINDOW_NS = 80.0                # after the input's ramp: the slowest candidate's 1 pF rise at slow
CLOCK_WINDOW_NS = 15.0
SWING_PERIODS = 3


@dataclass(frozen=True)
class Candidate:
    name: str
    path: Path
    subckt: str
    about: list[str]            # the schematic's leading comment lines
    added_sites: int
    wells: list[str]            # bodies of PMOS in an NWell not on VDD
    new_nodes: list[str]        # nets the drawn cell's schematic lacks
    stand_ins: dict[str, str]   # a new net -> the drawn net whose wiring it takes
    wired_from: str | None = None   # the candidate this one adds the drawn cell's wiring to

    @property
    def area_um2(self) -> float:
        return round((DRAWN_SITES + self.added_sites) * T.SITE_W * T.ROW_H, 2)


SITES = re.compile(r"^\*\s*added sites:\s*(-?\d+)\b", re.M | re.I)
STAND_IN = re.compile(r"^\*\s*wiring:\s*(\w+) as (\w+)\s*$", re.M | re.I)


def nets(path: Path) -> set[str]:
    sub = subckt(path)
    return set(sub.ports) | {w for d in sub.devices for w in _nets(d)}


def _nets(words: list[str]) -> list[str]:
    """A device's nets: an X line's before its model, another's first two."""
    if words[0][0].upper() == "X":
        return [w for w in words[1:] if "=" not in w][:-1]
    return words[1:3]


def candidate(path: Path, root: Path = ROOT) -> Candidate:
    sub = subckt(path)
    if sub.name != f"pu_{path.stem}":
        raise ToolError(f"{path}: its subcircuit is {sub.name}, not pu_{path.stem}")
    text = path.read_text()
    about = []
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        about.append(line[1:].strip())
    m = SITES.findall(text)
    if len(m) != 1:
        raise ToolError(f"{path}: needs one comment line `* added sites: N` (the sites it adds to "
                        f"jc_bibuf_x4's {DRAWN_SITES}), not {len(m)}")
    wells = sorted({body for _, _, _, body in well_pmos(sub)})
    drawn = nets(root / BENCHES / "drawn.sp")
    new = sorted(nets(path) - drawn)
    stand_ins = dict(STAND_IN.findall(text))
    bad = [f"{n} as {d}" for n, d in stand_ins.items() if n not in new or d not in drawn]
    if bad:
        raise ToolError(f"{path}: wiring {', '.join(bad)}: not a new net as a net of the drawn cell")
    return Candidate(path.stem, path, sub.name, about, int(m[0]), wells, new, stand_ins)


def candidates(root: Path = ROOT, names: list[str] | None = None) -> list[Candidate]:
    folder = root / BENCHES
    paths = sorted(folder.glob("*.sp"))
    if names:
        missing = [n for n in names if not (folder / f"{n}.sp").is_file()]
        if missing:
            raise ToolError(f"no candidate {', '.join(missing)} under {BENCHES}")
        paths = [folder / f"{n}.sp" for n in names]
    if not paths:
        raise ToolError(f"{folder}: no candidate schematic")
    return [candidate(p, root) for p in paths]


# --- the drawn cell's wiring on a candidate --------------------------------------------------
EXTRACTED = Path("build") / "extracted" / f"{DRAWN_CELL}.spice"
WIRE_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def wiring(extracted: Path) -> list[tuple[str, str, float]]:
    """The net-to-net capacitances of the drawn cell's extraction."""
    try:
        text = extracted.read_text()
    except OSError as e:
        raise ToolError(f"{extracted}: cannot read the drawn cell's extraction "
                        f"(python -m jetclock build {DRAWN_CELL}): {e}") from None
    caps = []
    for line in text.splitlines():
        if line[:1].upper() == "C":
            m = WIRE_CAP.match(line)
            if m is None:
                raise ToolError(f"{extracted}: garbled capacitor line {line!r}")
            try:
                caps.append((m.group(1), m.group(2), float(m.group(3))))
            except ValueError:
                raise ToolError(f"{extracted}: capacitor value in {line!r} is no number") from None
    if not caps:
        raise ToolError(f"{extracted}: no wiring capacitance")
    return caps


def wired(cand: Candidate, caps: list[tuple[str, str, float]], folder: Path) -> Candidate:
    """The candidate with the drawn cell's wiring added between the nets it
    shares with it, and each stand-in net's wiring on the net it stands for."""
    have = nets(cand.path)
    added, dropped = [], []
    for a, b, c in caps:
        pairs = [(a, b)] + [(n, b) for n, s in cand.stand_ins.items() if s == a] \
            + [(a, n) for n, s in cand.stand_ins.items() if s == b]
        for x, y in pairs:
            (added if x in have and y in have else dropped).append((x, y, c))
    lines = cand.path.read_text().splitlines()
    end = [k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".ends")][0]
    body = [f"* the wiring of build/extracted/{DRAWN_CELL}.spice; nets the candidate lacks: "
            + (", ".join(sorted({f"{x}-{y}" for x, y, _ in dropped})) or "none")]
    body += [f"Cwire{k} {x} {y} {c:.6g}" for k, (x, y, c) in enumerate(added)]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / cand.path.name
    path.write_text("\n".join(lines[:end] + body + lines[end:]) + "\n")
    return dataclasses.replace(cand, name=f"{cand.name}+wiring", path=path, wired_from=cand.name)


# --- decks ---------------------------------------------------------------------------------
def _head(c: Candidate, what: str) -> list[str]:
    return [f"* pullup {what} of {c.subckt}; generated by jetclock.pullup, do not edit",
            f".include {c.path.resolve()}",
            ".param vsup = {vdd}",
            ".csparam vsup = {vsup}",
            "Vdd vdd 0 {vsup}"]


def _edge(c: Candidate, tag: str, edge: str, slew: str, load: str) -> list[str]:
    """One instance driven by one input ramp, from a settled state at tlead."""
    lo, hi = ("0", "{vsup}") if edge == "rise" else ("{vsup}", "0")
    return [f"Va{tag} a{tag} 0 pwl(0 {lo} {{tlead}} {lo} {{tlead + {slew} / 0.6}} {hi})",
            f"X{tag} a{tag} x{tag} vdd 0 {c.subckt}",
            f"C{tag} x{tag} 0 {{{load}}}"]


def rating_deck(c: Candidate) -> tuple[str, list[str]]:
    """The rated-load rule at load cl: each edge from its 20 % (rise) or 80 %
    (fall) crossing must pass the other within the rule's slew; printed as
    the margin in V there (positive: within)."""
    lines = _head(c, "rating trial") + [
        ".param cl = 0.1p",
        f".param slew = {RATED_SLEW_NS:g}n",
        ".param tlead = 1n",
        f".param twin = {WINDOW_NS:g}n",
        ".csparam slew = {slew}",
        ".csparam tstop = {tlead + slew / 0.6 + twin}"]
    lines += _edge(c, "r", "rise", "slew", "cl") + _edge(c, "f", "fall", "slew", "cl")
    lines += [
        ".save v(xr) v(xf)", ".control",
        "tran 10p $&tstop 0 20p",
        "let v20 = 0.2 * vsup",
        "let v80 = 0.8 * vsup",
        "meas tran t20 when v(xr)=$&v20 rise=1",
        "let t = t20 + slew",
        "meas tran vr find v(xr) at=$&t",
        "let rise_margin_v = vr - v80",
        "meas tran t80 when v(xf)=$&v80 fall=1",
        "let t = t80 + slew",
        "meas tran vf find v(xf) at=$&t",
        "let fall_margin_v = v20 - vf",
        'echo "rise_margin_v = $&rise_margin_v"',
        'echo "fall_margin_v = $&fall_margin_v"',
        ".endc", ".end", ""]
    return "\n".join(lines), ["rise_margin_v", "fall_margin_v"]


def _edge_figures(tag: str, edge: str) -> list[str]:
    """50 % delay from A and 20-80 % slew of instance tag's output."""
    a, b = ("0.2", "0.8") if edge == "rise" else ("0.8", "0.2")
    return [f"let vh = 0.5 * vsup", f"let va = {a} * vsup", f"let vb = {b} * vsup",
            f"meas tran d{tag} trig v(a{tag}) val=$&vh {edge}=1 targ v(x{tag}) val=$&vh {edge}=1",
            f"meas tran s{tag} trig v(x{tag}) val=$&va {edge}=1 targ v(x{tag}) val=$&vb {edge}=1",
            f"let {tag}_tpd_ps = d{tag} * 1e12", f"let {tag}_slew_ps = s{tag} * 1e12",
            f'echo "{tag}_tpd_ps = $&{tag}_tpd_ps"', f'echo "{tag}_slew_ps = $&{tag}_slew_ps"']


def drive_deck(c: Candidate) -> tuple[str, list[str]]:
    """Rise and fall into 1 pF at the side by side's input slew, and into
    0.5 pF at the rule's input slew."""
    points = [("r1p", "rise", "sdrv", "cdrv"), ("f1p", "fall", "sdrv", "cdrv"),
              ("rhp", "rise", "srule", "cslew"), ("fhp", "fall", "srule", "cslew")]
    lines = _head(c, "drive") + [
        f".param sdrv = {DRIVE_SLEW_NS:g}n", f".param srule = {RATED_SLEW_NS:g}n",
        f".param cdrv = {DRIVE_LOAD_PF:g}p", f".param cslew = {SLEW_LOAD_PF:g}p",
        ".param tlead = 1n", f".param twin = {WINDOW_NS:g}n",
        ".csparam tstop = {tlead + srule / 0.6 + twin}"]
    for tag, edge, s, load in points:
        lines += _edge(c, tag, edge, s, load)
    lines += [".save " + " ".join(f"v(a{t}) v(x{t})" for t, *_ in points) + " i(var1p) i(vaf1p)",
              ".control", "tran 10p $&tstop 0 20p"]
    names = []
    for tag, edge, *_ in points:
        lines += _edge_figures(tag, edge)
        names += [f"{tag}_tpd_ps", f"{tag}_slew_ps"]
    # A's capacitance: the charge its source gives over the edge and 2 ns more, over VDD
    for tag in ("r1p", "f1p"):
        lines += [f"meas tran q{tag} integ i(va{tag}) from=1n to={1 + ramp_ns(DRIVE_SLEW_NS) + 2:.6g}n",
                  f"let {tag}_cin_ff = abs(q{tag}) / vsup * 1e15", f'echo "{tag}_cin_ff = $&{tag}_cin_ff"']
        names.append(f"{tag}_cin_ff")
    return "\n".join(lines + [".endc", ".end", ""]), names


def flip_flop_pf(root: Path = ROOT) -> float:
    """A flip-flop's load on the clock: its pins' capacitance in the typ Liberty."""
    lib = load(root / TYP_LIBERTY)
    total = 0.0
    for cell, pin in FLIP_FLOP_PINS:
        cells = lib.find("cell", cell)
        pins = cells[0].find("pin", pin) if len(cells) == 1 else []
        try:
            total += float(pins[0].attrs["capacitance"])
        except (IndexError, KeyError, ValueError):
            raise ToolError(f"{root / TYP_LIBERTY}: no readable capacitance of {cell}.{pin}") from None
    return total


def clock_deck(c: Candidate, ff_pf: float) -> tuple[str, list[str]]:
    """Rise and fall into N flip-flops' clock load (ff_pf each) and their wire."""
    lines = _head(c, "clock load") + [
        f".param sdrv = {DRIVE_SLEW_NS:g}n", f".param cff = {ff_pf + WIRE_PF:.6g}p",
        ".param tlead = 0.5n", f".param twin = {CLOCK_WINDOW_NS:g}n",
        ".csparam tstop = {tlead + sdrv / 0.6 + twin}"]
    for n in FLIP_FLOPS:
        lines.append(f".param cff{n} = {{{n} * cff}}")
        for edge in ("rise", "fall"):
            lines += _edge(c, f"{edge[0]}ff{n}", edge, "sdrv", f"cff{n}")
    tags = [(f"{e[0]}ff{n}", e) for n in FLIP_FLOPS for e in ("rise", "fall")]
    lines += [".save " + " ".join(f"v(a{t}) v(x{t})" for t, _ in tags), ".control",
              "tran 2p $&tstop 0 2p"]
    names = []
    for tag, edge in tags:
        lines += _edge_figures(tag, edge)
        names += [f"{tag}_tpd_ps", f"{tag}_slew_ps"]
    return "\n".join(lines + [".endc", ".end", ""]), names


def settle_deck(c: Candidate, load_pf: float) -> tuple[str, list[str]]:
    """The rated half period's rule on the schematic: from the input's 50 %
    crossing to the output's last entry into the band around its new rail,
    at the rated load and the rule's input slew; the level at the window's end."""
    lines = _head(c, "settling") + [
        f".param cl = {load_pf:.6g}p", f".param slew = {RATED_SLEW_NS:g}n",
        ".param tlead = 1n", f".param twin = {WINDOW_NS:g}n", f".param band = {SETTLE:g}",
        ".csparam band = {band}",
        ".csparam tstop = {tlead + slew / 0.6 + twin}"]
    lines += _edge(c, "r", "rise", "slew", "cl") + _edge(c, "f", "fall", "slew", "cl")
    lines += [".save v(ar) v(xr) v(af) v(xf)", ".control", "tran 10p $&tstop 0 20p",
              "let vh = 0.5 * vsup", "let vb = band * vsup",
              "let wr = abs(v(xr) - vsup)", "let wf = abs(v(xf))",
              "meas tran sr trig v(ar) val=$&vh rise=1 targ wr val=$&vb fall=LAST",
              "meas tran sf trig v(af) val=$&vh fall=1 targ wf val=$&vb fall=LAST",
              "let settle_rise_ns = sr * 1e9", "let settle_fall_ns = sf * 1e9",
              "let end_rise_frac = v(xr)[length(v(xr)) - 1] / vsup",
              "let end_fall_frac = v(xf)[length(v(xf)) - 1] / vsup",
              'echo "settle_rise_ns = $&settle_rise_ns"', 'echo "settle_fall_ns = $&settle_fall_ns"',
              'echo "end_rise_frac = $&end_rise_frac"', 'echo "end_fall_frac = $&end_fall_frac"',
              ".endc", ".end", ""]
    return "\n".join(lines), ["settle_rise_ns", "settle_fall_ns", "end_rise_frac", "end_fall_frac"]


def swing_deck(c: Candidate, load_pf: float, high_ns: float, low_ns: float) -> tuple[str, list[str]]:
    """Levels at the end of each half period at the rated load and half
    periods, as benches/swing.sp reads them: the highest low and the lowest
    high level, of VDD, over the periods."""
    lines = _head(c, "swing") + [
        f".param cl = {load_pf:.6g}p", f".param slew = {RATED_SLEW_NS:g}n",
        ".param tramp = {slew / 0.6}", ".param tlead = 1n",
        f".param thi = {high_ns:.6g}n", f".param tlo = {low_ns:.6g}n", f".param nper = {SWING_PERIODS}",
        ".csparam tlead = {tlead}", ".csparam thi = {thi}", ".csparam tlo = {tlo}",
        ".csparam tstop = {tlead + nper * (thi + tlo) + tramp}",
        "Va a 0 pulse(0 {vsup} {tlead} {tramp} {tramp} {thi - tramp} {thi + tlo})",
        f"X1 a x vdd 0 {c.subckt}", "C1 x 0 {cl}",
        ".save v(x)", ".control", "tran 10p $&tstop 0 20p"]
    for k in range(SWING_PERIODS):
        lines += [f"let th{k} = tlead + thi + {k} * (thi + tlo)", f"let tl{k} = tlead + {k + 1} * (thi + tlo)",
                  f"meas tran lh{k} find v(x) at=$&th{k}", f"meas tran ll{k} find v(x) at=$&tl{k}"]
    lines += extreme_lines([f"ll{k} / vsup" for k in range(SWING_PERIODS)], "vol")
    lines += extreme_lines([f"lh{k} / vsup" for k in range(SWING_PERIODS)], "voh", greatest=False)
    lines += ['echo "vol_frac = $&vol"', 'echo "voh_frac = $&voh"', ".endc", ".end", ""]
    return "\n".join(lines), ["vol_frac", "voh_frac"]


def static_deck(c: Candidate) -> tuple[str, list[str]]:
    """Supply current with A held low (X low) and high, each from its own supply."""
    lines = [f"* pullup static current of {c.subckt}; generated by jetclock.pullup, do not edit",
             f".include {c.path.resolve()}",
             ".param vsup = {vdd}",
             "Vdl vdl 0 {vsup}", "Vdh vdh 0 {vsup}",
             f"Xl 0 xl vdl 0 {c.subckt}", f"Xh vdh xh vdh 0 {c.subckt}",
             ".control", "op",
             "let idd_low_na = -i(vdl) * 1e9", "let idd_high_na = -i(vdh) * 1e9",
             "let xl_v = v(xl)", "let xh_v = v(xh)",
             'echo "idd_low_na = $&idd_low_na"', 'echo "idd_high_na = $&idd_high_na"',
             'echo "xl_v = $&xl_v"', 'echo "xh_v = $&xh_v"',
             ".endc", ".end", ""]
    return "\n".join(lines), ["idd_low_na", "idd_high_na", "xl_v", "xh_v"]


# --- running -------------------------------------------------------------------------------
def simulate(body: str, names: list[str], corner: Corner, rundir: Path, what: str) -> dict[str, float]:
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "run.sp"
    deck.write_text("\n".join(header(corner, pdk_root(), what)) + "\n" + body)
    return run_session(deck, names, pdk_root(), what)


def at(corner: Corner, vdd: float | None = None, temp: float | None = None) -> Corner:
    return dataclasses.replace(corner, **({"vdd": vdd} if vdd is not None else {}),
                               **({"temp": temp} if temp is not None else {}))


class NotRated(ToolError):
    """The rated-load rule fails already at the least load: a finding on the
    candidate, which then has no rated load."""


def bisect_load(passes, lo: float, hi: float, ratio: float = RATING_RESOLUTION) -> tuple[float, float]:
    """The rule's bracket (lo passes, hi fails), narrowed geometrically until
    hi / lo <= ratio; both ends are tried first."""
    if not passes(lo):
        raise NotRated(f"the rated-load rule fails already at {lo:g} pF")
    if passes(hi):
        raise ToolError(f"the rated-load rule still holds at {hi:g} pF: raise the bracket")
    while hi / lo > ratio:
        mid = math.sqrt(lo * hi)
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return lo, hi


def half_period_ns(settle_ns: float, slew_ns: float = RATED_SLEW_NS) -> float:
    """The rule's half period (jetclock.char.pulse.width_ns) of a settling
    time, which must come after the input's edge."""
    if settle_ns <= 0:
        raise ToolError(f"a settling time of {settle_ns:g} ns is not after the input's edge")
    return width_ns(settle_ns, slew_ns)


def flip_flops_within(slews_ps: dict[int, float], limit_ps: float = CLOCK_SLEW_PS) -> int:
    """The most flip-flops N such that N and every smaller N tried keep the
    worse edge's slew within limit_ps (0: not even the first)."""
    best = 0
    for n in sorted(slews_ps):
        if slews_ps[n] > limit_ps:
            break
        best = n
    return best


@dataclass
class Result:
    cand: Candidate
    rated_pf: float = 0.0           # 0: the rule fails at the least load
    unrated: dict[str, float] | None = None     # the margins there
    drive: dict[str, dict[str, float]] = field(default_factory=dict)     # corner -> figures
    clock: dict[str, float] = field(default_factory=dict)                 # typ
    high_ns: float = 0.0
    low_ns: float = 0.0
    settle: dict[str, float] = field(default_factory=dict)
    swing: dict[str, dict[str, float]] = field(default_factory=dict)
    static: dict[str, dict[str, float]] = field(default_factory=dict)
    vce: dict[tuple[str, float], dict[str, float]] = field(default_factory=dict)  # (corner, temp)
    points: list[VcePoint] = field(default_factory=list)


def worst(figures: dict[tuple[str, float], dict[str, float]], suffix: str) -> tuple[float, str]:
    """The greatest figure whose name ends in suffix over every run, and where."""
    best: tuple[float, str] | None = None
    for (corner, temp), values in figures.items():
        for name, v in values.items():
            if name.endswith(suffix) and (best is None or v > best[0]):
                best = (v, f"{corner} {temp:g} °C {name}")
    if best is None:
        raise ToolError(f"no figure ends in {suffix}")
    return best


def vce_margin(worst_v: float, new_nodes: bool, limit_v: float, wired: bool = False) -> float:
    """The locked limit less the worst Vce and its allowances: the shift on a
    schematic, and the new nodes' wiring where it is not in the run."""
    return limit_v - (worst_v + (0.0 if wired else EXTRACTION_SHIFT_V)
                      + (NEW_NODE_ALLOWANCE_V if new_nodes else 0.0))


@dataclass(frozen=True)
class VceRow:
    limit_v: float
    vdd: float
    temps: tuple[float, ...]


def vce_row(root: Path = ROOT) -> VceRow:
    """The locked vce_max row: its bound and its supply and temperatures."""
    path = root / "signoff" / "jetclock.limits.toml"
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ToolError(f"{path}: cannot read the spec rows: {e}") from e
    found = [r for r in rows if r.get("name") == "vce_max"]
    try:
        (row,) = found
        at_ = row["at"]
        temps = at_["temp"] if isinstance(at_["temp"], list) else [at_["temp"]]
        return VceRow(float(row["max"]), float(at_["vdd"]), tuple(float(t) for t in temps))
    except (ValueError, KeyError, TypeError) as e:
        raise ToolError(f"{path}: no spec row vce_max with a max, and a vdd and temp to hold it at "
                        f"({e!r})") from None


class Runner:
    """The decks of one candidate, each run in its own folder under rundir,
    every run through the pool (its workers are the count of ngspice runs)."""

    def __init__(self, cand: Candidate, rundir: Path, corners: dict[str, Corner], pool: ThreadPoolExecutor):
        self.c, self.dir, self.corners, self.pool = cand, rundir / cand.name, corners, pool

    def submit(self, deck: tuple[str, list[str]], corner: Corner, tag: str):
        body, names = deck
        return self.pool.submit(simulate, body, names, corner, self.dir / tag, f"{self.c.name} {tag}")

    def rating(self) -> tuple[float, dict[str, float] | None]:
        """The rated load (pF), or 0 and the margins at the least load where
        the rule fails there."""
        body, names = rating_deck(self.c)
        trials: list[tuple[float, dict[str, float]]] = []

        def passes(load_pf: float) -> bool:
            deck = (body.replace(".param cl = 0.1p", f".param cl = {load_pf:.6g}p", 1), names)
            v = self.submit(deck, self.corners["slow"], f"rating{len(trials):02d}").result()
            trials.append((load_pf, v))
            return v["rise_margin_v"] >= 0 and v["fall_margin_v"] >= 0
        try:
            lo, _ = bisect_load(passes, *RATING_BRACKET_PF)
        except NotRated:
            return 0.0, trials[0][1]
        return float(f"{lo:.4g}"), None


def study_one(cand: Candidate, rundir: Path, pool: ThreadPoolExecutor, slews_ns: list[float],
              corners: dict[str, Corner], ff_pf: float, row: VceRow) -> Result:
    """Every figure of one candidate; the runs that do not wait on the rated
    load are queued at once."""
    r = Result(cand)
    run = Runner(cand, rundir, corners, pool)
    drive = {k: run.submit(drive_deck(cand), corners[k], f"drive_{k}") for k in ("typ", "slow")}
    clock = run.submit(clock_deck(cand, ff_pf), corners["typ"], "clock_typ")
    static = {k: run.submit(static_deck(cand), corners[k], f"static_{k}") for k in SWING_CORNERS}
    r.rated_pf, r.unrated = run.rating()
    use_pf = r.rated_pf or LOAD_MIN_PF
    r.points = vce_points(slews_ns, [None, LOAD_MIN_PF] + ([r.rated_pf] if r.rated_pf else []))
    vce_body = schematic_vce_deck(cand.path, r.points)
    vce = {(k, t): run.submit(vce_body, at(corners[k], vdd=row.vdd, temp=t), f"vce_{k}_{t:g}C")
           for k in SWING_CORNERS for t in row.temps}
    r.settle = run.submit(settle_deck(cand, use_pf), corners["slow"], "settle_slow").result()
    for edge in ("rise", "fall"):
        end = r.settle[f"end_{edge}_frac"]
        if abs(end - (1.0 if edge == "rise" else 0.0)) > SETTLE:
            raise ToolError(f"{cand.name}: X's {edge} at the rated load ends at {end:.4g} VDD, "
                            "outside the band: it does not settle within the window")
    r.high_ns = half_period_ns(r.settle["settle_rise_ns"])
    r.low_ns = half_period_ns(r.settle["settle_fall_ns"])
    swing = {k: run.submit(swing_deck(cand, use_pf, r.high_ns, r.low_ns), corners[k], f"swing_{k}")
             for k in SWING_CORNERS}
    r.drive = {k: f.result() for k, f in drive.items()}
    r.clock = clock.result()
    r.static = {k: f.result() for k, f in static.items()}
    r.vce = {k: f.result() for k, f in vce.items()}
    r.swing = {k: f.result() for k, f in swing.items()}
    return r


def study(names: list[str] | None, rundir: Path, jobs: int, root: Path = ROOT,
          with_wiring: list[str] | None = None) -> list[Result]:
    """Every candidate named (default: all); each of with_wiring also with
    the drawn cell's wiring."""
    cands = candidates(root, names)
    if with_wiring:
        caps = wiring(root / EXTRACTED)
        known = {c.name: c for c in cands}
        missing = [n for n in with_wiring if n not in known]
        if missing:
            raise ToolError(f"--wiring {', '.join(missing)}: not among the candidates run")
        cands += [wired(known[n], caps, rundir / "wired") for n in with_wiring]
    corners = read_corners(root / "signoff" / "jetclock.limits.toml")
    (s_lo, s_hi), _, _ = rated(root / LIBERTY, DRAWN_CELL, "A")
    ff_pf = flip_flop_pf(root)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool, \
            ThreadPoolExecutor(max_workers=len(cands)) as outer:
        futures = [outer.submit(study_one, c, rundir, pool, [s_lo, s_hi], corners, ff_pf, vce_row(root))
                   for c in cands]
        return [f.result() for f in futures]


# --- judging -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Summary:
    name: str
    vce_v: float
    vce_at: str
    margin_v: float
    vbe_rev_v: float
    vbe_rev_at: str
    well_fwd_v: float | None    # None: no NWell off VDD
    x_low_v: float              # the output's lowest at the Vce points
    rebound_frac: float         # the furthest X returns toward its old rail, of VDD
    cin_ff: float               # A's capacitance at typ, the greater edge
    rated_pf: float
    rise_typ_ns: float
    fall_typ_ns: float
    rise_slow_ns: float
    fall_slow_ns: float
    slew_half_pf_ns: float      # the worse edge into 0.5 pF at slow
    idd_na: float               # the worse state and corner
    vol_frac: float
    voh_frac: float
    flip_flops: int
    area_um2: float
    added_sites: int
    twin: tuple[str, ...] = ()  # what bars its +wiring run

    def faults(self) -> list[str]:
        """What bars the candidate from being chosen.  A clock output that,
        once within 0.10 VDD of its new rail, leaves that band again exceeds
        the icg_glitch row's 0.10 VDD, which every clock output is held to here."""
        out = [f"with the drawn wiring, {f}" for f in self.twin]
        if self.rated_pf <= 0:
            out.append(f"not rated: the rated-load rule fails already at the least load, "
                       f"{LOAD_MIN_PF * 1e3:g} fF")
        if self.margin_v <= 0:
            out.append(f"Vce {self.vce_v:.4f} V with its allowances is not under the limit "
                       f"({-self.margin_v * 1e3:.1f} mV over)")
        if self.well_fwd_v is not None and self.well_fwd_v > WELL_FWD_LIMIT_V:
            out.append(f"a diffusion forward-biases its well by {self.well_fwd_v:.3f} V, past {WELL_FWD_LIMIT_V:g} V")
        if self.rebound_frac > REBOUND_RESOLUTION:
            out.append(f"X goes back {self.rebound_frac:.3f} of VDD past the band of {REBOUND_BAND:g} VDD "
                       "around its new rail after entering it")
        if self.idd_na > IDD_LIMIT_NA:
            out.append(f"static current {self.idd_na:.4g} nA, past {IDD_LIMIT_NA:g} nA")
        if self.vol_frac > SWING_LOW or self.voh_frac < SWING_HIGH:
            out.append(f"swing {self.vol_frac:.4f} to {self.voh_frac:.4f} of VDD at its rated use")
        return out

    def goals(self) -> tuple[float, float, float]:
        """Rated load, 1 pF delay and area as shares of their targets, each
        capped at 1 (met)."""
        return (min(self.rated_pf / TARGET_RATED_PF, 1.0),
                min(TARGET_DELAY_NS / max(self.rise_typ_ns, self.fall_typ_ns), 1.0),
                min(TARGET_AREA_UM2 / self.area_um2, 1.0))


def unwired(c: Candidate) -> bool:
    """Whether a net the drawn cell lacks has no wiring in the run: any new
    net on a schematic, one without a stand-in with the drawn cell's wiring."""
    return bool(c.new_nodes) if not c.wired_from else any(n not in c.stand_ins for n in c.new_nodes)


def summarise(r: Result, limit_v: float) -> Summary:
    """One candidate's figures; with the drawn cell's wiring added, its
    margin takes no allowance."""
    vce, vce_at = worst(r.vce, "_vce_v")
    vbe, vbe_at = worst(r.vce, "_vbe_rev_v")
    vce_at, vbe_at = (_where(a, r.points) for a in (vce_at, vbe_at))
    x_low = -worst({k: {n: -v for n, v in f.items() if n.endswith("_x_min_v")} for k, f in r.vce.items()},
                   "_x_min_v")[0]
    well = worst(r.vce, "_well_fwd_v")[0] if r.cand.wells else None
    d = r.drive
    clock = {n: max(r.clock[f"rff{n}_slew_ps"], r.clock[f"fff{n}_slew_ps"]) for n in FLIP_FLOPS}
    return Summary(
        name=r.cand.name, vce_v=vce, vce_at=vce_at,
        margin_v=vce_margin(vce, unwired(r.cand), limit_v, bool(r.cand.wired_from)),
        vbe_rev_v=vbe, vbe_rev_at=vbe_at, well_fwd_v=well, x_low_v=x_low,
        rebound_frac=worst(r.vce, "_x_rebound_frac")[0],
        cin_ff=max(d["typ"]["r1p_cin_ff"], d["typ"]["f1p_cin_ff"]), rated_pf=r.rated_pf,
        rise_typ_ns=d["typ"]["r1p_tpd_ps"] / 1e3, fall_typ_ns=d["typ"]["f1p_tpd_ps"] / 1e3,
        rise_slow_ns=d["slow"]["r1p_tpd_ps"] / 1e3, fall_slow_ns=d["slow"]["f1p_tpd_ps"] / 1e3,
        slew_half_pf_ns=max(d["slow"]["rhp_slew_ps"], d["slow"]["fhp_slew_ps"]) / 1e3,
        idd_na=max(v for s in r.static.values() for k, v in s.items() if k.startswith("idd")),
        vol_frac=max(s["vol_frac"] for s in r.swing.values()),
        voh_frac=min(s["voh_frac"] for s in r.swing.values()),
        flip_flops=flip_flops_within(clock), area_um2=r.cand.area_um2, added_sites=r.cand.added_sites)


def _where(at: str, points: list[VcePoint]) -> str:
    """'slow -40 °C p1_q2_vce_v' as the point's slew and load, and the device."""
    head, name = at.rsplit(" ", 1)
    tag, dev = name.split("_")[:2]
    found = [p for p in points if p.tag == tag]
    if len(found) != 1:
        return at
    return f"{head}, {found[0].slew_ns * 1e3:.4g} ps, {_load(found[0])}, {dev.upper()}"


def choose(summaries: list[Summary]) -> tuple[Summary | None, list[str]]:
    """The candidate chosen in the order Vce margin, rated load, 1 pF delays,
    area: only one with no fault (Summary.faults) may be chosen; among those, the greater
    share of the rated-load target wins, then of the delay target, then of
    the area target, each capped at its target, then the greater margin."""
    why = []
    ok = []
    for s in summaries:
        f = s.faults()
        if f:
            why.append(f"{s.name}: not chosen: {'; '.join(f)}")
        else:
            ok.append(s)
    if not ok:
        return None, why + ["no candidate may be chosen"]
    best = max(ok, key=lambda s: (*s.goals(), s.margin_v))
    for s in ok:
        if s is not best:
            why.append(f"{s.name}: eligible, behind {best.name} on "
                       f"{_first_difference(best, s)}")
    missed = [k for k, g in zip(("rated load", "1 pF delay", "area"), best.goals()) if g < 1.0]
    why.append(f"{best.name}: chosen, Vce margin {best.margin_v * 1e3:.1f} mV"
               + (f"; misses the {', '.join(missed)} target" + ("s" if len(missed) > 1 else "")
                  if missed else "; meets every target"))
    return best, why


def _first_difference(a: Summary, b: Summary) -> str:
    for k, x, y in zip(("rated load", "1 pF delay", "area"), a.goals(), b.goals()):
        if x != y:
            return f"{k} ({x:.3f} against {y:.3f} of the target)"
    return f"Vce margin ({a.margin_v * 1e3:.1f} against {b.margin_v * 1e3:.1f} mV)"


# --- the run's report ----------------------------------------------------------------------
def _row(cells: list[str]) -> str:
    return "| " + " | ".join(cells) + " |"


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    return [_row(head), _row(["---"] * len(head)), *(_row(r) for r in rows)]


def _load(p: VcePoint) -> str:
    return "none" if p.load_pf is None else f"{p.load_pf * 1e3:.4g} fF"


def point_rows(r: Result) -> tuple[list[str], list[list[str]]]:
    """Every Vce point of one candidate: each npn13G2's Vce and reverse VBE,
    and the NWell's forward bias where it has one."""
    devs = sorted({k.split("_", 1)[1].rsplit("_vce_v", 1)[0]
                   for v in r.vce.values() for k in v if k.endswith("_vce_v")})
    head = ["corner", "T", "input slew", "load"] + [f"{q.upper()} Vce" for q in devs] \
        + [f"{q.upper()} VEB" for q in devs] + ["X lowest", "X highest", "X rebound"] \
        + (["well forward"] if r.cand.wells else [])
    rows = []
    for (corner, temp), v in sorted(r.vce.items(), key=lambda kv: (SWING_CORNERS.index(kv[0][0]), kv[0][1])):
        for p in r.points:
            row = [corner, f"{temp:g} °C", f"{p.slew_ns * 1e3:.4g} ps", _load(p)]
            row += [f"{v[f'{p.tag}_{q}_vce_v']:.4f} V" for q in devs]
            row += [f"{v[f'{p.tag}_{q}_vbe_rev_v']:.4f} V" for q in devs]
            row += [f"{v[f'{p.tag}_x_{k}_v']:.4f} V" for k in ("min", "max")]
            row.append(f"{v[f'{p.tag}_x_rebound_frac']:.3f}")
            if r.cand.wells:
                row.append(f"{v[f'{p.tag}_well_fwd_v']:.4f} V")
            rows.append(row)
    return head, rows


def judged(results: list[Result], limit_v: float) -> tuple[list[Summary], list[Summary]]:
    """The candidates' summaries, each margin the lesser of its own and its
    wired twin's, each barred by what bars the twin too; and the twins'."""
    twins = {r.cand.wired_from: summarise(r, limit_v) for r in results if r.cand.wired_from}
    own = [summarise(r, limit_v) for r in results if not r.cand.wired_from]
    own = [dataclasses.replace(s, margin_v=min(s.margin_v, twins[s.name].margin_v),
                               twin=tuple(f for f in twins[s.name].faults() if not f.startswith("Vce")))
           if s.name in twins else s for s in own]
    return own, list(twins.values())


def report(results: list[Result], run_name: str, row: VceRow, command: str) -> str:
    limit_v = row.limit_v
    own, twins = judged(results, limit_v)
    sums = own + twins
    chosen, why = choose(own)
    out = [f"Generated by `{command}` (jetclock/pullup.py); do not edit.", "",
           f"# Run {run_name}", "",
           f"Schematics under benches/pullup/, the kit's models at the locked corners.  Vce: "
           f"the Vce row's points (slow Liberty's least and greatest input slew, no load, "
           f"{LOAD_MIN_PF * 1e3:g} fF and the candidate's rated load; {row.vdd:g} V; "
           f"{' and '.join(f'{t:g}' for t in row.temps)} °C; typ, slow and fast), margin = "
           f"{limit_v:g} V less the worst, less {EXTRACTION_SHIFT_V * 1e3:g} mV (the drawn port's "
           f"schematic-to-extracted shift) and, with a net the drawn cell lacks, "
           f"{NEW_NODE_ALLOWANCE_V * 1e3:g} mV more; "
           f"a candidate run also +wiring (the drawn cell's extracted wiring added, "
           f"each new net taking the drawn net's that its schematic names) takes the lesser of its "
           f"margin and the +wiring run's, which adds no shift, and the allowance only for a new net "
           f"without wiring.  "
           f"Delays at 50 %, slews 20-80 %; 1 pF at a {DRIVE_SLEW_NS * 1e3:g} ps input; "
           f"0.5 pF and the rating at {RATED_SLEW_NS:g} ns; X rebound: how far X goes back past the "
           f"band of {REBOUND_BAND:g} VDD around its new rail once it has entered it, of VDD "
           f"(0 when it stays inside); A's capacitance: the charge of A's source "
           f"over the 1 pF edge and 2 ns more, over VDD, at typ; flip-flops: each "
           f"{flip_flop_pf(ROOT) * 1e3:.2f} fF (the typ Liberty's jc_dlat_x1 GATE and jc_inv_x2 A) "
           f"and {WIRE_PF * 1e3:g} fF of wire, at typ, within "
           f"{CLOCK_SLEW_PS:g} ps.", "", "## Summary", ""]
    head = ["candidate", "worst Vce", "where", "margin", "worst VEB", "well forward", "X lowest",
            "X rebound", "A's capacitance", "rated load",
            "1 pF rise, fall typ", "1 pF rise, fall slow", "0.5 pF slew slow", "static", "swing",
            "flip-flops", "sites", "area"]
    rows = [[s.name, f"{s.vce_v:.4f} V", s.vce_at, f"{s.margin_v * 1e3:.1f} mV", f"{s.vbe_rev_v:.3f} V",
             "—" if s.well_fwd_v is None else f"{s.well_fwd_v:.3f} V", f"{s.x_low_v:.3f} V",
             f"{s.rebound_frac:.3f}", f"{s.cin_ff:.1f} fF",
             f"{s.rated_pf * 1e3:.4g} fF" if s.rated_pf else "none",
             f"{s.rise_typ_ns:.3f}, {s.fall_typ_ns:.3f} ns", f"{s.rise_slow_ns:.3f}, {s.fall_slow_ns:.3f} ns",
             f"{s.slew_half_pf_ns:.3f} ns", f"{s.idd_na:.3g} nA", f"{s.vol_frac:.4f} to {s.voh_frac:.4f}",
             str(s.flip_flops), f"{DRAWN_SITES} + {s.added_sites}", f"{s.area_um2:.2f} µm²"] for s in sums]
    out += _table(head, rows) + ["", "## Choice", ""] + [f"- {w}" for w in why]
    for r in results:
        c = r.cand
        out += ["", f"## {c.name}", "", *(f"    {a}" for a in c.about), "",
                (f"Rated load {r.rated_pf * 1e3:.4g} fF" if r.rated_pf else
                 f"Not rated: at {LOAD_MIN_PF * 1e3:g} fF, {RATED_SLEW_NS:g} ns after X's 20 % (rise) and 80 % "
                 f"(fall) crossings it is {r.unrated['rise_margin_v']:+.4f} and "
                 f"{r.unrated['fall_margin_v']:+.4f} V past the other (negative: short); "
                 f"the rest at {LOAD_MIN_PF * 1e3:g} fF") +
                f"; rated half periods {r.high_ns:g} ns high, "
                f"{r.low_ns:g} ns low (settled {r.settle['settle_rise_ns']:.4g} and "
                f"{r.settle['settle_fall_ns']:.4g} ns after A's 50 %).", ""]
        out += _table(["corner", "1 pF rise", "1 pF fall", "1 pF rise slew", "1 pF fall slew",
                       "0.5 pF rise slew", "0.5 pF fall slew"],
                      [[k] + [f"{d[n] / 1e3:.3f} ns" for n in ("r1p_tpd_ps", "f1p_tpd_ps", "r1p_slew_ps",
                                                               "f1p_slew_ps", "rhp_slew_ps", "fhp_slew_ps")]
                       for k, d in r.drive.items()]) + [""]
        out += _table(["flip-flops at typ"] + [str(n) for n in FLIP_FLOPS],
                      [["rise slew"] + [f"{r.clock[f'rff{n}_slew_ps']:.0f} ps" for n in FLIP_FLOPS],
                       ["fall slew"] + [f"{r.clock[f'fff{n}_slew_ps']:.0f} ps" for n in FLIP_FLOPS]]) + [""]
        out += _table(["corner", "static, X low", "static, X high", "swing low", "swing high"],
                      [[k, f"{r.static[k]['idd_low_na']:.4g} nA", f"{r.static[k]['idd_high_na']:.4g} nA",
                        f"{r.swing[k]['vol_frac']:.4f}", f"{r.swing[k]['voh_frac']:.4f}"]
                       for k in SWING_CORNERS]) + [""]
        out += _table(*point_rows(r))
    return "\n".join(out) + "\n"


def write(names: list[str], run_name: str, jobs: int, root: Path = ROOT,
          with_wiring: list[str] | None = None) -> tuple[Path, str | None]:
    """runs/RUN.md from a fresh run in build/pullup/RUN; the chosen candidate."""
    if not re.fullmatch(r"[\w.-]+", run_name):
        raise ToolError(f"run name {run_name!r}: letters, digits, '.', '-' and '_' only")
    row = vce_row(root)
    results = study(names or None, root / "build" / "pullup" / run_name, jobs, root, with_wiring)
    command = ("python -m jetclock pullup --run " + run_name
               + "".join(f" --wiring {n}" for n in with_wiring or []) + "".join(f" {n}" for n in names))
    text = report(results, run_name, row, command)
    out = root / "runs" / f"{run_name}.md"
    out.write_text(text)
    chosen, _ = choose(judged(results, row.limit_v)[0])
    return out, chosen.name if chosen else None
