"""The rated half period (min_pulse_width): its band, window and rounding,
the greatest over arcs, its session, its place in the Liberty, and the
figure against a second simulation that toggles the extracted inverter."""

import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

import jetclock.char as char
from jetclock.char import liberty, pulse
from jetclock.char.cells import CELLS, RATED_SLEW_NS, SETTLE, CharCell, arcs
from jetclock.char.corners import read_corners
from jetclock.char.session import cell_data, expected
from jetclock.char.spice import lint, ramp_ns, spiceinit
from jetclock.tools import ROOT, ToolError

SLOW = read_corners()["slow"]
VDD = SLOW.vdd                                  # 1.08 V
RAMP = ramp_ns(RATED_SLEW_NS)                   # 4.179 ns
INV = replace(CELLS["jc_inv_x2"], max_cap_pf=0.0917)
AOB = CharCell("jc_aob_x1", "comb", ("A", "B", "C", "Y", "VDD", "VSS"),
               outputs={"Y": "A&(B|C)"}, footprint="aob", max_cap_pf=0.1, r_kohm=10.0)
TWO = CharCell("jc_two_x1", "comb", ("A", "Y", "Z", "VDD", "VSS"),
               outputs={"Y": "A", "Z": "!A"}, footprint="two", max_cap_pf=0.1, r_kohm=10.0)


def values(cell, settle=lambda arc, edge: 3000.0, level=None, vdd=VDD):
    """Figures as the session prints them: settle(arc, output edge) in ps;
    each entry's level at the band's edge unless level(arc, edge) says."""
    v = {}
    for arc in arcs(cell):
        k = pulse.pulse_point(cell, arc).key
        for e in ("rise", "fall"):
            rail = vdd if e == "rise" else 0.0
            edge_level = rail - SETTLE * vdd if e == "rise" else SETTLE * vdd
            v |= {f"{k}.cell_{e}_ps": 2000.0, f"{k}.{e}_transition_ps": 1000.0,
                  f"{k}.end_{e}_v": rail, f"{k}.q_{e}_fc": 1.0,
                  f"{k}.settle_{e}_ps": settle(arc, e),
                  f"{k}.band_{e}_v": edge_level if level is None else level(arc, e)}
        v[f"{k}.step_ps"] = 1.0
    return v


# --- which output edge follows which input edge --------------------------------------------
def test_inverter_high_pulse_waits_for_the_fall():
    """An inverter's high input pulse ends when Y has fallen: min_pulse_width_high
    is the fall's figure, min_pulse_width_low the rise's."""
    v = values(INV, settle=lambda arc, e: 1000.0 if e == "fall" else 3000.0)
    # 1 ns + 2.0895 ns = 3.0895 ns, rounded up to 3.090; 3 ns + 2.0895 ns to 5.090
    assert pulse.pin_widths(INV, SLOW, v) == {"A": (3.09, 5.09)}


def test_buffer_high_pulse_waits_for_the_rise():
    buf = CharCell("jc_buf", "comb", ("A", "Y", "VDD", "VSS"), outputs={"Y": "A"},
                   max_cap_pf=0.1, r_kohm=10.0)
    v = values(buf, settle=lambda arc, e: 1000.0 if e == "fall" else 3000.0)
    assert pulse.pin_widths(buf, SLOW, v) == {"A": (5.09, 3.09)}


# --- the band's edge ------------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("off, ok", [(0.0, True),
                                     (0.9 * pulse.LEVEL_AGREE, True), (-0.9 * pulse.LEVEL_AGREE, True),
                                     (1.1 * pulse.LEVEL_AGREE, False), (-1.1 * pulse.LEVEL_AGREE, False)])
def test_entry_is_at_the_band_s_edge(edge, off, ok):
    """The printed level at the entry is SETTLE of VDD from the rail, exactly
    (off 0) or within LEVEL_AGREE; just outside or just inside the band fails."""
    def level(arc, e):
        band = (SETTLE + (off if e == edge else 0.0)) * VDD
        return VDD - band if e == "rise" else band
    v = values(INV, level=level)
    if ok:
        pulse.pin_widths(INV, SLOW, v)
    else:
        with pytest.raises(ToolError, match=f"output {edge}: enters the band at"):
            pulse.pin_widths(INV, SLOW, v)


