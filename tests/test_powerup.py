"""python -m jetclock powerup: the block's counter started by a supply ramp at
the slow corner, and every way its verdict and its netlist fail."""

import pytest

from jetclock import powerup as P
from jetclock.char.cells import CAPTURE_BAND, CELLS, SLEW_NS
from jetclock.char.corners import read_corners
from jetclock.char.lookup import arc_tables, bilinear, load
from jetclock.char.parse import parse
from jetclock.char.run import netlists
from jetclock.tools import ToolError

from conftest import ROOT

VDD = read_corners(ROOT / "signoff" / "jetclock.limits.toml")[P.CORNER].vdd
BAND = CAPTURE_BAND * VDD
MID = (0.62,) * P.BITS


def johnson(n: int, start=(0, 0, 0, 0)) -> list[tuple[int, ...]]:
    states = [start]
    while len(states) < n:
        states.append(P.successor(states[-1]))
    return states


def at(states, first=MID) -> list[P.Sample]:
    """Samples 20 ns apart: first, then each state at its rails."""
    qs = [first, *(tuple(b * VDD for b in s) for s in states)]
    return [P.Sample(160.0 + 20.0 * k, q) for k, q in enumerate(qs)]


# --- the verdict -------------------------------------------------------------------
@pytest.mark.parametrize("x, want", [
    (VDD - BAND + 1e-6, 1), (VDD - BAND - 1e-6, None),
    (VDD + BAND - 1e-6, 1), (VDD + BAND + 1e-6, None),
    (BAND - 1e-6, 0), (BAND + 1e-6, None),
    (-BAND + 1e-6, 0), (-BAND - 1e-6, None),
    (-1.0, None), (0.57 * VDD, None)])
def test_a_level_just_inside_and_just_past_each_rail(x, want):
    assert P.level(x, VDD) == want


@pytest.mark.parametrize("state, then", [
    ((0, 0, 0, 0), (1, 0, 0, 0)), ((1, 0, 0, 0), (1, 1, 0, 0)),
    ((1, 1, 1, 1), (0, 1, 1, 1)), ((0, 0, 0, 1), (0, 0, 0, 0))])
def test_the_successor_by_hand(state, then):
    assert P.successor(state) == then


def test_eight_states_and_back():
    states = johnson(9)
    assert len(set(states[:8])) == 8 and states[8] == states[0]


@pytest.mark.parametrize("start", [(0, 0, 0, 0), (1, 1, 0, 0), (0, 1, 1, 1)])
def test_a_counting_block_passes_whatever_its_first_sample(start):
    assert P.faults(at(johnson(9, start)), VDD) == []
    assert P.faults(at(johnson(9, start), first=(-1.0, 2.0, 0.5, 0.0)), VDD) == []


@pytest.mark.parametrize("bit", range(P.BITS))
@pytest.mark.parametrize("k", [1, 5, 9])
def test_one_q_just_off_its_rail_fails(bit, k):
    got = at(johnson(9))
    q = list(got[k].q)
    q[bit] = VDD - BAND - 1e-3 if q[bit] else BAND + 1e-3
    got[k] = P.Sample(got[k].t_ns, tuple(q))
    found = P.faults(got, VDD)
    assert len(found) == 1
    assert found[0].startswith(f"sample {k} ") and f"q{bit} " in found[0]


def test_a_state_held_fails():
    states = johnson(9)
    states[4] = states[3]
    found = P.faults(at(states), VDD)
    assert [f.split(" (")[0] for f in found] == ["sample 5", "sample 6"]


def test_two_states_swapped_fail():
    states = johnson(9)
    states[2], states[3] = states[3], states[2]
    assert [f.split(" (")[0] for f in P.faults(at(states), VDD)] == ["sample 3", "sample 4",
                                                                    "sample 5"]


def test_a_count_shifting_the_other_way_fails():
    states = johnson(9)[::-1]
    assert len(P.faults(at(states), VDD)) == 8


def test_too_few_samples_fail():
    with pytest.raises(ToolError, match="at least 3"):
        P.faults(at(johnson(1)), VDD)


def printed(**drop_or_set) -> str:
    v = {"clk_rise": 160.2e-9}
    for k, s in enumerate(at(johnson(P.SAMPLES - 1))):
        v[f"t_{k}"] = s.t_ns * 1e-9
        v |= {f"q{i}_{k}": x for i, x in enumerate(s.q)}
    v |= drop_or_set
    return "".join(f"{k} = {x}\n" for k, x in v.items() if x is not None)


def test_the_printed_figures_read_back():
    got = P.samples(parse(printed(), P.names()))
    assert P.faults(got, VDD) == [] and got[3].t_ns == pytest.approx(220.0)


@pytest.mark.parametrize("name", ["q2_7", "t_0", "clk_rise"])
def test_a_missing_figure_fails(name):
    with pytest.raises(ToolError, match=name):
        P.samples(parse(printed(**{name: None}), P.names()))
    with pytest.raises(ToolError, match=name):
        P.samples({k: 0.0 for k in P.names() if k != name})


def test_a_garbled_figure_fails():
    with pytest.raises(ToolError, match="q1_4"):
        parse(printed(q1_4="0.6x"), P.names())


