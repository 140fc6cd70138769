"""One module a cell; each has WIDTH and draw() -> Magic Tcl, and SUBCELLS
where its Tcl sources the Tcl of other cells."""

from importlib import import_module

CELLS = ["jc_tap", "jc_inv_x2", "jc_fill1", "jc_bibuf_x4", "jc_dlat_x1"]
# Built first, and the build stops when one of them fails (architecture, section 13).
CENTRAL = ["jc_tap", "jc_inv_x2"]
# Drawn, not yet in the library: built only by name, with a signoff configuration
# (signoff/pending, plan:cell rows).
DRAFTS: list[str] = []


def module(cell: str):
    if cell not in CELLS and cell not in DRAFTS:
        raise KeyError(cell)
    return import_module(f"{__name__}.{cell}")
