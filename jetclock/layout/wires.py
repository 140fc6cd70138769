"""Via1, Metal2 wires on the vertical tracks, and contacts on GatPoly."""

from .tcl import Script


def r(v: float) -> float:
    return round(v, 3)


def via1(s: Script, x: float, y: float) -> None:
    """One Via1 on a Metal2 track, Metal1 and Metal2 0.05 around it (V1.c1, M2.c1)."""
    s.paint("metal1", r(x - 0.145), r(y - 0.145), r(x + 0.145), r(y + 0.145))
    s.paint("metal2", r(x - 0.10), r(y - 0.145), r(x + 0.10), r(y + 0.145))
    s.paint("via1", r(x - 0.10), r(y - 0.10), r(x + 0.10), r(y + 0.10))


def metal2(s: Script, x: float, y0: float, y1: float) -> None:
    """A Metal2 wire on the vertical track at x, 0.20 wide, with a Via1 at each end."""
    via1(s, x, y0)
    via1(s, x, y1)
    s.paint("metal2", r(x - 0.10), r(y0 - 0.145), r(x + 0.10), r(y1 + 0.145))


def polycont(s: Script, x: float, y: float) -> None:
    """Cont on GatPoly centred at (x, y), with GatPoly 0.07 (Cnt.d) and Metal1 0.05 around it."""
    s.paint("poly", r(x - 0.15), r(y - 0.15), r(x + 0.15), r(y + 0.15))
    s.paint("polycont", r(x - 0.08), r(y - 0.08), r(x + 0.08), r(y + 0.08))
    s.paint("metal1", r(x - 0.13), r(y - 0.13), r(x + 0.13), r(y + 0.13))
