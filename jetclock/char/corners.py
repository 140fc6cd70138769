"""The locked corners (signoff/jetclock.limits.toml) and their model sections."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..tools import ROOT, ToolError

LIMITS = ROOT / "signoff" / "jetclock.limits.toml"
PROCESSES = ("tt", "ss", "ff")
SPREADS = ("typ", "wcs", "bcs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str      # MOS: tt, ss, ff
    vdd: float        # V
    temp: float       # degC
    res: str          # typ, wcs, bcs
    cap: str
    hbt: str

    def model_lines(self, kit: Path) -> list[str]:
        """The kit's model sections for this corner, as signoff loads them."""
        m = kit / "libs.tech" / "ngspice" / "models"
        return [
            f".lib {m}/cornerMOSlv.lib mos_{self.process}",
            f".lib {m}/cornerMOShv.lib mos_{self.process}",
            f".lib {m}/cornerRES.lib res_{self.res}",
            f".lib {m}/cornerCAP.lib cap_{self.cap}",
            f".lib {m}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {m}/cornerDIO.lib dio_{self.process}",
        ]


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    """Every [[corner]] of the locked limits; a missing or garbled entry fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ToolError(f"{path}: cannot read the corners: {e}") from e
    out = {}
    for i, c in enumerate(data.get("corner", [])):
        try:
            corner = Corner(
                name=str(c["name"]), process=str(c["process"]),
                vdd=float(c["vdd"]), temp=float(c["temp"]),
                res=str(c.get("res", "typ")), cap=str(c.get("cap", "typ")),
                hbt=str(c.get("hbt", "typ")))
        except (KeyError, TypeError, ValueError) as e:
            raise ToolError(f"{path}: corner {i + 1} is incomplete: {e}") from e
        if corner.process not in PROCESSES:
            raise ToolError(f"{path}: corner {corner.name}: process {corner.process} is not one of {PROCESSES}")
        for k in ("res", "cap", "hbt"):
            if getattr(corner, k) not in SPREADS:
                raise ToolError(f"{path}: corner {corner.name}: {k} {getattr(corner, k)} is not one of {SPREADS}")
        if corner.name in out:
            raise ToolError(f"{path}: corner {corner.name} is given twice")
        out[corner.name] = corner
    if not out:
        raise ToolError(f"{path}: no [[corner]]")
    return out
