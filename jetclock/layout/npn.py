"""The kit's npn13G2 (Nx = 1) as a device cell of a row cell: where its
terminals lie, and the template's window and keep-outs for its TRANS
(doc/template.md, "Row height" and "Further rules").
"""

from dataclasses import dataclass

from .. import template as T
from .tcl import Script

KIT_GDS = "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
CELL = "npn13G2"

# In the kit cell's own coordinates (sg13g2_pr.gds, cell npn13G2).
TRANS = (-2.45, -2.43, 2.45, 2.88)
BASE_M1 = (-0.975, -1.26, 0.975, -1.02)
COLLECTOR_M1 = (-0.925, 1.01, 0.925, 1.25)
EMITTER_M1 = (-0.35, -0.785, 0.35, 0.77)
EMITTER_M2 = (-0.925, -0.78, 0.925, 0.77)
RING_IN = 0.20                  # ring Activ from 0.20 to 0.70 outside TRANS
NPN_TRANS_W = round(TRANS[2] - TRANS[0], 3)


def _r(v: float) -> float:
    return round(v, 3)


@dataclass(frozen=True)
class Npn:
    """One npn13G2, placed by the lower-left corner x0 and the top edge of its TRANS."""
    name: str
    x0: float
    top: float

    @property
    def origin(self) -> tuple[float, float]:
        return _r(self.x0 - TRANS[0]), _r(self.top - TRANS[3])

    @property
    def trans(self) -> tuple[float, float, float, float]:
        return (self.x0, _r(self.top - T.NPN_TRANS_H), _r(self.x0 + NPN_TRANS_W), self.top)

    def at(self, box: tuple[float, float, float, float]) -> tuple[float, float, float, float]:
        """A box of the kit cell, in the row cell's coordinates."""
        ox, oy = self.origin
        return (_r(box[0] + ox), _r(box[1] + oy), _r(box[2] + ox), _r(box[3] + oy))


def _gap(a, b) -> float:
    """Distance between two boxes (0 where they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def check(npns: list[Npn], width: float, nwell: list, nactiv: list) -> None:
    """Refuse a placement outside the template's window or keep-outs."""
    low, high = T.npn_window()
    for q in npns:
        x0, y0, x1, y1 = q.trans
        if not all(T.on_grid(v) for v in (x0, y0, x1, y1)):
            raise ValueError(f"{q.name}: TRANS off the {T.GRID} um grid")
        if not low - 1e-9 <= q.top <= high + 1e-9:
            raise ValueError(f"{q.name}: TRANS top {q.top} outside the window {low} to {high}")
        if min(x0, width - x1) < T.NPN_TO_NWELL_OTHER_NET - 1e-9:
            raise ValueError(f"{q.name}: TRANS within {T.NPN_TO_NWELL_OTHER_NET} of a side edge")
        for b in nwell:
            if _gap(q.trans, b) < T.NPN_TO_NWELL_OTHER_NET - 1e-9:
                raise ValueError(f"{q.name}: NWell {b} within {T.NPN_TO_NWELL_OTHER_NET} of TRANS")
        for b in nactiv:
            if _gap(q.trans, b) < T.NPN_TO_NACTIV - 1e-9:
                raise ValueError(f"{q.name}: N+Activ {b} within {T.NPN_TO_NACTIV} of TRANS")
    for i, a in enumerate(npns):
        for b in npns[i + 1:]:
            if _gap(a.trans, b.trans) < T.NPN_TO_NPN_OTHER_NET - 1e-9:
                raise ValueError(f"{a.name}, {b.name}: TRANS closer than {T.NPN_TO_NPN_OTHER_NET}")


def place(s: Script, q: Npn) -> None:
    """The kit's cell at its origin, and contacts on the bottom side of its
    substrate ring, strapped to the VSS rail."""
    ox, oy = q.origin
    s.comment(f"{q.name}: the kit's npn13G2, TRANS top {q.top}")
    s.getcell(CELL, ox, oy)
    x0, y0, x1, _ = q.trans
    a0 = _r(y0 - T.NPN_RING_ACTIV)
    a1 = _r(y0 - RING_IN)
    s.comment(f"{q.name}: substrate ring contacts to VSS")
    py0, py1 = _r((a0 + a1) / 2 - 0.15), _r((a0 + a1) / 2 + 0.15)
    s.paint("psd", _r(x0 - 0.40), py0, _r(x1 + 0.40), py1)
    s.paint("psc", _r(x0 - 0.33), _r(py0 + 0.07), _r(x1 + 0.33), _r(py1 - 0.07))
    s.paint("metal1", _r(x0 - 0.40), 0, _r(x1 + 0.40), _r(py1 - 0.02))


def oxide_cut(npns: list[Npn]) -> tuple[float, float, float]:
    """x0, x1 and top of the ThickGateOx cut around the npn13G2 group; it opens
    through the VSS edge."""
    grow = T.NPN_RING_ACTIV + T.NPN_TGO_SPACE
    x0 = min(q.trans[0] for q in npns) - grow
    x1 = max(q.trans[2] for q in npns) + grow
    top = max(q.top for q in npns) + grow
    return _r(x0), _r(x1), _r(top)
