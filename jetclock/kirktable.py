"""python -m jetclock kirk: the model of jetclock.kirk, fed by benches/kirk/,
against the rise of a circuit whose pull-up is the model's Q1: the BCD-5
port's schematic, since the library's jc_bibuf_x4 has none (architecture,
section 11; jetclock.kirkcircuit)."""

import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kirk
from .kirkcircuit import LIBRARY_CELL, STUDY_CIRCUIT, PullUp, require, survey
from .study import study
from .tools import ROOT, ToolError

CORNERS = ("typ", "slow")
# pF; 0.068 was the drawn port's max_capacitance, the rest spans tau_0/tau* past 3
LOADS_PF = (0.068, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
MISS_PCT = 10.0         # the thesis's accuracy, section 4.3
IDS_AGREE = 0.05        # ids.sp: the source on b1 against MM1's own drain current
# bench -> the figures it gives the model; ids biases the base at gummel's vbe_on_v
PARAM_BENCHES = {
    "gummel": ("beta_f", "ikf_ma", "vbe_on_v"),
    "ft": ("tau_f_ps",),
    "caps": ("c_c_ff", "c_cs_ff"),
    "rc": ("r_c_ohm",),
    "ids": ("i_ds_ma", "i_mm1_ma", "c_1_ff"),
}


def window_ns(load_pf: float) -> float:
    """The rise bench's transient: Q1 cuts off within about 0.35 ns a pF at slow."""
    return 4.0 + 1.0 * load_pf


@dataclass(frozen=True)
class Row:
    corner: str
    load_pf: float
    v_s: float          # V
    ic_peak_ma: float
    ic_gp_ma: float     # (4.12), the static current the model charges with
    ratio: float        # tau_0 / tau*
    model_ps: float
    sim_ps: float
    empirical_ps: float
    a_fit: float        # the A of (4.1) that gives the simulated delay
    body_ps: float      # the model without its turn-on term, (4.19) or (4.20)
    fig41_ps: float     # the model's own circuit simulated, turn-on left out
    fig41_peak_ma: float
    base_half_v: float      # Q1's base at half the swing, in the cell
    fig41_base_half_v: float
    exact_ps: float         # (4.17) solved, without the turn-on term

    @property
    def regime(self) -> str:
        return "high" if self.ratio > 1.0 else "low"

    @property
    def model_err_pct(self) -> float:
        return error_pct(self.model_ps, self.sim_ps)

    @property
    def empirical_err_pct(self) -> float:
        return error_pct(self.empirical_ps, self.sim_ps)

    @property
    def body_err_pct(self) -> float:
        return error_pct(self.body_ps, self.fig41_ps)

    @property
    def exact_err_pct(self) -> float:
        return error_pct(self.exact_ps, self.fig41_ps)


def error_pct(model: float, sim: float) -> float:
    if not sim > 0:
        raise ToolError(f"Kirk table: simulated delay {sim!r} ps is not positive")
    return 100.0 * (model - sim) / sim


def parameters(corner: str, run=study) -> dict[str, float]:
    """Every figure of the parameter benches at this corner."""
    figures: dict[str, float] = {}
    for bench, names in PARAM_BENCHES.items():
        # gummel, first, is checked for vbe_on_v before ids
        params = {"vb1": f"{figures['vbe_on_v']:.4f}"} if bench == "ids" else None
        got = run(bench, corner, None, params=params, folder="kirk")
        missing = [n for n in names if n not in got]
        if missing:
            raise ToolError(f"Kirk table: bench {bench} printed no {', '.join(missing)}")
        figures.update(got)
    _on_mm1(figures)
    return figures


def _on_mm1(figures: dict[str, float]) -> None:
    """The source on b1 sinks MM1's current, or it sits on another node."""
    i_ds, i_mm1 = figures["i_ds_ma"], figures.get("i_mm1_ma")
    if i_mm1 is None or not i_mm1 > 0 or not abs(i_ds - i_mm1) <= IDS_AGREE * i_mm1:
        raise ToolError(f"Kirk table: the ids bench's source on b1 sinks {i_ds!r} mA and MM1 "
                        f"drives {i_mm1!r} mA: the source is not on MM1's drain")


def rise(corner: str, load_pf: float, run=study) -> dict[str, float]:
    return run("rise", corner, None,
               params={"cl": f"{load_pf:g}p", "tstop": f"{window_ns(load_pf):g}n"}, folder="kirk")


def fig41(corner: str, load_pf: float, p: kirk.Params, v_s: float, run=study) -> dict[str, float]:
    return run("fig41", corner, None,
               params={"cl": f"{load_pf:g}p", "tstop": f"{window_ns(load_pf):g}n",
                       "ids": f"{p.i_ds:.5g}", "vs": f"{v_s:.5g}", "vbe_on": f"{p.vbe_on:.5g}"},
               folder="kirk")


def _get(sim: dict[str, float], bench: str, *names: str) -> list[float]:
    missing = [n for n in names if n not in sim]
    if missing:
        raise ToolError(f"Kirk table: the {bench} bench printed no {', '.join(missing)}")
    return [sim[n] for n in names]


def row(corner: str, load_pf: float, p: kirk.Params, sim: dict[str, float],
        ideal: dict[str, float]) -> Row:
    """sim: the cell's rise; ideal: fig41's, at the cell's V_S."""
    v_s, tpd, peak, base = _get(sim, "rise", "v_s_v", "tpd_rise_ps", "ic_peak_ma", "vb1_half_v")
    body, ideal_peak, ideal_base = _get(ideal, "fig41", "tpd_body_ps", "ic_peak_ma", "vb_half_v")
    c_l = load_pf * 1e-12
    a_fit = (tpd * 1e-12 - kirk.turn_on(p)) / (c_l * v_s / kirk.i_c_gp(p))
    tau_d = kirk.tau_d(p, c_l, v_s)
    return Row(corner, load_pf, v_s, peak, kirk.i_c_gp(p) * 1e3, kirk.criterion(p, c_l, v_s),
               tau_d * 1e12, tpd, kirk.tau_d_empirical(p, c_l, v_s) * 1e12, a_fit,
               (tau_d - kirk.turn_on(p)) * 1e12, body, ideal_peak, base, ideal_base,
               kirk.tau_d_exact(p, c_l, v_s) * 1e12)


def measure(jobs: int, run=study,
            circuit: str = STUDY_CIRCUIT) -> tuple[dict[str, dict[str, float]], list[Row]]:
    """Each corner's parameter figures, and a row for each corner and load;
    refused, before any run, on a circuit whose pull-up is not the model's Q1."""
    require(circuit)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        figs = dict(zip(CORNERS, pool.map(lambda c: parameters(c, run), CORNERS)))
        params = {c: kirk.from_figures(figs[c]) for c in CORNERS}
        points = [(c, l) for c in CORNERS for l in LOADS_PF]
        sims = list(pool.map(lambda cl: rise(*cl, run=run), points))
        for s in sims:
            _get(s, "rise", "v_s_v")
        ideals = list(pool.map(lambda a: fig41(a[0][0], a[0][1], params[a[0][0]], a[1]["v_s_v"], run),
                               zip(points, sims)))
    rows = [row(c, l, params[c], s, i) for (c, l), s, i in zip(points, sims, ideals)]
    return figs, rows


def misses(rows: list[Row]) -> list[str]:
    """A line for each row where the model against the circuit, (4.1) against
    the circuit, or the model against its own circuit is off by more than MISS_PCT."""
    return [f"{r.corner}, {r.load_pf:g} pF: model {r.model_err_pct:+.1f} %, "
            f"(4.1) {r.empirical_err_pct:+.1f} %, model against figure 4.1 {r.body_err_pct:+.1f} %"
            for r in rows
            if max(abs(r.model_err_pct), abs(r.empirical_err_pct), abs(r.body_err_pct)) > MISS_PCT]


def circuit_misses(circuits: list[PullUp]) -> list[str]:
    """A line for each circuit whose pull-up is not the model's Q1."""
    return [f"{c.circuit}{' (the library cell)' if c.circuit == LIBRARY_CELL else ''}: "
            f"{c.outside}; it is pulled up by {c.rise}"
            for c in circuits if c.outside]


PARAM_ROWS = (
    ("beta_f", "β_F", "", "peak I_C/I_B, Gummel at V_CB = 0"),
    ("ikf_ma", "I_KF", "mA", "high-injection asymptote, I_C ∝ exp(V_BE/2V_T)"),
    ("tau_f_ps", "τ_F", "ps", "f_T at low current"),
    ("c_c_ff", "C_C", "fF", "collector-base, small signal"),
    ("c_cs_ff", "C_CS", "fF", "collector-substrate, small signal"),
    ("r_c_ohm", "R_C", "Ω", "saturation slope"),
    ("i_ds_ma", "I_DS", "mA", f"MM1 (XMM1) of {STUDY_CIRCUIT}, base at V_BE(on)"),
    ("vbe_on_v", "V_BE(on)", "V", "V_BE at I_C = 100 µA"),
    ("c_1_ff", "C_1", "fF", f"node b1 of {STUDY_CIRCUIT}"),
)


def markdown(run_name: str, commit: str, figs: dict[str, dict[str, float]], rows: list[Row],
             circuits: list[PullUp]) -> str:
    out = [f"<!-- Generated by `python -m jetclock kirk --run {run_name}` (jetclock/kirktable.py); "
           "edit the generator, not this file. -->",
           "# The Kirk-effect delay model against the BCD-5 port", "",
           f"Run {run_name} (runs/{run_name}.md), code of commit {commit}: every figure below.",
           "The model is that of",
           "*New BiCMOS Driver Circuit with Improved Analytical Delay Model*, chapter 4:",
           "(4.22) where τ0/τ* > 1, else (4.23), each with the turn-on term V_BE(on)·C_1/I_DS",
           "((4.22) is printed without C_1; the text calls the term the same as in (4.1));",
           "beside it the empirical model (4.1) with A = 0.5.  Parameters are measured in",
           "ngspice by benches/kirk/ at each corner; npn13G2 self-heating is off there (isothermal).",
           "", "## Circuits", "",
           "The model's rise is Q1's: an npn13G2 emitter follower from VDD charges the load,",
           "its base fed with I_DS from VDD by M1 (section 4.2, assumption (a); section 4.2.1).",
           f"Since unit 5b the library's {LIBRARY_CELL} is BiNMOS (*The port's pull-up*, binmos_md1)",
           "and has no Q1, so none of its figures is here: the rise is that of",
           f"{STUDY_CIRCUIT}, the BCD-5 port as drawn before unit 5b, on the schematic.  Each",
           "pull-up circuit of the project as its netlist reads in this run",
           "(jetclock/kirkcircuit.py); `--circuit` refuses each one marked no, before any",
           "simulation:",
           "",
           "| circuit | netlist | pulls X up | the model's circuit |",
           "|---|---|---|---|"]
    for c in circuits:
        verdict = ("no: " + c.short) if c.outside else \
            ("yes, tabulated below" if c.circuit == STUDY_CIRCUIT else "yes, not tabulated")
        out.append(f"| {c.circuit} | {c.netlist} | {c.rise} | {verdict} |")
    out += ["", "## Parameters", "",
            "| parameter | " + " | ".join(CORNERS) + " | measured as |",
            "|---|" + "---|" * len(CORNERS) + "---|"]
    for key, sym, unit, how in PARAM_ROWS:
        vals = " | ".join(f"{figs[c][key]:.4g} {unit}".strip() for c in CORNERS)
        out.append(f"| {sym} | {vals} | {how} |")
    out += ["", "## Rise delay, 0 to 50 % of V_S", "",
            f"The simulation is benches/kirk/rise.sp on {STUDY_CIRCUIT} (benches/pullup/drawn.sp):",
            "the schematic, its source and drain areas the kit's from each device's width and",
            "fingers, no wiring; self-heating on, a 20 ps input edge.  The delay runs from the",
            "pre-driver's gate (an) falling through VDD/2 to X rising through half of V_S.",
            "V_S, the swing the bipolar delivers (section 2.4.3 of the thesis), is V(X) when",
            "Q1's collector current falls back through 100 µA after its peak; the model is",
            "given the same V_S.  0.068 pF was the drawn cell's max_capacitance; the loads",
            "above it are a study of the model only.",
            "",
            "I_C peak is Q1's simulated collector current at its greatest; I_C,GP is (4.12),",
            "the static current the model's τ0 charges the load with.  A is the constant",
            "of (4.1) that would give the simulated delay.",
            "",
            "| corner | C_L | V_S | I_C peak | I_C,GP | τ0/τ* | regime | simulated | model | error | (4.1) | error | A |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r.corner} | {r.load_pf:g} pF | {r.v_s:.3f} V | {r.ic_peak_ma:.2f} mA | {r.ic_gp_ma:.2f} mA | "
                   f"{r.ratio:.2f} | {r.regime} | {r.sim_ps:.0f} ps | {r.model_ps:.0f} ps | "
                   f"{r.model_err_pct:+.1f} % | {r.empirical_ps:.0f} ps | {r.empirical_err_pct:+.1f} % | "
                   f"{r.a_fit:.2f} |")
    out += ["", "## The model against its own circuit", "",
            "benches/kirk/fig41.sp: the circuit of the thesis's figure 4.1 on npn13G2 (Q1 of",
            "the port, self-heating on), its base fed by a constant I_DS with no limit on its",
            "voltage, into the same load, to the same V_S.  As in the thesis's section 4.3 the",
            "turn-on time is left out on both sides: the simulated delay runs from V_BE",
            "reaching V_BE(on), and the model is (4.19) or (4.20); (4.17), which they",
            "approximate, is solved beside them.  In the port the base cannot rise above VDD;",
            "here it can.",
            "",
            "Base is Q1's base voltage when X passes half of V_S, here and in the port.",
            "",
            "| corner | C_L | I_C peak | I_C,GP | base | in the port | simulated | model | error | (4.17) | error |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r.corner} | {r.load_pf:g} pF | {r.fig41_peak_ma:.2f} mA | {r.ic_gp_ma:.2f} mA | "
                   f"{r.fig41_base_half_v:.3f} V | {r.base_half_v:.3f} V | "
                   f"{r.fig41_ps:.0f} ps | {r.body_ps:.0f} ps | {r.body_err_pct:+.1f} % | "
                   f"{r.exact_ps:.0f} ps | {r.exact_err_pct:+.1f} % |")
    outside = circuit_misses(circuits)
    miss = misses(rows)
    out += ["", "## Misses", "",
            "Circuits outside the model, with no figure:", ""]
    out += [f"- {m}" for m in outside] if outside else ["None."]
    out += ["", f"{STUDY_CIRCUIT}, more than {MISS_PCT:g} % (the thesis's figure):", ""]
    out += [f"- {m}" for m in miss] if miss else ["None."]
    return "\n".join(out) + "\n"


def commit_id() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise ToolError(f"Kirk table: cannot read the commit: {e}") from e


def write(run_name: str, out: Path, jobs: int,
          circuit: str | None = None) -> tuple[Path, list[Row], list[PullUp]]:
    circuit = circuit or STUDY_CIRCUIT
    require(circuit)
    circuits = survey()
    library = next(c for c in circuits if c.circuit == LIBRARY_CELL)
    if not library.outside:
        raise ToolError(f"Kirk table: {LIBRARY_CELL} has the model's Q1 again ({library.rise}); "
                        f"the rise benches must be set on it, not on {STUDY_CIRCUIT}")
    figs, rows = measure(jobs, circuit=circuit)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(run_name, commit_id(), figs, rows, circuits))
    return out, rows, circuits
