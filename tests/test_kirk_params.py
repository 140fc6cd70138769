"""benches/kirk: the parameters of the Kirk-effect delay model, each against the
npn13G2 card (sg13g2_hbt_mod.lib) by hand or against a second simulation."""

import math
import re
from pathlib import Path

import pytest

from jetclock.char.run import run_session
from jetclock.study import deck, figures, study
from jetclock.tools import ToolError, pdk_root

from conftest import CASES, ROOT

BENCHES = ("gummel", "ft", "caps", "rc", "ids")
T = 25.0                        # typ

# npn13G2_NX_vbic at Nx=1 (sg13g2_hbt_mod.lib); every vbic_* factor is 1.0 at
# hbt_typ (cornerHBT.lib).  Scaled to T as ngspice's VBIC does (vbictemp.c);
# the junction potentials move by under 0.1 % of C over the 2 K from tnom and
# are left as drawn.
AREA = 1 * 0.25                 # (Nx*0.25)
TNOM = 27.0                     # tnom = 27
IS = 4.81e-17 * AREA            # is = '4.81E-17*(Nx*0.25)*vbic_is'
NF, TNF, XIS, EA = 1.018, 0.00015, 2.30, 1.056
IBEI, NEI, XII, EAIE = 1.9e-19 * AREA, 1.066, 3.30, 1.056
IBEN, NEN, XIN, EANE = 4.00e-16 * AREA, 2.00, 3.30, 1.12
IKF = 0.009 * AREA              # ikf = '0.009*(Nx*0.25)': 2.25 mA
VER, VEF = 5.3, 189.0
CJE, PE, ME, FC = 8.418e-15 * AREA ** 0.975, 0.92, 0.12, 0.80
CBEO = 8.00e-16 * AREA ** 0.975
CJC, PC, MC = 1.53e-15 * AREA, 0.558, 0.12
CJEP = 3.56e-15 * AREA          # cjep = '3.56E-15*(Nx*0.25)*vbic_cjc'
CBCO = 2.36e-15 * AREA
CJCP = 4.56e-15 * AREA ** 0.8   # cjcp = '4.56E-15*(Nx*0.25)**0.8*vbic_cjcp'
RE, XRE = 7.13 * 4, -0.42       # re = '7.13E+00*(4/Nx)**1*vbic_re'
RCX, RCI, XRC = 13.0 * 4, 12.9 * 4, 0.245
TF = 2.08e-13 * ((T + 273) / 300) ** 0.7


def r_t() -> float:
    return (T + 273.15) / (TNOM + 273.15)


def vt() -> float:
    return 1.380662e-23 * (T + 273.15) / 1.602189e-19


def scaled(i0: float, xi: float, ea: float, n: float) -> float:
    """A saturation current at T."""
    return i0 * (r_t() ** xi * math.exp(-ea * (1 - r_t()) / vt())) ** (1 / n)


def q_dep(v: float, p: float, m: float) -> float:
    """VBIC's normalised depletion charge; straight capacitance past fc p (aje < 0)."""
    if v <= FC * p:
        return p * (1 - (1 - v / p) ** (1 - m)) / (1 - m)
    dv, k = v - FC * p, (1 - FC) ** (-1 - m)
    return p * (1 - k * (1 - FC) ** 2) / (1 - m) + dv * (1 - FC + 0.5 * m * dv / p) * k


def c_dep(v: float, p: float, m: float) -> float:
    h = 1e-6
    return (q_dep(v + h, p, m) - q_dep(v - h, p, m)) / (2 * h)


def card_ic(vbei: float) -> float:
    """Collector current at internal VBE vbei and VBC 0: I_S exp(...) / qb."""
    ifi = scaled(IS, XIS, EA, NF) * math.expm1(vbei / (NF * (1 + TNF * (T - TNOM)) * vt()))
    q1 = 1 + q_dep(vbei, PE, ME) / VER + q_dep(0.0, PC, MC) / VEF
    return ifi / (0.5 * (q1 + math.sqrt(q1 * q1 + 4 * ifi / IKF)))


def card_ib(vbei: float) -> float:
    return (scaled(IBEI, XII, EAIE, NEI) * math.expm1(vbei / (NEI * vt()))
            + scaled(IBEN, XIN, EANE, NEN) * math.expm1(vbei / (NEN * vt())))


def card_vbei(ic: float) -> float:
    lo, hi = 0.2, 1.3
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if card_ic(mid) < ic else (lo, mid)
    return (lo + hi) / 2