def test_entry_from_beyond_the_rail():
    """An output that overshoots its rail enters the band from the far side."""
    v = values(INV, level=lambda arc, e: VDD * (1 + SETTLE) if e == "rise" else -SETTLE * VDD)
    assert pulse.pin_widths(INV, SLOW, v) == {"A": (5.09, 5.09)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_unsettled_end_fails(edge):
    v = values(INV)
    k = f"jc_inv_x2.A.Y.pulse.end_{edge}_v"
    v[k] = VDD * (1 - SETTLE * 1.01) if edge == "rise" else VDD * SETTLE * 1.01
    with pytest.raises(ToolError, match="not settled"):
        pulse.pin_widths(INV, SLOW, v)


# --- the window -------------------------------------------------------------------------------
def window_settle(in_edge: str, where: str, by: float) -> float:
    """A settle (ps) that puts the entry `by` ns past (or before) the window's
    start or end for the input's in_edge."""
    p = pulse.pulse_point(INV, arcs(INV)[0])
    start, end = (p.t1_ns, p.t2_ns) if in_edge == "rise" else (p.t2_ns, p.tstop_ns)
    t = (start if where == "start" else end) + by
    return (t - start - RAMP / 2) * 1e3


@pytest.mark.parametrize("in_edge, out_edge", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("where, by, ok", [("start", 0.001, True), ("start", -0.001, False),
                                           ("end", -0.001, True), ("end", 0.001, False)])
def test_entry_inside_its_window(in_edge, out_edge, where, by, ok):
    s = window_settle(in_edge, where, by)
    v = values(INV, settle=lambda arc, e: s if e == out_edge else 3000.0)
    if ok:
        pulse.pin_widths(INV, SLOW, v)
    else:
        with pytest.raises(ToolError, match="outside its window"):
            pulse.pin_widths(INV, SLOW, v)


# --- rounding -------------------------------------------------------------------------------------
@pytest.mark.parametrize("settle, want", [
    (3.3878, 5.478),                 # 5.4773 ns up to 5.478
    (3.3885, 5.478),                 # 5.478 ns exactly stays
    (3.3885 + 1e-7, 5.479),          # a hair past a ps goes up
    (3.3875 + 1e-7, 5.478),
])
def test_width_rounds_up_to_a_ps(settle, want):
    assert pulse.width_ns(settle, RATED_SLEW_NS) == want


def test_width_not_positive_fails():
    with pytest.raises(ToolError, match="not positive"):
        pulse.width_ns(-RAMP / 2, RATED_SLEW_NS)


# --- the greatest over arcs --------------------------------------------------------------------------
@pytest.mark.parametrize("slow_rise, slow_fall", [("Bl_Ch", "Bh_Cl"), ("Bh_Cl", "Bl_Ch")])
def test_pin_takes_the_greatest_over_side_states(slow_rise, slow_fall):
    """A's high and low pulses each follow their own slowest side state."""
    def settle(arc, e):
        side = "_".join(f"{p}{'h' if x else 'l'}" for p, x in arc.side)
        if arc.related == "A" and side == (slow_rise if e == "rise" else slow_fall):
            return 5000.0 if e == "rise" else 4000.0
        return 1000.0
    got = pulse.pin_widths(AOB, SLOW, values(AOB, settle=settle))
    assert got["A"] == (7.09, 6.09)                 # Y follows A: rise for high
    assert got["B"] == got["C"] == (3.09, 3.09)


@pytest.mark.parametrize("slower", ["Y", "Z"])
def test_pin_takes_the_greatest_over_outputs(slower):
    def settle(arc, e):
        return 4000.0 if arc.output == slower else 1000.0
    assert pulse.pin_widths(TWO, SLOW, values(TWO, settle=settle)) == {"A": (6.09, 6.09)}


def test_an_input_that_switches_nothing_fails():
    dead = CharCell("jc_dead", "comb", ("A", "B", "Y", "VDD", "VSS"), outputs={"Y": "!A"},
                    max_cap_pf=0.1, r_kohm=10.0)
    with pytest.raises(ToolError, match="B switch no output"):
        pulse.pin_widths(dead, SLOW, values(dead))


def test_a_missing_figure_fails():
    v = values(INV)
    del v["jc_inv_x2.A.Y.pulse.settle_rise_ps"]
    with pytest.raises(KeyError):
        pulse.pin_widths(INV, SLOW, v)


def test_an_unrated_cell_fails():
    with pytest.raises(ToolError, match="no max_capacitance"):
        pulse.pulse_point(CELLS["jc_inv_x2"], arcs(INV)[0])


# --- the session ---------------------------------------------------------------------------------------
def test_deck_is_fit(tmp_path):
    deck, names = pulse.write([INV], SLOW, Path("/kit"), {INV.name: Path("/x/inv.spice")}, tmp_path)
    text = deck.read_text()
    circuits = {f.name: f.read_text() for f in tmp_path.glob("*.cir")}
    assert lint(text, circuits) == []
    assert text.count("\n  tran ") == 1 and len(names) == len(set(names)) == 13
    assert "alterparam cl=0.0917p" in text and "alterparam tr=4.179n" in text
    assert "mos_ss" in circuits["jc_inv_x2.arc0.cir"]
    # both windows' last entries into the 21.6 mV band, each from its own input edge
    assert "targ wa val=0.0216 fall=LAST" in text and "targ wb val=0.0216 fall=LAST" in text
    assert "trig v(a) val=0.54 rise=1 targ wa" in text and "trig v(a) val=0.54 fall=1 targ wb" in text
    # each window's distance from its new rail, the other window held out of the band
    t2 = pulse.pulse_point(INV, arcs(INV)[0]).t2_ns
    assert f"let wa = abs(v(y) - 0) + 1.08 * (time ge {t2:g}n)" in text
    assert f"let wb = abs(v(y) - 1.08) + 1.08 * (time lt {t2:g}n)" in text


def stub_session(tmp_path, make_bin, monkeypatch, script):
    monkeypatch.setenv("PATH", str(make_bin(ngspice=script)))
    return pulse.widths([INV], SLOW, Path("/kit"), {INV.name: Path("/x/inv.spice")}, tmp_path / "run")


def test_session_figures_by_hand(tmp_path, make_bin, monkeypatch):
    # 3387.82 ps + 2089.5 ps = 5477.32 ps up to 5.478 ns; 6396.56 + 2089.5 = 8486.06 up to 8.487
    assert stub_session(tmp_path, make_bin, monkeypatch, "ngspice_pulse_ok.sh") == {
        "jc_inv_x2": {"A": (5.478, 8.487)}}


@pytest.mark.parametrize("script, says", [("ngspice_pulse_garbled.sh", "garbled"),
                                          ("ngspice_pulse_missing.sh", "missing from the session")])
def test_session_faults(tmp_path, make_bin, monkeypatch, script, says):
    with pytest.raises(ToolError, match=says):
        stub_session(tmp_path, make_bin, monkeypatch, script)


# --- the Liberty -----------------------------------------------------------------------------------------
def fake_char_values(names, vdd):
    out = {}
    for n in names:
        tail = n.rsplit(".", 1)[-1]
        out[n] = (vdd if tail == "end_rise_v" else 0.0 if tail == "end_fall_v" else
                  0.0 if tail.endswith("_pw") else 1.0 if tail == "step_ps" else 100.0)
    return out


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_characterise_writes_the_rule_s_widths(tmp_path, stub_pdk, make_bin, monkeypatch, corner):
    """The widths come from the rule at the rating corner, whichever corner is
    characterised, and land on the input pin."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "jetclock.limits.toml", tmp_path / "signoff")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "jc_inv_x2.spice").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    monkeypatch.setenv("PATH", str(make_bin(ngspice="ngspice_silent.sh")))
    asked = []

    def widths(cells, at, kit, nets, rundir):
        asked.append((at.name, cells[0].max_cap_pf))
        return {"jc_inv_x2": {"A": (5.478, 8.487)}}
    monkeypatch.setattr(char, "rate", lambda *a: {"jc_inv_x2": 0.0917})
    monkeypatch.setattr(pulse, "widths", widths)
    vdd = read_corners()[corner].vdd
    monkeypatch.setattr(char, "run_session", lambda deck, names, *a, **k: fake_char_values(names, vdd))
    lib = char.characterise(corner, ["jc_inv_x2"], tmp_path / "out", root=tmp_path)
    (a,) = liberty.read(lib.read_text()).find("cell", "jc_inv_x2")[0].find("pin", "A")
    assert asked == [("slow", 0.0917)]
    assert (a.attrs["min_pulse_width_high"], a.attrs["min_pulse_width_low"]) == ("5.478", "8.487")


def test_liberty_needs_the_widths():
    d = cell_data(INV, SLOW, fake_char_values(expected(INV), VDD))
    with pytest.raises(ToolError, match="no rated half period"):
        liberty.cell_block(d)


def committed(corner):
    return liberty.read((ROOT / "liberty" / f"jc_{corner}.lib").read_text())


def widths_of(lib, cell="jc_inv_x2", pin="A"):
    (a,) = lib.find("cell", cell)[0].find("pin", pin)
    return float(a.attrs["min_pulse_width_high"]), float(a.attrs["min_pulse_width_low"])


def test_every_corner_states_the_same_widths():
    got = {c: widths_of(committed(c)) for c in ("typ", "slow", "fast")}
    assert len(set(got.values())) == 1, got


# --- the figure against a second simulation (ngspice) ----------------------------------------------------
@pytest.fixture
def extracted_inverter(tmp_path) -> Path:
    net = ROOT / "build" / "extracted" / "jc_inv_x2.spice"
    if not net.is_file():
        from jetclock.build import build
        build(["jc_inv_x2"], tmp_path / "built", 1)
    return net


def rated_inverter():
    return replace(CELLS["jc_inv_x2"], max_cap_pf=float(
        committed("slow").find("cell", "jc_inv_x2")[0].find("pin", "Y")[0].attrs["max_capacitance"]))


def toggle(rundir: Path, kit: Path, netlist: Path, load_pf: float, high: float, low: float):
    """Y at the end of each half period (where the next ramp starts) of the
    extracted inverter, toggled by a PWL of straight ramps from a settled low
    input: (Y at each input-high end, Y at each input-low end), in V."""
    periods, lead = 3, 1.0
    t, pts = lead, ["0 0", f"{lead}n 0"]
    ends_high, ends_low = [], []
    for _ in range(periods):
        pts += [f"{t + RAMP:.6f}n {VDD}", f"{t + high:.6f}n {VDD}"]      # 50 % to 50 %: high
        ends_high.append(t + high)
        pts += [f"{t + high + RAMP:.6f}n 0", f"{t + high + low:.6f}n 0"]
        ends_low.append(t + high + low)
        t += high + low
    lines = [f"* toggle: jc_inv_x2 at half periods {high} and {low} ns",
             *SLOW.model_lines(kit), f".temp {SLOW.temp}", f".include {netlist}",
             f".param vsup = {VDD}", f".param cl = {load_pf}p",
             "Vdd vdd 0 {vsup}", f"Va a 0 pwl({' '.join(pts)})",
             "X1 a y vdd 0 jc_inv_x2", "C1 y 0 {cl}", ".save v(y)",
             ".control", "set num_threads=1", f"tran 5p {t + 1:.6f}n 0 5p"]
    for k, (h, lo) in enumerate(zip(ends_high, ends_low)):
        lines += [f"meas tran yh{k} find v(y) at={h:.6f}n", f"meas tran yl{k} find v(y) at={lo:.6f}n",
                  f'echo "yh{k} = $&yh{k}"', f'echo "yl{k} = $&yl{k}"']
    lines += [".endc", ".end", ""]
    rundir.mkdir(parents=True)
    (rundir / "toggle.sp").write_text("\n".join(lines))
    (rundir / ".spiceinit").write_text(spiceinit(kit))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    p = subprocess.run([ngspice, "-b", "toggle.sp"], cwd=rundir, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    got = dict(re.findall(r"^(y[hl]\d) = (\S+)$", p.stdout, re.M))
    assert p.returncode == 0 and len(got) == 2 * periods, p.stdout[-2000:] + p.stderr[-2000:]
    return ([float(got[f"yh{k}"]) for k in range(periods)],
            [float(got[f"yl{k}"]) for k in range(periods)])


def test_rated_half_periods_against_a_toggling_inverter(tmp_path, extracted_inverter):
    """jc_inv_x2 at slow, rated load, greatest slew: toggled at the rule's
    widths, Y ends each half period at the band's edge (0.02 +- 0.01 of VDD
    low, 0.98 +- 0.01 high); at 0.9 of them it misses the band.  The two
    widths differ by half, so a swapped edge or a factor 2 lands far out.
    0.9 and not 0.7: 0.7 of the high width is shorter than the input ramp."""
    from jetclock.tools import pdk_root
    kit = pdk_root()
    inv = rated_inverter()
    high, low = pulse.widths([inv], SLOW, kit, {inv.name: extracted_inverter},
                             tmp_path / "rule")["jc_inv_x2"]["A"]
    assert RAMP < high and RAMP < low and abs(high / low - 1) > 0.2
    y_low, y_high = toggle(tmp_path / "rated", kit, extracted_inverter, inv.max_cap_pf, high, low)
    assert all(abs(y / VDD - 0.02) <= 0.01 for y in y_low), y_low
    assert all(abs(y / VDD - 0.98) <= 0.01 for y in y_high), y_high
    y_low, y_high = toggle(tmp_path / "short", kit, extracted_inverter, inv.max_cap_pf,
                           0.9 * high, 0.9 * low)
    assert all(y / VDD > SETTLE for y in y_low), y_low
    assert all(y / VDD < 1 - SETTLE for y in y_high), y_high


def test_an_output_that_never_enters_the_band_fails(tmp_path, extracted_inverter):
    """A window too short for the rise to reach its band (7.4 ns from the
    ramp's start; Y crosses 80 % near 7 ns and enters the band near 8.5 ns):
    the last entry cannot be found, and the session fails, never a figure."""
    from jetclock.tools import pdk_root
    inv = replace(rated_inverter(), r_kohm=5.0)
    with pytest.raises(ToolError, match=r"garbled: 'jc_inv_x2\.A\.Y\.pulse\.settle_rise_ps = '"):
        pulse.widths([inv], SLOW, pdk_root(), {inv.name: extracted_inverter}, tmp_path / "rule")
