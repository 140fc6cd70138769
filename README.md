# jetclock

Thick-oxide BiCMOS clock cells for IHP SG13G2: the full-swing BiCMOS drivers
of *New BiCMOS Driver Circuit with Improved Analytical Delay Model* (thesis,
1991) ported to sg13_hv_nmos, sg13_hv_pmos and npn13G2, as the output stages of
latches, clock gates and clock muxes in the project's own row template
(doc/template.md).  Supply 1.20 V (1.08 V to 1.32 V).

Power-up: jc_dlat_x1 has no reset.  At the slow corner the thick-oxide
devices barely conduct near mid-rail, so a latch that powers up between the
rails stays there until it is written.  After a supply ramp of 100 ns the
block's flip-flops are still between the rails after three rising clock
edges and count only from the seventh, which fails.  After a ramp of 2 us
the block counts from its first rising clock edge (doc/supply.md, section 8).

## Two commands

On a fresh machine, in a clone of this repository:

    make          # builds the library: cells/*.tcl; under build/ the GDS,
                  # LEF and extracted netlist of every cell; then
                  # liberty/jc_{typ,slow,fast}.lib (three ngspice sessions
                  # side by side), verilog/ from the typ Liberty, and
                  # benches/vce.sp and swing.sp from the slow one
    make test     # the project's test: pytest, every cell built with
                  # --out build, the Liberty, the routed block, the Kirk
                  # table into build/, then `signoff run signoff/jetclock.toml`

Either installs the package and pytest on its first run
(`pip install -e '.[test]'`, remembered in build/setup.stamp).  `.ci/run`
does the rest of the set-up (apt packages), runs `make test`, and prints
signoff/pending and each stage's minutes.

## Tools the project needs

Python 3.11, Magic, Netgen, KLayout (with its Python module), ngspice, Yosys,
OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and **signoff**, the project's
sign-off command.  signoff judges what this project builds (DRC, abutment,
LVS, extraction, LEF, originality, Liberty and arcs against fresh ngspice
runs, the specification's rows, the routed block, committed views against
rebuilt ones, planted faults).  Its last line is the verdict: only
**SIGNOFF PASS** is signed off.  SIGNOFF OPEN means that everything that
failed stands in signoff/pending, the list of what is not met or not built
yet.

## Cells

| cell | function | state |
|---|---|---|
| jc_tap | NWell tie to VDD, substrate tie to VSS | drawn |
| jc_inv_x2 | Y = !A, thick-oxide CMOS | drawn; Liberty at typ, slow, fast |
| jc_fill1 | one site of filler | drawn |
| jc_bibuf_x4 | X = A: a PMOS pull-up (doc/pullup.md, binmos_md1) and the BCD-5 port's npn13G2 pull-down | drawn; Liberty at typ, slow, fast; benches/drive.sp; doc/supply.md, doc/study.md |
| jc_dlat_x1 | Q follows D while GATE = 1: a latch core before jc_bibuf_x4 | drawn; Liberty at typ, slow, fast (setup, hold, pulse width); doc/study.md |

The plan's other cells (jc_bibuf_n_x4, jc_buf_x4,
jc_icg_x4, jc_clkmux2_x4, jc_tiehilo, jc_fill2) stand in signoff/pending.

## Commands

    python -m jetclock build jc_inv_x2      # cells/jc_inv_x2.tcl -> Magic -> build/gds, build/lef,
                                            #   then signoff extract -> build/extracted
    python -m jetclock build --all --out build   # as CI: the Tcl goes to build/cells/
    python -m jetclock check drc --all      # signoff run ... --only drc,abutment
    python -m jetclock lvs jc_inv_x2        # signoff extract ... jc_inv_x2
    make block                              # jc_johnson (flow/) on the project's own ORFS platform
                                            #   -> build/block/6_final.{odb,gds}
    python -m jetclock platform             # that platform alone, under build/platform
    python -m jetclock char --corner slow   # liberty/jc_slow.lib (typ also writes verilog/)
    python -m jetclock offgrid --corner typ # points between grid points against ngspice: a score,
                                            #   exit 1 on a miss past 5 % and 2 ps (make offgrid: typ, slow)
    python -m jetclock converge --corner typ --cell jc_inv_x2
                                            # the tables' corner points against a run with the step
                                            #   halved twice: exit 1 on a change past 0.5 % (make converge)
    python -m jetclock study inv_temp --corner slow --temp 125
                                            # a deck of benches/study/ on the extracted cells
    python -m jetclock setup c0r1 --corner slow
                                            # jc_dlat_x1's setup, D rising, at D slew 0, GATE slew 1:
                                            #   benches/study/dlat_setup.sp swept and bisected (doc/study.md)
    python -m jetclock powerup --ramp 100n --ramp 2u
                                            # the block's counter at slow from each supply ramp:
                                            #   benches/study/johnson_powerup.sp, exit 1 unless it
                                            #   counts from its first rising clock edge
    python -m jetclock benches              # benches/vce.sp and swing.sp from liberty/jc_slow.lib
    make kirk RUN=u5b-kirk-a                # python -m jetclock kirk: npn13G2's parameters (benches/kirk/),
                                            #   the thesis's delay model against the BCD-5 port's schematic
                                            #   (pu_drawn; jc_bibuf_x4 has no Q1) -> doc/kirk-model.md
    python -m jetclock pullup --run u5a-pullup-a --wiring binmos
                                            # the pull-up candidates of benches/pullup/ on the schematic at
                                            #   the Vce row's points, with their targets -> runs/RUN.md
    make views                              # copies build/lef into lef/ (never run by CI)

Each output's max_capacitance is derived, not set: the greatest load whose
output slew at the slow corner, driven by the greatest input slew, stays
within that slew (jetclock/char/cells.py); the table loads are shares of it.
Each input's min_pulse_width_high and _low, the rated half periods, are
derived likewise: the shortest pulse after which every output it drives,
at its max_capacitance and the slow corner, is within 2 % of its new rail.
benches/swing.sp judges the BiCMOS outputs' levels at both.

## Documents

- doc/template.md: the row template, every number with its rule.
- doc/design_review.rst: the review table: each finding of the plan's
  reviews, its severity, its fix and the test or run that covers it.
- doc/budget.md: CI's stage times and the projection to every cell.
- doc/supply.md: BCD-5 at the locked supply: the literal circuit, the port,
  supply and temperature, the kick past the rails, the drawn cell, and the
  block's power-up.
- doc/study.md: jc_bibuf_x4 beside sg13g2_buf_16 and a CMOS buffer.
- doc/pullup.md: the port's pull-up, candidates on the schematic at the
  Vce row's points, and the one chosen for the redraw.
- doc/kirk-model.md: the thesis's Kirk-effect delay model, fed with
  npn13G2's parameters, against the BCD-5 port's schematic, and each
  pull-up circuit the model does not hold for, the library's jc_bibuf_x4
  first (generated by `python -m jetclock kirk`).
- runs/: short reports of the runs that the documents cite.
