"""jetclock.kirkcircuit: which circuit's rise the Kirk table may be set against,
read from the netlist; a circuit without the model's Q1 is refused."""

import pytest

from jetclock import kirkcircuit as kc
from jetclock.tools import ToolError

from conftest import ROOT, cli

# the BCD-5 port's pull-up as benches/pullup/drawn.sp draws it, cut to the devices read
PORT = """* port
.subckt pu_{name} A X VDD VSS
XMM1 b1 an {feed} {feed} sg13_hv_pmos w=8.0u l=0.40u ng=2
XMM5 X VSS b1 VDD sg13_hv_pmos w=0.5u l=0.40u
XMM7 X an2 VDD VDD sg13_hv_pmos w=4.0u l=0.40u
{q1}
XQ2 X b2 VSS VSS npn13G2 Nx=1
.ends
"""
Q1 = "XQ1 VDD b1 X VSS npn13G2 Nx=1"


def schematic(root, name, q1=Q1, feed="VDD"):
    folder = root / "benches" / "pullup"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(PORT.format(name=name, q1=q1, feed=feed))
    return f"pu_{name}"


def test_the_port_holds_and_is_read_by_the_benches_names(tmp_path):
    p = kc.require(schematic(tmp_path, "drawn"), tmp_path)
    assert (p.q1, p.base, p.feed, p.feed_from) == ("XQ1", "b1", ("XMM1",), ("VDD",))
    # MM7 is the port's PMOS from VDD to X; MM5 (X to b1) feeds nothing
    assert (p.pmos_fingers, p.pmos_um) == (1, 4.0)
    assert p.netlist == "benches/pullup/drawn.sp" and p.outside is None


@pytest.mark.parametrize("q1, says", [
    ("", "no Q1"),
    ("XQ1 X b1 VDD VSS npn13G2 Nx=1", "no Q1"),                 # collector and emitter swapped
    ("XQ1 VDD b1 X2 VSS npn13G2 Nx=1", "no Q1"),                # emitter off X
    (Q1 + "\nXQ3 VDD b1 X VSS npn13G2 Nx=1", "2 npn13G2 from VDD to X")])
def test_no_single_q1_is_refused(tmp_path, q1, says):
    name = schematic(tmp_path, "drawn", q1=q1)
    assert kc.pull_up(name, tmp_path).outside.startswith(says)
    with pytest.raises(ToolError, match=says):
        kc.require(name, tmp_path)


def test_a_bootstrapped_base_is_refused(tmp_path):
    name = schematic(tmp_path, "drawn", feed="bt")
    p = kc.pull_up(name, tmp_path)
    assert p.feed_from == ("bt",) and "bootstrapped" in p.outside
    with pytest.raises(ToolError, match="fed from bt, not VDD alone"):
        kc.require(name, tmp_path)


def test_a_base_fed_by_no_pmos_is_refused(tmp_path):
    name = schematic(tmp_path, "drawn", q1="XQ1 VDD b9 X VSS npn13G2 Nx=1")
    with pytest.raises(ToolError, match="no PMOS feeds Q1's base b9"):
        kc.require(name, tmp_path)


def test_the_model_s_circuit_under_other_names_is_refused(tmp_path):
    # a circuit that holds, but is not the one the rise and ids benches read
    name = schematic(tmp_path, "other")
    assert kc.pull_up(name, tmp_path).outside is None
    with pytest.raises(ToolError, match="instantiate pu_drawn"):
        kc.require(name, tmp_path)


def test_an_extracted_cell_without_q1(tmp_path):
    # Magic's form: unnamed fingers, a lowercase model, wiring capacitors
    net = tmp_path / "build" / "extracted" / "jc_bibuf_x4.spice"
    net.parent.mkdir(parents=True)
    net.write_text("* jc_bibuf_x4, extracted by Magic\n.subckt jc_bibuf_x4 A X VDD VSS\n"
                   "X0 X gp VDD VDD sg13_hv_pmos w=5.84u l=0.4u\n"
                   "X1 VDD gp X VDD sg13_hv_pmos w=5.84u l=0.4u\n"
                   "XQ2 X b2 VSS VSS npn13g2 nx=1\nC0 X VSS 1.5f\n.ends jc_bibuf_x4\n")
    p = kc.pull_up("jc_bibuf_x4", tmp_path)
    assert p.q1 is None and p.outside.startswith("no Q1")
    assert (p.pmos_fingers, p.pmos_um) == (2, pytest.approx(11.68))
    with pytest.raises(ToolError, match="no Q1"):
        kc.require("jc_bibuf_x4", tmp_path)


@pytest.mark.parametrize("name, says", [("jc_nosuch", "python -m jetclock build jc_nosuch"),
                                        ("pu_nosuch", "no schematic"),
                                        ("drawn", "neither a library cell")])
def test_a_circuit_with_no_netlist_fails(tmp_path, name, says):
    with pytest.raises(ToolError, match=says):
        kc.pull_up(name, tmp_path)


def test_the_library_cell_has_no_q1(extracted):
    """jc_bibuf_x4 as built from this tree: binmos_md1, MP's 16 fingers."""
    extracted("jc_bibuf_x4")
    p = kc.pull_up("jc_bibuf_x4")
    assert p.outside.startswith("no Q1")
    assert (p.pmos_fingers, p.pmos_um) == (16, pytest.approx(93.44))
    assert kc.pull_up("pu_drawn").outside is None


def test_the_command_refuses_the_library_cell(extracted, make_bin, monkeypatch, tmp_path, capsys):
    """Before any ngspice run (none is on PATH) and without writing the table."""
    extracted("jc_bibuf_x4")
    monkeypatch.setenv("PATH", str(make_bin()))
    out = tmp_path / "kirk-model.md"
    rc, err = cli(["kirk", "--run", "t", "--circuit", "jc_bibuf_x4", "--out", str(out)], capsys)
    assert rc == 2
    assert "jc_bibuf_x4 (build/extracted/jc_bibuf_x4.spice) is not the model's circuit: no Q1" in err
    assert not out.exists()


def test_every_schematic_of_benches_pullup_is_read(extracted):
    extracted("jc_bibuf_x4")
    names = [p.circuit for p in kc.survey(ROOT)]
    assert names[0] == kc.LIBRARY_CELL
    assert set(names[1:]) == {f"pu_{p.stem}" for p in (ROOT / "benches" / "pullup").glob("*.sp")}
