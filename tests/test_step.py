"""Each transient's longest step follows its own edges (architecture, section
10, Step): Python's check of a printed step, the deck's choice on a stand-in
cell in ngspice with the input the faster edge and then the output, and
ngspice's own cut of the step at an input ramp's corners."""

import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from jetclock.char.cells import CharCell, arcs
from jetclock.char.corners import read_corners
from jetclock.char.run import run_session
from jetclock.char.session import write_session
from jetclock.char.spice import GUESS_SHARE, STEPS_PER_EDGE, point
from jetclock.char.tables import edge_figures
from jetclock.tools import ToolError, need, pdk_root

from test_char import INV, TYP


def figures(p, step_ps, out_slew_ps):
    v = {f"{p.key}.step_ps": step_ps}
    for e in ("rise", "fall"):
        v |= {f"{p.key}.cell_{e}_ps": 100.0, f"{p.key}.{e}_transition_ps": out_slew_ps,
              f"{p.key}.end_{e}_v": TYP.vdd if e == "rise" else 0.0}
    return v


# the output's slew bounds the step whichever edge is the faster: the input
# 100 ps and the output 50 ps, then the other way round
@pytest.mark.parametrize("in_ps, out_ps", [(100.0, 50.0), (50.0, 100.0)])
@pytest.mark.parametrize("past", [False, True])
def test_a_step_just_past_its_edge_fails(in_ps, out_ps, past):
    (arc,) = arcs(INV)
    p = point(INV, arc, in_ps * 1e-3, 0.01, tag="x")
    limit_ps = out_ps / (STEPS_PER_EDGE * GUESS_SHARE)
    v = figures(p, limit_ps * (1.001 if past else 1.0), out_ps)
    if past:
        with pytest.raises(ToolError, match="coarser than"):
            edge_figures(p, "fall", v, TYP.vdd)
    else:
        edge_figures(p, "fall", v, TYP.vdd)


def test_a_missing_step_fails():
    (arc,) = arcs(INV)
    p = point(INV, arc, 0.1, 0.01, tag="x")
    v = figures(p, 1.0, 50.0)
    del v[f"{p.key}.step_ps"]
    with pytest.raises(KeyError):
        edge_figures(p, "fall", v, TYP.vdd)


# --- the deck's choice, in ngspice -------------------------------------------------------------
# a stand-in buffer: a sharp threshold at VDD/2, then R and C of its own
STANDIN = """* stand-in buffer for tests/test_step.py
.subckt jc_rc_x1 A X VDD VSS
B1 n VSS v = {{vdd}} * (0.5 + 0.5 * tanh((v(a) - {{vdd / 2}}) / 0.005))
R1 n X {r}
C1 X VSS 0.1p
.ends
"""
RC = CharCell("jc_rc_x1", "comb", ("A", "X", "VDD", "VSS"), outputs={"X": "A"},
              r_kohm=2.0, max_cap_pf=0.1, inner_ns=2.0)


@pytest.mark.parametrize("slew_ns, r_ohm, faster", [(0.0186, 2000, "input"), (2.5074, 300, "output")])
def test_the_deck_takes_the_faster_edge(tmp_path, slew_ns, r_ohm, faster):
    """A fast input into a slow output: one run at the input's slew (the
    first guess) over STEPS_PER_EDGE.  A slow input into a fast output: a
    second run from the output's slew, which the check in tables.py then
    passes."""
    net = tmp_path / "jc_rc_x1.spice"
    net.write_text(STANDIN.format(r=r_ohm))
    cell = replace(RC, r_kohm=r_ohm * 1e-3)
    (arc,) = arcs(cell)
    p = point(cell, arc, slew_ns, 0.001, tag="t")
    typ = read_corners()["typ"]
    kit = pdk_root()
    deck, names = write_session([cell], typ, kit, {cell.name: net}, tmp_path / "run",
                                lambda c, a: [p], tables_only=True)
    v = run_session(deck, names, kit, "step test")
    out = min(edge_figures(p, e, v, typ.vdd)[1] for e in ("rise", "fall")) * 1e3
    step = v[f"{p.key}.step_ps"]
    if faster == "input":
        assert out > slew_ns * 1e3 and step == pytest.approx(slew_ns * 1e3 / STEPS_PER_EDGE)
    else:
        assert out < GUESS_SHARE * slew_ns * 1e3
        assert step < slew_ns * 1e3 / STEPS_PER_EDGE and step <= out / (STEPS_PER_EDGE * GUESS_SHARE)


def test_ngspice_cuts_the_step_at_a_ramp(tmp_path):
    """With a longest step of 500 ps, the first step of a 31 ps ramp is a
    tenth of the ramp, and no step inside the ramp reaches the ramp."""
    (tmp_path / "bp.sp").write_text("""* ramp corners
V1 a 0 pwl(0 0 10n 0 10.031n 1.2 30n 1.2)
R1 a b 1k
C1 b 0 0.1p
.control
set num_threads=1
tran 500p 30n 0 500p
wrdata bp.txt v(a)
quit
.endc
.end
""")
    subprocess.run([need("ngspice"), "-b", "bp.sp"], cwd=tmp_path, capture_output=True, check=True)
    t = [float(ln.split()[0]) for ln in (tmp_path / "bp.txt").read_text().splitlines() if ln.strip()]
    inside = [(a, b) for a, b in zip(t, t[1:]) if 10e-9 <= a < 10.031e-9]
    assert inside and inside[0][1] - inside[0][0] == pytest.approx(3.1e-12, rel=1e-3)
    assert all(b - a < 31e-12 for a, b in inside)
