"""python -m jetclock powerup: the block's counter, as `make block` maps it,
started by a supply ramp at the slow corner (benches/study/johnson_powerup.sp).

jc_dlat_x1 has no reset, so the state before the first rising clock edge is
undefined.  The block starts when every later sample has each q within
CAPTURE_BAND of a rail and each state is the Johnson successor of the one
before it."""

import re
from dataclasses import dataclass
from pathlib import Path

from .char.cells import CAPTURE_BAND, CELLS
from .char.corners import read_corners
from .char.run import netlists, run_session
from .char.spice import header
from .study import cells, with_params
from .tools import ROOT, ToolError, need, pdk_root, run

BENCH = ROOT / "benches" / "study" / "johnson_powerup.sp"
CORNER = "slow"
BITS = 4
SAMPLES = 10
INSTANCE = re.compile(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*(\S+?)\s*\)")
PORTS = re.compile(r"^module\s+jc_johnson\s*\((.*?)\);", re.M | re.S)


def node(name: str) -> str:
    """A Verilog net as a SPICE node: `\\q[0] ` -> q_0_."""
    return re.sub(r"\W", "_", name.strip().lstrip("\\"))


def mapped(work: Path, root: Path = ROOT) -> str:
    """jc_johnson through flow/synth.tcl on liberty/jc_typ.lib, as `make block` runs it."""
    work.mkdir(parents=True, exist_ok=True)
    out = work / "jc_johnson.v"
    env = {"JC_LIB": str(root / "liberty" / "jc_typ.lib"), "JC_NETLIST": str(out)}
    run(["env", *(f"{k}={v}" for k, v in env.items()), need("yosys"), "-q", "-c",
         "flow/synth.tcl"], root, work / "synth.log", "yosys flow/synth.tcl")
    return out.read_text()


def instances(verilog: str) -> list[tuple[str, str, str]]:
    """(cell, instance, pin connections) of each instance."""
    return [i for i in INSTANCE.findall(verilog)
            if i[0] not in ("module", "input", "output", "wire")]


def subckt(verilog: str, ports: dict[str, tuple[str, ...]]) -> str:
    """The mapped counter as `.subckt jc_johnson clk q_0_ .. VDD VSS`; ports:
    each cell's pins in its extracted subcircuit's order.  An instance of a
    cell not in ports, or one that leaves a signal pin open, fails."""
    head = PORTS.search(verilog)
    if head is None:
        raise ToolError("the netlist has no module jc_johnson")
    lines = [f".subckt jc_johnson {' '.join(node(p) for p in head[1].split(','))} VDD VSS"]
    for cell, name, body in instances(verilog):
        if cell not in ports:
            raise ToolError(f"instance {name}: {cell} is not a characterised cell")
        pins = dict(PIN.findall(body))
        rails = {"VDD": "VDD", "VSS": "VSS"}
        missing = [p for p in ports[cell] if p not in pins and p not in rails]
        if missing:
            raise ToolError(f"instance {name} ({cell}): no net on {', '.join(missing)}")
        nets = [rails.get(p) or node(pins[p]) for p in ports[cell]]
        lines.append(f"X{node(name)} {' '.join(nets)} {cell}")
    if len(lines) == 1:
        raise ToolError("the netlist instantiates no cell")
    return "\n".join(lines + [".ends jc_johnson", ""])


def names() -> list[str]:
    return ["clk_rise", *(f"{q}_{k}" for k in range(SAMPLES)
                          for q in ["t", *(f"q{i}" for i in range(BITS))])]


def deck(ramp: str, work: Path, root: Path = ROOT, tmax: str | None = None) -> str:
    verilog = mapped(work, root)
    block = subckt(verilog, {c.name: c.ports for c in CELLS.values()})
    (work / "jc_johnson.spice").write_text(block)
    params = {"ramp": ramp, "samples": str(SAMPLES)} | ({"tmax": tmax} if tmax else {})
    body = with_params(BENCH.read_text(), params)
    used = ({i[0] for i in instances(verilog)} | set(cells(body))) - {"jc_johnson"}
    nets = netlists([CELLS[c] for c in sorted(used)], root)
    corner = read_corners(root / "signoff" / "jetclock.limits.toml")[CORNER]
    lines = header(corner, pdk_root(), f"jetclock powerup, ramp {ramp}")
    lines += [f".include {p}" for p in nets.values()]
    lines.append(f".include {work / 'jc_johnson.spice'}")
    return "\n".join(lines + [body])


@dataclass(frozen=True)
class Sample:
    t_ns: float
    q: tuple[float, ...]


def samples(v: dict[str, float]) -> list[Sample]:
    missing = [n for n in names() if n not in v]
    if missing:
        raise ToolError(f"powerup: no {', '.join(missing)}")
    return [Sample(v[f"t_{k}"] * 1e9, tuple(v[f"q{i}_{k}"] for i in range(BITS)))
            for k in range(SAMPLES)]


def level(x: float, vdd: float) -> int | None:
    """1 or 0 within CAPTURE_BAND of VDD or VSS, else None."""
    band = CAPTURE_BAND * vdd
    if abs(x - vdd) <= band:
        return 1
    if abs(x) <= band:
        return 0
    return None


def successor(state: tuple[int, ...]) -> tuple[int, ...]:
    """flow/jc_johnson.v: s <= {s[BITS-2:0], ~s[BITS-1]}; q[0] first."""
    return (1 - state[-1], *state[:-1])


def faults(got: list[Sample], vdd: float) -> list[str]:
    """What keeps the block from counting from its first rising edge: each
    sample after the first off the rails, or not the successor of the one
    before it."""
    if len(got) < 3:
        raise ToolError(f"{len(got)} samples: the verdict needs at least 3")
    out = []
    before = None
    for k, s in enumerate(got[1:], 1):
        state = tuple(level(x, vdd) for x in s.q)
        if None in state:
            off = ", ".join(f"q{i} {x:.3f} V" for i, x in enumerate(s.q) if level(x, vdd) is None)
            out.append(f"sample {k} ({s.t_ns:.2f} ns): {off} off the rails")
        elif before is not None and state != successor(before):
            out.append(f"sample {k} ({s.t_ns:.2f} ns): {state} after {before}, "
                       f"not {successor(before)}")
        before = None if None in state else state
    return out


def simulate(ramp: str, root: Path = ROOT, tmax: str | None = None) -> tuple[float, list[Sample]]:
    """clk_rise in ns, and the samples."""
    work = root / "build" / "powerup" / "_".join([f"ramp{ramp}", *([f"tmax{tmax}"] if tmax else [])])
    work.mkdir(parents=True, exist_ok=True)
    run_sp = work / "run.sp"
    run_sp.write_text(deck(ramp, work, root, tmax))
    v = run_session(run_sp, names(), pdk_root(), f"powerup, ramp {ramp}")
    return v["clk_rise"] * 1e9, samples(v)


def report(ramp: str, clk_rise_ns: float, got: list[Sample], vdd: float,
           tmax: str | None = None) -> list[str]:
    head = f"powerup {CORNER} ramp {ramp}" + (f" tmax {tmax}" if tmax else "")
    out = [f"{head}: clk rises first at {clk_rise_ns:.2f} ns"]
    out += [f"{head}: sample {k} at {s.t_ns:.2f} ns: "
           + " ".join(f"q{i} {x:.3f}" for i, x in enumerate(s.q)) for k, s in enumerate(got)]
    found = faults(got, vdd)
    out += [f"{head}: {f}" for f in found]
    out.append(f"{head}: {'fails' if found else 'counts from its first rising edge'}")
    return out