def card_line(i1: float = 10e-9, i2: float = 1e-6) -> tuple[float, float]:
    """(I_S, nf) of the line through the card's I_C at gummel.sp's two fit currents."""
    v1, v2 = card_vbei(i1), card_vbei(i2)
    nf = (v2 - v1) / (vt() * math.log(i2 / i1))
    return i1 * math.exp(-v1 / (nf * vt())), nf


def card_tau(ic: float) -> float:
    """1 / (2 pi f_T) at I_C with the collector shorted: tf, the capacitances
    over gm, and each base-collector capacitance times the resistances its
    charge sees (the base-emitter overlap sees R_E)."""
    v = card_vbei(ic)
    gm = (card_ic(v + 1e-6) - card_ic(v - 1e-6)) / 2e-6
    re, rcx, rci = RE * r_t() ** XRE, RCX * r_t() ** XRC, RCI * r_t() ** XRC
    c_all = CJE * c_dep(v, PE, ME) + CBEO + CJC + CJEP + CBCO
    return TF + c_all / gm + (CJC + CJEP + CBCO + CBEO) * re + CJC * (rcx + rci) + CJEP * rcx


def intercept(xs: list[float], ys: list[float]) -> float:
    xm, ym = sum(xs) / len(xs), sum(ys) / len(ys)
    b = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sum((x - xm) ** 2 for x in xs)
    return ym - b * xm


def run_case(name: str, tmp_path: Path) -> dict[str, float]:
    """A deck of tests/cases/kirk at typ, run in tmp_path."""
    text, names = deck(CASES / "kirk" / f"{name}.sp", "typ", None)
    d = tmp_path / name
    d.mkdir()
    (d / "run.sp").write_text(text)
    return run_session(d / "run.sp", names, pdk_root(), name)


@pytest.fixture(scope="module")
def typ() -> dict[str, dict[str, float]]:
    return {b: study(b, "typ", None, folder="kirk") for b in BENCHES}


def test_beta_f_is_the_card_peak(typ):
    g = typ["gummel"]
    v = g["vbei_beta_v"]
    assert g["beta_f"] == pytest.approx(card_ic(v) / card_ib(v), rel=0.02)
    for side in (v - 0.02, v + 0.02):
        assert card_ic(side) / card_ib(side) < g["beta_f"]


def test_low_current_line(typ):
    i_s, nf = card_line()
    assert typ["gummel"]["nf"] == pytest.approx(nf, rel=0.01)
    assert typ["gummel"]["is_a"] == pytest.approx(i_s, rel=0.05)


def test_ikf_from_the_card_at_the_same_point(typ):
    # the card's ikf (2.25 mA) less the Early factor q1 and (qb - 1) / qb at the
    # point, which is the top of the card's range: I_C = 3 mA
    g = typ["gummel"]
    x0 = g["vbei_kf_v"]
    assert card_ic(x0) == pytest.approx(3e-3, rel=0.01)
    i_s, nf = card_line()
    expected = card_ic(x0) ** 2 / (i_s * math.exp(x0 / (nf * vt())))
    assert g["ikf_ma"] == pytest.approx(expected * 1e3, rel=0.03)


def test_vbe_on_at_100_ua(typ):
    v = card_vbei(100e-6)
    ic = card_ic(v)
    expected = v + (ic + card_ib(v)) * RE * r_t() ** XRE
    assert typ["gummel"]["vbe_on_v"] == pytest.approx(expected, abs=2e-3)


def test_tau_f_is_the_card_intercept(typ):
    f = typ["ft"]
    ics = [f[f"ic_ma_{k}"] * 1e-3 for k in (1, 2, 3)]
    expected = intercept([1 / i for i in ics], [card_tau(i) for i in ics])
    assert f["tau_f_ps"] == pytest.approx(expected * 1e12, rel=0.05)


@pytest.mark.parametrize("k, ie", [(1, 25e-6), (2, 50e-6), (3, 100e-6)])
def test_ft_of_each_point(typ, k, ie):
    # ft.sp's ie1 to ie3; I_C is I_E less I_B at beta 800
    f = typ["ft"]
    assert f[f"ic_ma_{k}"] == pytest.approx(ie * 1e3, rel=0.005)
    expected = 1 / (2 * math.pi * card_tau(f[f"ic_ma_{k}"] * 1e-3))
    assert f[f"ft_ghz_{k}"] == pytest.approx(expected * 1e-9, rel=0.02)


def test_collector_base_capacitance(typ):
    # cjc + cjep + cbco at VBC = 0
    assert typ["caps"]["c_c_ff"] == pytest.approx((CJC + CJEP + CBCO) * 1e15, rel=0.03)


def test_collector_substrate_capacitance(typ):
    assert typ["caps"]["c_cs_ff"] == pytest.approx(CJCP * 1e15, rel=0.03)


