"""python -m jetclock (architecture, section 6)."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from .layout import CELLS
from .tools import ROOT, ToolError, need

CONFIG = "signoff/jetclock.toml"


def _signoff(args: list[str]) -> int:
    """Run signoff from the project's root; its output and status pass through."""
    exe = need("signoff")
    return subprocess.call([exe, *args], cwd=ROOT)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m jetclock")
    sub = p.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write cell Tcl, run Magic, write GDS and LEF, extract")
    b.add_argument("cells", nargs="*")
    b.add_argument("--all", action="store_true")
    b.add_argument("--out", type=Path, help="write the committed kinds (cells/) under OUT")
    b.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    b.add_argument("--config", default=CONFIG,
                   help="signoff configuration whose [library] the extraction reads")
    c = sub.add_parser("check", help="signoff's drawn checks")
    c.add_argument("what", choices=["drc"])
    c.add_argument("--all", action="store_true", required=True)
    l = sub.add_parser("lvs", help="signoff extract of one cell")
    l.add_argument("cell")
    ch = sub.add_parser("char", help="characterise one corner: Liberty, and Verilog at typ")
    ch.add_argument("--corner", required=True)
    ch.add_argument("--cell", action="append", help="one cell, merged into the corner's file")
    ch.add_argument("--out", type=Path, help="write liberty/ and verilog/ under OUT")
    st = sub.add_parser("study", help="a deck of benches/study/ on the extracted cells")
    st.add_argument("bench")
    st.add_argument("--corner", required=True)
    st.add_argument("--temp", type=float, action="append", help="degC, instead of the corner's own")
    st.add_argument("--vdd", type=float, action="append", help="V, instead of the corner's own")
    st.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                    help="a .param of the deck set anew")
    se = sub.add_parser("setup", help="jc_dlat_x1's setup, D rising, against a second simulation")
    se.add_argument("point", help="cIrJ, as the characteriser names it (D slew I, GATE slew J)")
    se.add_argument("--corner", required=True)
    se.add_argument("--step", type=float, default=100.0, help="ps between the sweep's trials")
    se.add_argument("--resolution", type=float, default=1.0, help="ps, each bisection's last bracket")
    se.add_argument("--tmax", type=float, default=1.0, help="ps, the deck's longest time step")
    se.add_argument("--bracket", type=float, nargs=2, metavar=("LO", "HI"),
                    help="ps: bisect between these alone, no sweep")
    o = sub.add_parser("offgrid", help="points between a corner's grid points against ngspice")
    o.add_argument("--corner", required=True)
    o.add_argument("--cell", action="append", help="one cell (default: every cell with tables)")
    o.add_argument("--points", type=int, default=160, help="points a cell (default 160)")
    o.add_argument("--seed", type=int, default=1)
    o.add_argument("--lib", type=Path, help="the Liberty to judge (default liberty/jc_CORNER.lib)")
    o.add_argument("--csv", type=Path, help="write every point's figures here")
    cv = sub.add_parser("converge", help="the delay tables' corner points against a run with the step halved twice")
    cv.add_argument("--corner", required=True)
    cv.add_argument("--cell", action="append", help="one cell (default: every cell with tables)")
    pw = sub.add_parser("powerup", help="the block's counter started by a supply ramp at the slow corner")
    pw.add_argument("--ramp", action="append", required=True, help="VDD's rise from 0 V, as 100n or 2u")
    pw.add_argument("--tmax", help="the longest step instead of the bench's, as 12.5p")
    bn = sub.add_parser("benches", help="benches/vce.sp and benches/swing.sp from the slow Liberty")
    bn.add_argument("--out", type=Path, help="write benches/ under OUT")
    sub.add_parser("platform", help="assemble the block's ORFS platform under build/platform")
    k = sub.add_parser("kirk", help="npn13G2 parameters, the Kirk model, its table against the BCD-5 port")
    k.add_argument("--run", required=True, help="the run's name, written into the table")
    k.add_argument("--circuit", help="the circuit whose rise the model is set against (default "
                   "pu_drawn, the BCD-5 port's schematic); refused without the model's Q1")
    k.add_argument("--out", type=Path, default=Path("doc/kirk-model.md"))
    k.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    pu = sub.add_parser("pullup", help="the pull-up candidates of benches/pullup/ at the Vce row's points")
    pu.add_argument("cands", nargs="*", help="candidates (default: every schematic there)")
    pu.add_argument("--run", required=True, help="the run's name: runs/RUN.md")
    pu.add_argument("--wiring", action="append", default=[], metavar="CAND",
                    help="also run CAND with the drawn cell's extracted wiring added")
    pu.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    a = p.parse_args(argv)
    try:
        if a.cmd == "build":
            cells = list(CELLS) if a.all else a.cells
            if not cells:
                p.error("build: name cells or give --all")
            from .build import build
            out = a.out.resolve() if a.out else None
            build(cells, out, a.jobs, a.config)
            return 0
        if a.cmd == "check":
            return _signoff(["run", CONFIG, "--only", "drc,abutment"])
        if a.cmd == "char":
            from .char import characterise
            characterise(a.corner, a.cell, a.out.resolve() if a.out else None)
            return 0
        if a.cmd == "study":
            from .study import study
            params = dict(kv.split("=", 1) for kv in a.set if "=" in kv)
            if len(params) != len(a.set):
                raise ToolError(f"--set takes NAME=VALUE: {a.set}")
            for t in a.temp or [None]:
                for u in a.vdd or [None]:
                    values = study(a.bench, a.corner, t, vdd=u, params=params)
                    at = " ".join([a.corner] + ([f"{t:g} C"] if t is not None else [])
                                  + ([f"{u:g} V"] if u is not None else [])
                                  + [f"{k}={v}" for k, v in params.items()])
                    for k, v in values.items():
                        print(f"{a.bench} {at}: {k} = {v:.6g}")
            return 0
        if a.cmd == "setup":
            from .setupstudy import liberty_setup_ps, report, search
            s, xs, bounds = search(a.corner, a.point, step_ps=a.step, resolution_ps=a.resolution,
                                   tmax_ps=a.tmax, bracket=tuple(a.bracket) if a.bracket else None,
                                   log=lambda m: print(f"jetclock: {m}", file=sys.stderr, flush=True))
            lib = ROOT / "liberty" / f"jc_{a.corner}.lib"
            for line in report(s, xs, bounds, liberty_setup_ps(lib, s.b)):
                print(line)
            return 0
        if a.cmd == "offgrid":
            from .char import offgrid
            checks = offgrid.check(a.corner, a.cell, a.points, a.seed,
                                   a.lib.resolve() if a.lib else None)
            summaries = offgrid.summarise(checks)
            print(f"jetclock offgrid: corner {a.corner}, seed {a.seed}, {a.points} points a cell, "
                  f"{a.lib or f'liberty/jc_{a.corner}.lib'}; a point misses past both "
                  f"{offgrid.ERROR_PCT:g} % and {offgrid.ERROR_PS:g} ps")
            print(offgrid.report(summaries))
            if a.csv:
                offgrid.write_csv(a.csv, checks)
            return 1 if any(s.misses for s in summaries) else 0
        if a.cmd == "converge":
            from .char import converge
            found = converge.check(a.corner, a.cell)
            print(f"jetclock converge: corner {a.corner}; each figure at the characteriser's step "
                  f"against the step halved twice, limit {converge.LIMIT_PCT:g} %")
            print(converge.report(found))
            return 1 if any(not r.within for r in found) else 0
        if a.cmd == "powerup":
            from .char.corners import read_corners
            from .powerup import CORNER, faults, report, simulate
            vdd = read_corners(ROOT / "signoff" / "jetclock.limits.toml")[CORNER].vdd
            failed = False
            for ramp in a.ramp:
                clk_rise, got = simulate(ramp, tmax=a.tmax)
                print("\n".join(report(ramp, clk_rise, got, vdd, a.tmax)))
                failed |= bool(faults(got, vdd))
            return 1 if failed else 0
        if a.cmd == "benches":
            from .benches import write
            for path in write(a.out.resolve() if a.out else None):
                print(f"jetclock: wrote {path}")
            return 0
        if a.cmd == "kirk":
            from .kirktable import circuit_misses, write
            out, rows, circuits = write(a.run, a.out.resolve(), a.jobs, a.circuit)
            for m in circuit_misses(circuits):
                print(f"kirk miss: {m}")
            for r in rows:
                print(f"kirk {r.corner} {r.load_pf:g} pF: simulated {r.sim_ps:.0f} ps, model "
                      f"{r.model_ps:.0f} ps ({r.model_err_pct:+.1f} %), (4.1) {r.empirical_ps:.0f} ps "
                      f"({r.empirical_err_pct:+.1f} %)")
            print(f"jetclock: wrote {out}")
            return 0
        if a.cmd == "pullup":
            from .pullup import write
            out, chosen = write(a.cands, a.run, a.jobs, with_wiring=a.wiring)
            print(f"jetclock: wrote {out}; chosen: {chosen or 'none'}")
            return 0
        if a.cmd == "platform":
            from .platform import assemble
            print(f"jetclock: wrote {assemble()}")
            return 0
        if a.cmd == "lvs":
            if a.cell not in CELLS:
                raise ToolError(f"unknown cell {a.cell}; cells are {', '.join(CELLS)}")
            return _signoff(["extract", CONFIG, a.cell])
    except ToolError as e:
        print(f"jetclock: {e}", file=sys.stderr)
        return 2
    return 0
