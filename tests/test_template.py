"""jetclock.template: the row height's npn13G2 window, the 5 nm grid, the tap pitch."""

import re

import pytest

from jetclock import template as T

# Every float constant of the template is a length in um.
LENGTHS = sorted(k for k, v in vars(T).items() if k.isupper() and isinstance(v, float))


def test_npn_window_closed_at_25_tracks():
    low, high = T.npn_window(round(25 * T.TRACK_Y, 3))      # 10.50 um
    assert low > high, (low, high)


def test_npn_window_open_at_26_tracks():
    low, high = T.npn_window(round(26 * T.TRACK_Y, 3))      # 10.92 um
    assert (low, high) == (7.04, 7.22)
    assert T.npn_window() == (low, high)


def test_npn_window_one_grid_step_either_side_of_the_limit():
    low, _ = T.npn_window()
    limit = round(low + T.NPN_NWELL_BAND + T.NPN_TO_NWELL_OTHER_NET, 3)   # low == high
    lo_low, lo_high = T.npn_window(round(limit - T.GRID, 3))
    hi_low, hi_high = T.npn_window(round(limit + T.GRID, 3))
    assert lo_low > lo_high
    assert hi_low < hi_high
    assert round(25 * T.TRACK_Y, 3) < limit < T.ROW_H


def test_npn_window_low_bound_is_the_oxide_strip():
    """Of the three lower bounds, the ThickGateOx strip sets the window; NBL.c
    to a flipped row below and pSD.b to the VSS strip lie under it."""
    strip = T.TGO_STRIP_TOP + T.NPN_TGO_SPACE + T.NPN_RING_ACTIV + T.NPN_TRANS_H
    flipped = T.NPN_TO_NPN_OTHER_NET / 2 + T.NPN_TRANS_H
    psd = T.PSD_EDGE + T.PSD_SPACE + T.NPN_RING_PSD + T.NPN_TRANS_H
    assert round(strip, 3) == T.npn_window()[0] == 7.04
    assert round(flipped, 3) == 6.91 and round(psd, 3) == 6.83


def test_lengths_are_found():
    for name in ("TRACK_Y", "TRACK_X", "SITE_W", "ROW_H", "RAIL_W", "NWELL_Y0",
                 "NMOS_Y0", "NMOS_Y1", "PMOS_Y0", "PMOS_Y1", "PSD_Y0", "PSD_EDGE",
                 "ACTIV_SIDE", "TGO_GROW", "HV_NMOS_LMIN", "HV_PMOS_LMIN",
                 "NPN_TRANS_H", "NPN_TO_NWELL_OTHER_NET", "PIN_HALF", "GRID"):
        assert name in LENGTHS


@pytest.mark.parametrize("name", LENGTHS)
def test_length_on_grid(name):
    assert T.on_grid(getattr(T, name)), f"{name} = {getattr(T, name)} um"


@pytest.mark.parametrize("v", T.npn_window())
def test_npn_window_on_grid(v):
    assert T.on_grid(v)


@pytest.mark.parametrize("v, expected", [(0.005, True), (0.0025, False),
                                         (-0.005, True), (10.92, True), (0.4825, False)])
def test_on_grid(v, expected):
    assert T.on_grid(v) is expected


def test_row_height_is_whole_tracks():
    assert isinstance(T.ROW_TRACKS, int)
    assert T.ROW_H == pytest.approx(T.ROW_TRACKS * T.TRACK_Y, abs=1e-9)
    n = T.ROW_H / T.TRACK_Y
    assert abs(n - round(n)) < 1e-9
    assert round(n) == T.ROW_TRACKS


# --- tap pitch (LU.a, LU.b) ------------------------------------------------------------
def test_tie_reach_by_hand():
    # LU.a: (36.96 - 0.68) / 2; LU.b: hypot((36.96 - 1.48) / 2, 3.16 - 0.50) = 17.94
    assert T.tie_reach(36.96) == 18.14
    assert T.tie_reach(40.32) == 19.82                     # 84 sites
    assert T.tie_reach(40.80) == 20.06                     # 85 sites


