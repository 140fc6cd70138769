"""A combinational cell's part of the session (architecture, section 10): its
delay tables, and its leakage in each input state by `op`.  A tap or a
filler takes the leakage alone."""

from itertools import product
from pathlib import Path

from .cells import CharCell
from .corners import Corner
from .spice import fmt, header, points, state_name, table_circuits, table_control, table_names
from .tables import CellData, input_caps, leakage_data, timing_data


def leak_states(cell: CharCell) -> list[dict[str, int]]:
    ins = cell.inputs
    return [dict(zip(ins, v)) for v in product((0, 1), repeat=len(ins))] or [{}]


def leak_circuit(cell: CharCell, corner: Corner, kit: Path, netlist: Path) -> str:
    lines = header(corner, kit, f"jetclock characterisation: {cell.name}, leakage")
    ins = cell.inputs
    lines += [f".include {netlist}",
              ".param " + " ".join([f"l{p.lower()}=0" for p in ins] or ["lnone=0"]),
              "Vdd vdd 0 {vdd}",
              "Vss vss 0 0"]
    for p in ins:
        lines.append(f"V{p.lower()} {p.lower()} 0 {{l{p.lower()}*vdd}}")
    nodes = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p.lower()) for p in cell.ports)
    lines += [f"Xdut {nodes} {cell.name}", ".save i(vdd)", ".end", ""]
    return "\n".join(lines)


def leak_control(cell: CharCell, corner: Corner, file: str) -> list[str]:
    c = [f"* {cell.name}: leakage", f"source {file}"]
    for st in leak_states(cell):
        for pin, lv in st.items():
            c.append(f"alterparam l{pin.lower()}={lv}")
        c += ["reset", "op",
              f"let pw = -i(vdd) * {fmt(corner.vdd)} * 1e12",
              f'echo "{cell.name}.leak.{state_name(st)}.power_pw = $&pw"',
              "destroy all"]
    return c


def circuits(cell: CharCell, corner: Corner, kit: Path, netlist: Path,
             tables_only: bool = False) -> dict[str, str]:
    """Circuits by role: arcK, leak."""
    out = table_circuits(cell, corner, kit, netlist) if cell.timed else {}
    if not tables_only:
        out["leak"] = leak_circuit(cell, corner, kit, netlist)
    return out


def control(cell: CharCell, corner: Corner, files: dict[str, str], pts=points,
            tables_only: bool = False) -> list[str]:
    c = table_control(cell, corner, files, pts) if cell.timed else []
    return c if tables_only else c + leak_control(cell, corner, files["leak"])


def expected(cell: CharCell, pts=points, tables_only: bool = False) -> list[str]:
    names = table_names(cell, pts) if cell.timed else []
    if not tables_only:
        names += [f"{cell.name}.leak.{state_name(st)}.power_pw" for st in leak_states(cell)]
    return names


def data(cell: CharCell, corner: Corner, v: dict[str, float]) -> CellData:
    d = leakage_data(cell, v, leak_states(cell))
    if cell.timed:
        input_caps(d, corner, timing_data(d, corner, v))
    return d