# --- the netlist -------------------------------------------------------------------
@pytest.fixture
def netlist(tmp_path, extracted):
    for c in ("jc_inv_x2", "jc_dlat_x1", "jc_bibuf_x4"):
        extracted(c)
    verilog = P.mapped(tmp_path / "map")
    return verilog, {c.name: c.ports for c in CELLS.values()}


@pytest.mark.parametrize("cell", ["jc_inv_x2", "jc_dlat_x1", "jc_bibuf_x4"])
def test_the_pins_are_in_the_extracted_order(extracted, cell):
    head = [l.split() for l in extracted(cell).read_text().splitlines()
            if l.lower().startswith(".subckt")]
    assert head == [[".subckt", cell, *CELLS[cell].ports]]


def test_the_subcircuit_is_the_mapped_block(netlist):
    verilog, ports = netlist
    lines = P.subckt(verilog, ports).splitlines()
    assert lines[0] == ".subckt jc_johnson clk q_0_ q_1_ q_2_ q_3_ VDD VSS"
    x = [l.split() for l in lines if l.startswith("X")]
    assert sorted(l[-1] for l in x) == sorted(["jc_bibuf_x4"] + ["jc_inv_x2"] * 5
                                              + ["jc_dlat_x1"] * 8)
    assert ["Xclock_driver", "clk", "clk_x", "VDD", "VSS", "jc_bibuf_x4"] in x
    gate_inv = {l[2] for l in x if l[-1] == "jc_inv_x2" and l[1] == "clk_x"}
    gates = sorted(l[2] for l in x if l[-1] == "jc_dlat_x1")
    assert len(gate_inv) == 4 and gates == sorted(["clk_x"] * 4 + list(gate_inv))
    assert sorted(l[3] for l in x if l[-1] == "jc_dlat_x1" and l[2] == "clk_x") == \
        ["q_0_", "q_1_", "q_2_", "q_3_"]


def test_a_cell_without_a_subcircuit_fails(netlist):
    verilog, ports = netlist
    del ports["jc_bibuf_x4"]
    with pytest.raises(ToolError, match="clock_driver: jc_bibuf_x4 is not a characterised cell"):
        P.subckt(verilog, ports)


def test_an_open_pin_fails(netlist):
    verilog, ports = netlist
    with pytest.raises(ToolError, match=r"clock_driver \(jc_bibuf_x4\): no net on X"):
        P.subckt(verilog.replace(".X(clk_x)", ".X()"), ports)


def test_a_netlist_without_the_block_fails(netlist):
    verilog, ports = netlist
    with pytest.raises(ToolError, match="no module jc_johnson"):
        P.subckt(verilog.replace("module jc_johnson", "module other"), ports)


def test_a_cell_not_built_fails(tmp_path):
    with pytest.raises(ToolError, match="jc_inv_x2.spice: missing"):
        netlists([CELLS["jc_inv_x2"]], tmp_path)


# --- the block from a supply ramp ------------------------------------------------------
def driver_delay_ns() -> float:
    """The source's rising edge to clk's, from the slow Liberty: jc_inv_x2
    falling into jc_inv_x2's A, then rising into jc_bibuf_x4's A."""
    lib = load(ROOT / "liberty" / f"jc_{P.CORNER}.lib")
    cap = lambda cell, pin: float(lib.find("cell", cell)[0].find("pin", pin)[0].attrs["capacitance"])
    t = arc_tables(lib, "jc_inv_x2", "A", "Y")
    first = bilinear(t["cell_fall"], SLEW_NS[1], cap("jc_inv_x2", "A"))
    slew = bilinear(t["fall_transition"], SLEW_NS[1], cap("jc_inv_x2", "A"))
    return first + bilinear(t["cell_rise"], slew, cap("jc_bibuf_x4", "A"))


def test_the_source_edge_is_the_table_slew_of_the_sum():
    assert ".param slew = 96.6p" in P.BENCH.read_text().splitlines()
    assert SLEW_NS[1] == 0.0966


def started(ramp: str, ramp_ns: float, extracted) -> list[P.Sample]:
    for c in ("jc_inv_x2", "jc_dlat_x1", "jc_bibuf_x4"):
        extracted(c)
    clk_rise, got = P.simulate(ramp)
    # by hand: the source's first rising 50 % crossing is 60 ns after the
    # ramp, each sample 0.1 ns before one, 20 ns apart
    first = ramp_ns + 60.0
    assert [s.t_ns for s in got] == pytest.approx([first - 0.1 + 20.0 * k
                                                    for k in range(P.SAMPLES)], abs=1e-6)
    # jc_bibuf_x4's A takes less than its stated capacitance before clk's
    # 50 % crossing: the sum overstates the delay by about a sixth
    assert clk_rise - first == pytest.approx(driver_delay_ns(), rel=0.2)
    return got


def test_after_a_2us_ramp_the_block_counts_from_its_first_edge(extracted):
    assert P.faults(started("2u", 2000.0, extracted), VDD) == []


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss, signoff/pending plan:review:powerup_ramp: after a 100 ns "
                          "ramp at slow the flip-flops stay between the rails (doc/supply.md)")
def test_after_a_100ns_ramp_the_block_counts_from_its_first_edge(extracted):
    assert P.faults(started("100n", 100.0, extracted), VDD) == []
