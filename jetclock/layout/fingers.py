"""A row of MOS fingers that share their contact columns."""

from .row import contact_column
from .tcl import Script

CONT, CNT_GATE, ENC = 0.16, 0.11, 0.07      # Cnt.a, Cnt.f, Cnt.c


def r(v: float) -> float:
    return round(v, 3)


def columns(lengths: list[float], x0: float, shared: list[float] | None = None) -> list[float]:
    """x of each contact column: one contact, Cnt.f, the gate, Cnt.f.  The
    columns in `shared` come first; `lengths` are the gates' L, left to right."""
    xs = list(shared) if shared else [x0]
    for l in lengths[len(xs) - 1:]:
        xs.append(r(xs[-1] + CONT + 2 * CNT_GATE + l))
    return xs


def gate_x(xs: list[float], i: int) -> float:
    """Left edge of the gate between columns i and i + 1."""
    return r(xs[i] + CONT + CNT_GATE)


def row(s: Script, layer: str, cont: str, xs: list[float], widths: list[float],
        y_edge: float, top_aligned: bool,
        bare: frozenset[int] = frozenset()) -> dict[int, tuple[float, float]]:
    """Activ of each finger, with contacts; returns each column's Metal1 span.
    The columns in `bare` (a node between two fingers in series) have none.

    Where neighbouring fingers differ in W, the taller one's Activ stops at the
    far side of their shared column (Act.c: 0.27 past its gate) and the
    column's contacts span the shorter one; the step keeps 0.11 from the
    shorter one's end cap (Gat.d)."""
    def span(w):
        return (r(y_edge - w), y_edge) if top_aligned else (y_edge, r(y_edge + w))
    for i, w in enumerate(widths):
        x0, x1 = r(xs[i] - ENC), r(xs[i + 1] + CONT + ENC)
        if i > 0 and widths[i - 1] < w:
            x0 = xs[i]
        if i + 1 < len(widths) and widths[i + 1] < w:
            x1 = r(xs[i + 1] + CONT)
        s.paint(layer, x0, span(w)[0], x1, span(w)[1])
    spans = {}
    for k, x in enumerate(xs):
        if k in bare:
            continue
        y0, y1 = span(min(widths[j] for j in (k - 1, k) if 0 <= j < len(widths)))
        contact_column(s, cont, x, r(y0 + ENC), r(y1 - ENC))
        spans[k] = (r(y0 + ENC - 0.05), r(y1 - ENC + 0.05))
    return spans
