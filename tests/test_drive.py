"""benches/drive.sp's typ delays into 1 pF against the characteriser's table
(jetclock.drive).  tests/cases/drive_typ.txt is the bench's output on the
cells as built: after jc_bibuf_x4 or liberty/jc_typ.lib changes, regenerate
it with `make tests/cases/drive_typ.txt`."""

from pathlib import Path

import pytest

from jetclock import drive
from jetclock.char.cells import RATED_SLEW_NS, SLEW_NS
from jetclock.char.lookup import arc_tables, load
from jetclock.drive import check, compare, deck_point, param, spice_number
from jetclock.tools import ROOT, ToolError

CASES = Path(__file__).resolve().parent / "cases"
REF = CASES / "drive_ref.lib"      # 0.74 ns rise, 0.91 ns fall at 0.0966 ns and 1 pF
FIXTURE = CASES / "drive_typ.txt"
TYP = ROOT / "liberty" / "jc_typ.lib"


def printed(rise, fall) -> str:
    return f"tpd_rise_ns = {rise}\ntpd_fall_ns = {fall}\nslew_05p_ns = 3.1\n"


# --- the deck's point -------------------------------------------------------------------
def test_deck_point():
    assert deck_point() == (0.0966, 1.0)


def test_deck_keeps_to_the_tables_and_the_rule():
    text = drive.DECK.read_text()
    assert round(param(text, "slew_user") * 1e9, 9) in SLEW_NS
    assert param(text, "slew_rated") * 1e9 == pytest.approx(RATED_SLEW_NS, abs=1e-9)
    assert param(text, "cl_rated") == pytest.approx(0.5e-12)
    ff = param(text, "c_gate") + param(text, "c_inv_a")
    assert param(text, "nff") * ff + param(text, "c_wire") == pytest.approx(75.04e-15)


@pytest.mark.parametrize("text, want", [("0.0966n", 0.0966e-9), ("1p", 1e-12), ("7.34f", 7.34e-15),
                                        ("4", 4.0), ("2.5e-3", 2.5e-3), ("1P", 1e-12)])
def test_spice_number(text, want):
    assert spice_number(text) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("deck, says", [
    (".param vsup = {vdd}\n", "0 lines"),
    (".param slew_user = 0.1n\n.param slew_user = 0.2n\n", "2 lines"),
    (".param slew_user = 0.1x\n", "not a number"),
    (".param slew_user = {slew_rated / 2}\n", "not a number"),
])
def test_param_missing_repeated_or_garbled_fails(deck, says):
    with pytest.raises(ToolError, match=says):
        param(deck, "slew_user")


def test_unreadable_deck_fails(tmp_path):
    with pytest.raises(ToolError, match="cannot read the bench"):
        deck_point(tmp_path / "drive.sp")


# --- the comparison ---------------------------------------------------------------------
def test_table_read_between_loads():
    rise, fall = compare(printed(0.74, 0.91), REF)
    assert (rise.edge, fall.edge) == ("rise", "fall")
    assert rise.table_ns == pytest.approx(0.74, abs=1e-12)
    assert fall.table_ns == pytest.approx(0.91, abs=1e-12)
    assert rise.ratio == pytest.approx(1.0) and fall.ratio == pytest.approx(1.0)


@pytest.mark.parametrize("rise, fall, ok", [
    (0.7769, 0.91, True), (0.7771, 0.91, False),        # rise high, 5 % of 0.74 is 0.037
    (0.7031, 0.91, True), (0.7029, 0.91, False),        # rise low
    (0.74, 0.9554, True), (0.74, 0.9556, False),        # fall high, 5 % of 0.91 is 0.0455
    (0.74, 0.8646, True), (0.74, 0.8644, False),        # fall low
])
def test_tolerance_edges(rise, fall, ok):
    got = compare(printed(rise, fall), REF)
    assert all(a.within for a in got) is ok
    if ok:
        check(printed(rise, fall), REF)
    else:
        with pytest.raises(ToolError, match="disagree past 5%"):
            check(printed(rise, fall), REF)


def test_swapped_edges_fail():
    with pytest.raises(ToolError, match="rise: bench 0.91 ns.*fall: bench 0.74 ns"):
        check(printed(0.91, 0.74), REF)


@pytest.mark.parametrize("text, says", [
    ("tpd_rise_ns = 0.74\n", "missing"),
    ("tpd_rise_ns = 0.74\ntpd_fall_ns = 0.9x1\n", "not a number"),
    ("tpd_rise_ns = 0.74\ntpd_fall_ns = nan\n", "not finite"),
    ("tpd_rise_ns = 0.74\ntpd_fall_ns 0.91\n", "garbled"),
    ("tpd_rise_ns = 0.74\ntpd_rise_ns = 0.75\ntpd_fall_ns = 0.91\n", "twice"),
    ("tpd_rise_ns = -0.74\ntpd_fall_ns = 0.91\n", "not positive"),
    ("", "missing"),
])
def test_missing_or_garbled_output_fails(text, says):
    with pytest.raises(ToolError, match=says):
        compare(text, REF)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(ToolError, match="cannot read the Liberty"):
        compare(printed(0.74, 0.91), tmp_path / "none.lib")
    cut = tmp_path / "cut.lib"
    cut.write_text(REF.read_text().replace("cell_fall", "cell_fell"))
    with pytest.raises(ToolError, match="table cell_fall is missing"):
        compare(printed(0.74, 0.91), cut)


def test_load_outside_the_table_fails(tmp_path):
    deck = tmp_path / "drive.sp"
    deck.write_text(drive.DECK.read_text().replace(".param cl_delay = 1p", ".param cl_delay = 1.5p"))
    with pytest.raises(ToolError, match="load 1.5 is outside the table"):
        compare(printed(0.74, 0.91), REF, deck)


# --- the bench's output on the built cell -------------------------------------------------
def test_fixture_names_its_generator():
    first = FIXTURE.read_text().splitlines()[0]
    assert first.startswith("* generated by make tests/cases/drive_typ.txt: "
                            "signoff sim signoff/jetclock.toml drive --corner typ")


def typ_reaches_the_load() -> bool:
    loads = arc_tables(load(TYP), drive.CELL, drive.RELATED, drive.OUTPUT)["cell_rise"][1]
    return loads[-1] >= deck_point()[1]


# once the table reaches 1 pF the case runs, and a drive_typ.txt older than it fails
@pytest.mark.xfail(not typ_reaches_the_load(), strict=True,
                   reason="today's jc_bibuf_x4 is rated 68.2 fF, so liberty/jc_typ.lib ends far "
                   "below 1 pF; the redrawn cell (unit 5b, rated about 2 pF) brings the table")
def test_bench_against_the_typ_table():
    got = check(FIXTURE.read_text(), TYP)
    assert [a.edge for a in got] == ["rise", "fall"]
