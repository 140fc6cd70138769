"""jc_fill1: one site of filler; rails, NWell and ThickGateOx only."""

from .. import template as T
from .row import skeleton
from .tcl import Script

WIDTH = 1 * T.SITE_W


def draw() -> str:
    s = Script("jc_fill1", __name__)
    skeleton(s, WIDTH, psd_band=False)
    return s.finish(WIDTH, T.ROW_H)