def test_nwell_tie_spans_the_pmos_band():
    """tie_reach counts only the gap between NWell ties: no P+Activ of the
    band lies above or below them."""
    assert round(T.NWELL_Y0 + T.TAP_NTIE_INSET, 3) <= T.PMOS_Y0
    assert round(T.ROW_H - T.TAP_NTIE_INSET, 3) >= T.PMOS_Y1


def test_lu_a_binds_before_lu_b():
    for sites in (60, 77, 84, 90):
        pitch = round(sites * T.SITE_W, 3)
        lu_a = (pitch - (T.TAP_W - 2 * T.TAP_NTIE_INSET)) / 2
        assert T.tie_reach(pitch) == round(lu_a, 3)


def test_pitch_just_within_lu():
    assert T.tap_pitch_sites(80) == 84                      # 40.32 um, 19.82 um from a tie
    assert T.tap_pitch_sites(61, 80) == 84


@pytest.mark.parametrize("widest, room", [(81, 0), (61, 81), (81, 81)])
def test_pitch_just_past_lu_fails(widest, room):
    with pytest.raises(ValueError, match="LU.a and LU.b"):   # 85 sites, 20.06 um
        T.tap_pitch_sites(widest, room)


def test_cell_too_wide_for_any_pitch_within_lu_fails():
    with pytest.raises(ValueError, match="past LU.a and LU.b's 20.0 um"):
        T.tap_pitch_sites(120, T.ROOM_SITES)


@pytest.mark.parametrize("widest, room, sites", [(70, 73, 77), (75, 73, 79), (61, 0, 65)])
def test_pitch_from_the_wider_of_cell_and_room(widest, room, sites):
    assert T.tap_pitch_sites(widest, room) == sites


def test_tap_pitch_max():
    assert T.TAP_PITCH_SITES == T.tap_pitch_sites(T.WIDEST_CELL_SITES, T.ROOM_SITES) == 77
    assert T.TAP_PITCH_MAX == round(T.TAP_PITCH_SITES * T.SITE_W, 3) == 36.96
    assert T.tie_reach(T.TAP_PITCH_MAX) <= T.LU_MAX


def test_widest_cell_sites_is_the_widest_cell_drawn():
    from jetclock.layout import CELLS, module
    widths = {c: round(module(c).WIDTH / T.SITE_W) for c in CELLS}
    widest = max(widths, key=widths.get)
    assert T.WIDEST_CELL_SITES == widths[widest], (
        f"template.WIDEST_CELL_SITES is {T.WIDEST_CELL_SITES}; {widest} is {widths[widest]} sites")
    assert T.TAP_PITCH_SITES - T.TAP_SITES >= widths[widest]


def test_jc_tap_draws_its_ties_where_the_template_says():
    from jetclock.layout import jc_tap
    tcl = jc_tap.draw()

    def painted(layer):
        return [tuple(float(v) for v in b) for b in
                re.findall(rf"^box (\S+)um (\S+)um (\S+)um (\S+)um\npaint {layer}$", tcl, re.M)]
    assert jc_tap.WIDTH == T.TAP_W
    assert painted("hvnsd") == [(T.TAP_NTIE_INSET, round(T.NWELL_Y0 + T.TAP_NTIE_INSET, 3),
                                 round(T.TAP_W - T.TAP_NTIE_INSET, 3),
                                 round(T.ROW_H - T.TAP_NTIE_INSET, 3))]
    (ptie,) = painted("hvpsd")
    assert (ptie[0], ptie[2], ptie[3]) == (T.ACTIV_SIDE, round(T.TAP_W - T.ACTIV_SIDE, 3),
                                          T.TAP_PTIE_Y1)
