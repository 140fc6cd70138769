"""jetclock.template: the row height's npn13G2 window, the 5 nm grid."""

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