def test_emitter_resistance(typ):
    assert typ["rc"]["r_e_ohm"] == pytest.approx(RE * r_t() ** XRE, rel=0.02)


def test_saturation_slope_gives_rcx(typ):
    # in saturation the Kull term floods rci's epi; about 3 ohm of it and 0.8 ohm
    # of the junctions stay in the slope
    assert typ["rc"]["r_c_ohm"] == pytest.approx(RCX * r_t() ** XRC, rel=0.10)
    assert typ["rc"]["r_sat_ohm"] == pytest.approx((RE * r_t() ** XRE + RCX * r_t() ** XRC), rel=0.10)


@pytest.mark.xfail(strict=True, reason="the saturation slope holds rcx only: rci, 52 ohm of "
                   "the card's 103, is flooded in saturation, so r_c_ohm is about 55 ohm")
def test_saturation_slope_gives_rcx_and_rci(typ):
    assert typ["rc"]["r_c_ohm"] == pytest.approx((RCX + RCI) * r_t() ** XRC, rel=0.10)


def test_ids_against_a_bare_pmos(typ, tmp_path):
    bare = run_case("pmos_bare", tmp_path)["i_ds_ma"]
    ids = typ["ids"]
    assert ids["i_ds_ma"] == pytest.approx(bare, rel=0.02)
    assert ids["i_mm1_ma"] == pytest.approx(bare, rel=0.005)
    assert 0 < ids["ib_q1_ua"] * 1e-3 < 0.01 * ids["i_ds_ma"]


def test_c_1_against_a_charge_ramp(typ, tmp_path):
    assert typ["ids"]["c_1_ff"] == pytest.approx(run_case("c1_ramp", tmp_path)["c_1_ff"], rel=0.05)


def test_ids_on_the_library_cell_prints_no_mm1(extracted, tmp_path):
    """ids.sp with jc_bibuf_x4, which has no MM1, b1 or Q1, in place of
    pu_drawn: its source on b1 would sit on a node of its own and sink
    nothing, so the deck must print no MM1 current, nor Q1's base current."""
    extracted("jc_bibuf_x4")
    bench = tmp_path / "ids.sp"
    text = (ROOT / "benches" / "kirk" / "ids.sp").read_text()
    assert text.count("Xdut a x vdd 0 pu_drawn") == 1
    bench.write_text(text.replace("Xdut a x vdd 0 pu_drawn", "Xdut a x vdd 0 jc_bibuf_x4"))
    deck_text, names = deck(bench, "typ", None)
    d = tmp_path / "run"
    d.mkdir()
    (d / "run.sp").write_text(deck_text)
    with pytest.raises(ToolError, match="i_mm1_ma|ib_q1_ua"):
        run_session(d / "run.sp", names, pdk_root(), "ids on jc_bibuf_x4")
    i_ds = re.search(r"^i_ds_ma = (\S+)$", (d / "run.log").read_text(), re.M)
    assert abs(float(i_ds.group(1))) < 1e-6


def test_every_bench_runs_at_slow(typ):
    for b in BENCHES:
        got = study(b, "slow", None, folder="kirk")
        assert set(got) == set(figures((ROOT / "benches" / "kirk" / f"{b}.sp").read_text()))
        assert all(v > 0 for v in got.values()), (b, got)


@pytest.mark.parametrize("stop, lost, kept", [
    ("0.79", "beta_f", ["nf", "is_a"]),
    ("0.98", "ikf_ma", ["beta_f", "nf", "is_a", "vbe_on_v"])])
def test_gummel_sweep_just_short_fails(stop, lost, kept):
    # on the terminals the beta peak sits at 0.798 V and I_C = 3 mA at 0.985 V
    with pytest.raises(ToolError):
        study("gummel", "typ", None, folder="kirk", params={"vbe_stop": stop})
    log = (ROOT / "build" / "kirk" / "gummel" / f"typ_vbe_stop{stop}" / "run.log").read_text()
    printed = set(re.findall(r"^(\w+) = \S", log, re.M))
    assert lost not in printed and set(kept) <= printed


@pytest.fixture
def project(bench_project):
    return bench_project("kirk", "gummel")


@pytest.mark.parametrize("script, says", [("ngspice_kirk_garbled.sh", "garbled: 'nf = "),
                                          ("ngspice_silent.sh", "missing from the session's output")])
def test_garbled_or_missing_output_fails(project, make_bin, monkeypatch, script, says):
    monkeypatch.setenv("PATH", str(make_bin(ngspice=script)))
    with pytest.raises(ToolError, match=says):
        study("gummel", "typ", None, project, folder="kirk")
