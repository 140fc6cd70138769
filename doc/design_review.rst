Design review of jetclock
=========================

One row for each finding of the plan's design review (R1 to R12), one for each
case of the second review of the plan (S1 to S4), and one for each finding of
units 3 to 5 that changed the design, its flow or its study (U3-1 to U3-4,
U4-1 to U4-3, U5-1 to U5-4), and the rows of the third review that unit 5a
answers (T1, T2, T8, T10, T14, T16, T17, T18, T20), with U5a-1, which it
found, U5b-1 to U5b-5, found by unit 5b's redraw, the rows that unit 5c
answers (T3, T4, T11, T19) and U5c-1 to U5c-3, which it found, and I26-1,
the block's power-up.
Severity: *high*, the library would be wrong in use; *medium*, a check or
figure would be wrong; *low*, cost or schedule. The last column names the test
or run that covers the row now, or the unit that will and its row on
signoff/pending. Runs are described under runs/.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - row
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - Yosys cannot map a counter onto inverters, muxes and ties: ``abc -liberty``
       asserts and ``map`` asks for AND2/NAND2.
     - medium
     - The counter's logic is mapped to generic MUX and NOT gates and techmapped
       onto jc_clkmux2_x4, jc_inv_x2 and jc_tiehilo; a pytest runs the block's
       Yosys script on the current Liberty.
     - Unit 4, run u4-ci: the Johnson counter's flip-flops become jc_dlat_x1
       pairs through flow/techmap.v with no ABC, and
       tests/test_block.py runs flow/synth.tcl on liberty/jc_typ.lib, failing
       on any cell that is not the project's; the mux-based counter, unit 9
       (``plan:block:counter``).
   * - R2
     - A Q2 base feed from VDD holds the BiCMOS output's low level at 0.12 V and
       draws 62 µA standing current.
     - high
     - No DC path in either output state.  The plan's feed from the output
       stopped above 50 % (doc/study.md, run u3-study-c); jc_bibuf_x4 feeds
       Q2's base from VDD through M6, gated by NAND(input, output), which opens
       only while the output is still high (doc/supply.md, section 5).
     - benches/bibuf_static.sp and the rows bibuf_idd_high and bibuf_idd_low
       (at most 100 nA; 2.24 nA at fast on the extracted cell); the fault
       bibuf_feed_held_on (MM6's gate on VSS) fails bibuf_idd_low.  The
       Liberty's leakage and the schematic's figures agree (doc/supply.md,
       section 7).
   * - R3
     - The rebuilt check compared committed views with themselves, so a stale
       view landed.
     - medium
     - CI builds every view with ``--out build``; ``[[rebuilt]]`` compares
       cells/\*.tcl, lef/\*.lef, liberty/jc_{typ,slow,fast}.lib and
       verilog/\*.v with them; the fault tests/faults/lef_pin_moved.patch
       edits a committed LEF and must fail ``rebuilt``.
     - Run u2-ci: ``rebuilt`` and ``faults`` pass (runs/u2-ci.md).
   * - R4
     - No fast corner in CI, so the block's timing had no fast Liberty.
     - medium
     - typ, slow and fast are locked and characterised in every CI run; the
       block sign-off (signoff/counter.toml) with all three comes in unit 9.
     - Run u2-ci: ``lock``, ``liberty`` and ``arcs`` pass at the three corners;
       block timing unit 9 (``plan:block:counter``).
   * - R5
     - A layout fault patched in the layout module alone crashes the build at
       the LVS match, and a crash is no catch.
     - medium
     - Each layout fault patches the module and the CDL alike; its build is
       ``python -m jetclock build CELL``; ``fails`` names one check or row.
     - Run u3-ci: the fault bibuf_shunt_deleted (MM7 gone from the layout
       module and the CDL, LVS clean) fails spec:swing_high (0.39 of VDD at
       slow); unit 4 (``plan:fault:dlat_d_gate_swap``).
   * - R6
     - The Vce row missed the worst transient: an unloaded totem pole with a
       fast edge kicks Vce(Q2) to 1.63 V at 1.32 V.
     - high
     - benches/vce.sp sweeps no load and the Liberty's least and greatest load,
       at its least and greatest input slew, at −40 and 125 °C and 1.32 V; the
       port must bound the kick.
     - Run u3-ci: benches/vce.sp on the extracted jc_bibuf_x4, 1.372 V at
       most; the fault supply_1v41 fails spec:vce_max.  The port needed a
       second input inverter for it (row U3-2).
   * - R7
     - MOS process corners are not the library's extremes: npn13G2 and
       thick-oxide rises are slowest cold.
     - high
     - slow is ss/wcs/1.08 V/−40 °C and fast ff/bcs/1.32 V/125 °C in the lock;
       slow_hot and fast_cold come from ``make corners``; the unit-3 study
       finds each arc's worst temperature.
     - ``lock`` passes in run u2-ci; jc_inv_x2's worst temperatures in run
       u2-s3-inverter and the port's schematic's in doc/supply.md (run
       u3-study-a), the extracted jc_bibuf_x4's in doc/supply.md, section 7
       (run u3-study-f): the locked corners are not the extremes of every arc
       (pending ``plan:corner:not_extreme``); ``make corners`` unit 10
       (``plan:make:corners``).
   * - R8
     - The routed block lagged the cells, and its pending row hid routed
       regressions of the first cells.
     - medium
     - Every row cell enters the block in the landing that draws it; a unit
       ends only when no pending row names its cells or ``routed``.
     - Run u3-ci: ``routed`` passes with jc_tap, jc_inv_x2, jc_fill1 and the
       jc_bibuf_x4 that drives the block's output (row U3-3).
   * - R9
     - Characterisation of all cells would overrun CI's 60 minutes.
     - low
     - 3 × 3 constraint tables, short windows, coarse steps; doc/budget.md
       measures each stage and projects to 13 row cells × 3 corners on 2
       cores.
     - doc/budget.md (runs u2-ci, u2-ci-2core, u3-ci and u4-ci): the latch's
       constraints cost more than projected (section "Characterisation").
   * - R10
     - ngspice sessions kept every plot and ran out of memory.
     - low
     - Decks ``.save`` only measured nodes and ``destroy all`` after each
       point.
     - pytest ``test_session_deck_is_fit`` and the ``test_lint_*`` cases in
       tests/test_char.py, run in u2-ci.
   * - R11
     - Fault builds that re-characterise, and the block sign-off, had no time
       budget.
     - low
     - Fault builds are the narrowest remake; CI prints each stage's time.
     - The LEF fault has no build step (run u2-ci); layout faults from unit 3.
   * - R12
     - Steps were several units each; the first block needed a fill cell drawn
       later; the Kirk table needed BCD-N before it existed.
     - low
     - Ten units of about three hours; jc_fill1 drawn in unit 1; the Kirk table
       grows with the cells.
     - jc_fill1 passes every drawn check and fills the block (run u2-ci).
   * - S1
     - A GATE change exactly the stated setup before CLK is captured, but the
       latch output is still moving: GCLK starts a runt, or jc_dlat_x1's Q
       arrives far later than its table, while STA reports setup met.
     - high
     - A constraint point passes only if the value is captured, the output
       delay stays within 5 % of its relaxed value and a disabled GCLK stays
       within 0.10·VDD (architecture, section 10).
     - jc_dlat_x1 (unit 4): the rule in jetclock/char/cells.py, its bounds
       (exactly 5 % passes, just over fails) in tests/test_latch.py; signoff's
       arcs find the cell working at each stated setup, hold and pulse width
       and disturbed 30 % short (run u4-ci).  jc_icg_x4's GCLK, unit 7
       (``plan:review2:setup_criterion``).
   * - S2
     - With one fast CLK edge the glitch bench misses the latch-reopening race
       of a slow CLK fall; a large load hides the pulse.
     - high
     - icg_glitch.sp runs at the Liberty's least and greatest CLK slew, each
       with no load and with the greatest load, and prints the worst
       excursion.
     - Unit 7 (``plan:review2:glitch_slew_load``, ``jetclock:spec:icg_glitch``).
   * - S3
     - The latch-pair flip-flop loses hold margin at slow_hot, where the
       master's GATE inverter falls later than at −40 °C; no block timing runs
       there.
     - high
     - Before a release the block's setup and hold timing also runs on the
       slow_hot and fast_cold Liberty, and both must pass.
     - Units 9 and 10 (``plan:review2:hot_cold_timing``); the inverter's
       temperature figures are in runs/u2-s3-inverter.md.
   * - S4
     - The swing rows judge levels at a toggle rate and load that nothing ties
       to the Liberty, so a use the models allow ends short of 0.95·VDD.
     - high
     - Rated load is the output's max_capacitance, derived by a stated rule;
       the rated half period is the input pins' min_pulse_width; swing.sp
       uses both.
     - Rules in jetclock/char/cells.py, tests/test_pulse.py; run u3-ci:
       swing.sp at jc_bibuf_x4's 68.2 fF and 8.259/7.332 ns reads 0.017 and
       0.980 of VDD at slow.  The block's timing of both waits for a clock
       (``plan:review2:swing_rating``).
   * - U3-1
     - The 21-track row fails abutment where jc_bibuf_x4 meets itself in the
       next row at another x: TGO.e across the VSS edge, NW.b1 across the
       VDD edge (run u3-bibuf-layout).
     - high
     - 26 tracks: NWell band along the VDD edge, ThickGateOx strip along the
       VSS edge, the project's NBL.c and NBL.d margins kept (doc/template.md).
     - Run u3-ci: drc and abutment pass with jc_bibuf_x4; tests/test_template.py
       holds the window either side of each bound.
   * - U3-2
     - With no load and the fastest input edge the shunts' gate charge kicks
       the output past the rails: Q1's Vce 1.54 V at 1.32 V on the schematic
       (run u3-study-e).
     - high
     - M3, M7 and M8 take their gate from a small input inverter of their
       own (0.5/0.4 and 0.3/0.45 µm); the rise at 50 fF slows by 40 %.
     - Run u3-ci: vce_max 1.372 V on the extracted cell; doc/supply.md,
       section 6.
   * - U3-3
     - ORFS's floorplan runs remove_buffers, which took jc_bibuf_x4 out of the
       block, and ``routed`` failed: "jc_chain has no instance of it".
     - medium
     - flow/no_buffer.tcl, now also PRE_FLOORPLAN_TCL, turns remove_buffers
       into a note.
     - Run u3-ci: ``routed`` passes and the block holds jc_bibuf_x4;
       tests/test_block.py follows the path from a through it to y.
   * - U3-4
     - ngspice's default integration stalls on npn13G2 ("timestep too small")
       when Q2 empties the rated load in tens of ps at the fast corner; the
       characterisation stopped on a missing figure.
     - medium
     - The characteriser's circuits integrate with gear and trtol 0.15, as
       signoff's decks do.
     - Run u3-ci: the three corners characterise, and ``arcs`` passes within
       5 %.
   * - U4-1
     - jc_dlat_x1 is 61 sites wide, and taps 30 µm apart leave 58 free sites
       between them: detailed placement fails on every latch.
     - high
     - template.TAP_PITCH_MAX is 31.68 µm (66 sites): a diffusion midway between
       two taps lies 15.84 µm from one, within LU.a and LU.b's 20 µm
       (doc/template.md, "Taps").
     - Run u4-ci: ``routed`` passes with the Johnson counter; the kit's deck
       judges LU.b on the block; tests/test_block.py checks that the widest
       cell fits between the block's taps.
   * - U4-2
     - One jc_bibuf_x4 clocking all eight latches and four GATE inverters
       carries about 0.10 pF, past its rated load of 68.2 fF.
     - medium
     - Two hand-placed jc_bibuf_x4, each clocking half the latch pairs
       (flow/jc_johnson.v); CTS stays off, with its reason in flow/config.mk.
     - Run u4-ci: the routed block's report has no max_capacitance violation
       (worst slack 17.8 fF at typ); tests/test_block.py checks the split.
   * - U4-3
     - signoff's arcs do not compare jc_dlat_x1's leakage in the states that
       its DC operating point loses (the held ones).
     - low
     - The characteriser carries the stored level through a DC sweep; a
       second simulation writes and holds each state in a 20 µs transient.
     - tests/test_latch.py, test_held_leakage_against_a_second_simulation:
       within 0.1 % at fast for two held states.
   * - U5-1
     - Equation (4.22) of the thesis is printed with a turn-on term of
       V_BE(on)/I_DS, which is not a time.
     - low
     - jetclock/kirk.py takes the term of (4.1) and (4.23), V_BE(on)·C_1/I_DS,
       as the text says, and doc/kirk-model.md states this reading.
     - tests/test_kirk.py: the turn-on term and (4.22) by hand at one point.
   * - U5-2
     - The thesis's model and (4.1) are 32 to 69 % short of the extracted
       jc_bibuf_x4's rise at every load and both corners.  The cell's base is
       fed from VDD and stays below it, while the model's current source
       lifts the base to 1.41 V at typ.
     - medium
     - None to the cell.  The library is timed by its characterised Liberty,
       not by the model.  The table lists every miss, and it also sets the
       model against its own circuit (figure 4.1), where it is within 10 % at
       slow from 10 pF up and 15 to 18 % short at typ from 3 pF up.
     - Run u5-kirk-b (doc/kirk-model.md, doc/study.md); CI writes the table
       into build/ on every run; tests/test_kirk_table.py holds both rises
       to a hand calculation at 100 pF.
   * - U5-3
     - npn13G2's high-injection asymptote (half the low-current slope) is
       reached only near 9 mA, past the card's stated range of 3 mA at
       Nx = 1.
     - low
     - benches/kirk/gummel.sp draws the asymptote through I_C = 3 mA, the top
       of the stated range: I_KF is 1.41 mA, against the card's ikf of 2.25 mA.
     - tests/test_kirk_params.py: the same point computed from the card's
       equations, within 3 %; a sweep that stops just short of 3 mA fails.
   * - U5-4
     - The saturation slope gives R_C = 55 Ω, the card's rcx alone.  The
       card's rci, another 52 Ω, does not show in deep saturation.
     - low
     - Kept as measured; R_C·C_C adds 0.10 ps to τ_F's 0.43 ps in (4.6).
     - tests/test_kirk_params.py: against rcx within 10 %, and a listed
       miss (strict xfail) against rcx + rci.
   * - T1
     - jc_bibuf_x4 rises 3.64 ns into 1 pF at typ; its rated load is 68.2 fF,
       so one cell clocks two flip-flops, and every BiCMOS output stage
       inherits its pull-up.
     - high
     - Unit 5a judged six pull-ups on the schematic (doc/pullup.md) and chose
       binmos_md1: a PMOS pull-up with the bipolar pull-down kept.  Unit 5b
       redrew jc_bibuf_x4 with it (MP as 16 fingers of 5.84 µm, 62 sites) and
       jc_dlat_x1 inherits it: rated load 2.03 pF; into 1 pF at typ 0.666 ns
       rise, 0.715 ns fall; 94 ps into four flip-flops' clock pins; Vce
       1.373 V; one jc_bibuf_x4 now clocks the counter.
     - Run u5a-pullup-f; runs u5b-signoff-a and u5b-ci-2core (signoff: every
       check of both cells at typ, slow and fast, the goal rows on
       benches/drive.sp); tests/test_drive.py holds the bench's 1 pF delays
       to the typ table.
   * - T2
     - A bootstrapped Q1 base overshot an unloaded X to 1.47 to 1.48 V and
       undershot it to −0.13 V at 1.32 V.
     - high
     - The bootstrap candidates gate the precharge PMOS from an inverter on
       bt and drop MM5; each is judged at the Vce row's own points.  The two
       with a capacitor on X stay within 1.3617 V but forward-bias the bt
       well by 0.563 and 0.785 V; boot_driven stays within 1.3384 V and
       0.154 V but its X rebounds after a slow fall, so it has no rated load.
     - Run u5a-pullup-f (doc/pullup.md, "What the other candidates show").
   * - T3
     - The characteriser's deck.py and latch.py imported each other, through
       imports inside functions, and one corner's walk entered deck.py nine
       times.
     - low
     - jetclock/char is in levels: the shared ngspice text (spice.py) at the
       bottom, one module per kind of cell above it (comb.py, latch.py), the
       session writer (session.py) on top, which picks the kind's module;
       no module imports one above it or inside a function.  The Liberty of
       the three corners is byte-equal before and after.
     - Run u5c-levels-a; tests/test_levels.py: the levels of jetclock/char,
       and three planted cases on a copy (an upward import, an import inside
       a function, a cycle), each of which fails.
   * - T4
     - The off-grid draw (320 points, typ and slow) found the typ
       fall_transition tables 1 to 2.6 % high, from a step cap of tstop/2000
       (12 to 18 ps); jc_dlat_x1's slow setup against GATE slew read 1.185,
       0.788, 1.613 ns.
     - medium
     - Each table point's step follows its output's slew (T19).  At the four
       corner points of jc_inv_x2's and jc_bibuf_x4's tables at typ every
       delay and slew is within 0.413 % of a run with the step halved twice.
       The setup's shape is the circuit's: a second simulation with its own
       deck, a 1 ps step and a sweep over the whole bracket finds one change
       of verdict a point and meets the Liberty within 1.03 ps; the slower
       GATE ramp delays gb's rise, which closes the transmission gate, and
       at 2.5 ns GATE is already low when m rises, so that MT0 throttles it
       and Q comes 5 % late (doc/study.md).  The off-grid check also takes
       jc_dlat_x1's D→Q and GATE→Q tables.
     - Runs u5c-step-a, u5c-setup-a to u5c-setup-f, u5c-char-b;
       tests/test_converge.py, tests/test_setup_second.py (the deck at slow,
       GATE slew 0.6408 ns, 5 ps either side of the Liberty's figure),
       tests/test_offgrid.py (a latch's tables only).
   * - T8
     - An NWell on bt needs NW.b1's 1.80 µm to every VDD NWell, and the
       latch has one site to spare between taps.
     - medium
     - doc/pullup.md states each candidate's added sites; binmos_md1 drawn
       is 62 sites (324.98 µm²) and jc_dlat_x1 69.  template.py derives the
       tap pitch from the widest cell and the room kept for jc_icg_x4 and
       jc_clkmux2_x4 (73 sites) within LU.a and LU.b, measured from jc_tap's
       ties: 77 sites, 36.96 µm, at most 84 (doc/template.md, "Taps").
     - Run u5b-pitch-b (the counter routed at that pitch and die);
       tests/test_template.py: 84 sites pass and 85 fail, the widest cell
       held to the layout modules; runs u5b-signoff-a and u5b-ci-2core.
   * - T10
     - A candidate judged at one load and one edge can pass there and fail
       the Vce row.
     - high
     - ``jetclock.benches.schematic_vce_deck`` writes the Vce row's points
       (both table slews; no load, 1 fF and the rated load; 1.32 V; −40 and
       125 °C; typ, slow, fast) for a schematic and reads each npn13G2 at its
       own collector and emitter.
     - tests/test_pullup.py: the deck's nodes, and Vce, reverse VEB, well bias
       and rebound by hand on stand-ins; run u5a-pullup-f.
   * - T11
     - CI passes 60 minutes on 2 cores once the glitch sweep (about 320
       transients a corner), its fault and the block's sign-off land on top
       of today's 21 minutes.
     - high
     - doc/budget.md projects each characterisation stage by kind of cell
       and each signoff check to the 14 row cells from run u5c-ci-2core-b
       (45.7 min with 5 cells): about 153 min, 37 of them signoff's own
       simulations, 54 the typ characterisation session.  The cuts weighed
       there each take back a fraction; none loosens a tolerance or skips a
       check.  The limit does not hold at 14 cells on 2 cores.
     - Runs u5c-ci-2core and u5c-ci-2core-b; doc/budget.md; signoff/pending (plan:ci:budget), for
       a decision on the limit or the machine.
   * - T14
     - The block's clock pins want 150 ps at typ; the slave GATEs see 806 to
       838 ps from jc_bibuf_x4.
     - medium
     - The study reports each candidate's slews into N flip-flops' clock
       load: binmos_md1 holds eight within 150 ps (148 ps), the drawn port
       none (740 ps at one).
     - Run u5a-pullup-f; tests/test_pullup.py counts the flip-flops with
       unequal slews in both orders.
   * - T16
     - A variant 16 mV under the limit on the schematic has no room for the
       extracted cell's shift and bt's coupling.
     - high
     - The margin takes off the drawn port's 12 mV shift and 12 mV more for
       a net the drawn cell lacks; the finalists are run again with the
       drawn cell's extracted wiring added, and take the lesser margin.  On
       the drawn port that run reads 1.3697 V where the extracted cell reads
       1.3716 V.  binmos_md1 keeps 24.9 mV (30.0 mV with the wiring, which
       moved its worst by 19 mV).
     - Run u5a-pullup-f; tests/test_pullup.py: a Vce just past and just under
       the limit with each allowance, and the lesser margin in both orders.
   * - T17
     - The 1 pF fall target cannot be met by the pull-up alone: 0.934 ns of
       the drawn cell's 1.114 ns is intrinsic.
     - medium
     - binmos_md1 resizes Q2's feed (MM6 5.5 µm, the NAND's PMOS 2 and 1 µm,
       NMOS 3 µm): its fall into 1 pF is 0.712 ns at typ, 0.896 ns with the
       drawn wiring.
     - Run u5a-pullup-f.
   * - T18
     - "Four GATE pins" understated the clock load: a flip-flop is a slave
       GATE and its master's jc_inv_x2 A, 16.3 fF.
     - low
     - The study's clock load is 16.26 fF and 2.5 fF of wire a flip-flop;
       jc_inv_x4 (unit 8) stays on signoff/pending.
     - Run u5a-pullup-f; ``plan:cell`` rows.
   * - T19
     - One step cap for the whole session, from jc_inv_x2's 24 ps fall,
       would slow the latch's trials about eightfold.
     - low
     - Each table point's longest step is its own output's faster slew over
       10, guessed from the point before it on the walk and run again when
       the output is faster than the guess; the input's ramp is left to
       ngspice, which cuts the step to a tenth of a ramp at its corners.  A
       first rule that also capped the step by the input's slew made
       jc_dlat_x1's tables ten times slower and was dropped.  A constraint
       trial keeps a 500th of its window (U5c-3).
     - Runs u5c-char-a, u5c-char-b and u5c-step-a; tests/test_step.py: the printed step
       just past its output's slew fails, the input and the output the faster
       edge in turn, in ngspice on a stand-in cell, and ngspice's cut at a
       ramp.
   * - T20
     - When X falls, a bootstrap capacitor pulls bt below VDD, and a p+
       diffusion at VDD in the bt well becomes a vertical PNP that no model
       holds.
     - high
     - The Vce deck prints the worst forward bias of any diffusion over its
       body in a well off VDD; above 0.4 V a candidate cannot be chosen
       (boot_stiff 0.563 V, boot_holder 0.785 V).  binmos_md1 has no such
       well.
     - Run u5a-pullup-f; tests/test_pullup.py: the bias by hand on a
       stand-in, and 0.4001 V fails, 0.3999 V passes.
   * - U5a-1
     - After a slow input edge, an unloaded output can fall and come back:
       binmos's X returns 0.216 of VDD past the 0.10 VDD band (MP still on
       when the NAND stops Q2's feed), boot_driven's climbs to 0.38 V at
       1 fF.  No locked row reads an output between its edges.
     - high
     - The study reads each output's rebound at every Vce point and bars any
       return past 0.10 VDD of the new rail, the icg_glitch row's bound; the
       rated-load rule is applied from 1 fF up, where boot_driven fails it.
       binmos_md1 doubles MD1, so that MP lets go first: rebound 0 at every
       point, 20 mV more Vce.
     - Run u5a-pullup-f; tests/test_pullup.py: a rebound by hand on a
       stand-in, 0.0011 fails and 0.0009 passes; on the extracted cells the
       spec row bicmos_rebound (benches/vce.sp, at the Vce row's points):
       0.0 in run u5b-signoff-a.
   * - U5b-1
     - jc_dlat_x1's storage node m now drives jc_bibuf_x4's A (52 fF at typ):
       D's capacitance is 61 fF, the setup at slow passed the 2.0 ns
       bracket, and a hold trial left m between the rails, Q falling 7 ns
       after GATE's fall, past the characteriser's 1.5 ns tail.
     - high
     - The setup bracket is widened to 4.0 ns.  The hold stands open: a tail
       of 8.0 ns left the npn13G2 of setup trials at typ and fast without
       convergence (run u5b-char-c), so the tail stays 1.5 ns and the
       Liberty's hold at typ is short of what the second simulation shows.
       The fix is a buffer on m (an inverter of mf before A, about 3 sites),
       not drawn in unit 5b.
     - tests/test_latch.py, the second simulation: a listed miss (strict
       xfail) until the buffer lands.
   * - U5b-2
     - With MM8 deleted, the redrawn jc_bibuf_x4 still ends its rated half
       period within 0.030 of VDD low at every corner: Q2 takes X nearly to
       VSS, and no row reads the static low level that MM8 holds.
     - medium
     - The shunt fault deletes MP, the device that now gives the full swing
       (swing_high fails); MM8's deletion is caught by no check.
     - A swing run on a copy with MM8 deleted (vol_frac 0.030 slow, 0.033
       typ, 0.029 fast); the fault list of signoff/jetclock.toml.
   * - U5b-3
     - The Vce bench took every cell as BCD-5: VDD − V(X) for Q1 and V(X) for
       Q2.  With no Q1, an undershoot of X to −0.22 V would have read
       1.54 V of Vce on an npn13G2 that does not exist.
     - high
     - benches/vce.sp reads each npn13G2 between the pins its collector and
       emitter lie on (netlists/), and also prints the rebound of every
       output past the 0.10 VDD band (row bicmos_rebound, U5a-1).
     - tests/test_benches.py: a cell without Q1, an npn13G2 on an inner net
       (fails), the rebound by hand high and low; run u5b-signoff-a
       (vce_max 1.373 V, rebound 0).
   * - U5b-4
     - The study's LU limit took half the pitch (83 sites); supply Via1 of
       Metal4 stripes at a fixed pitch merged with jc_bibuf_x4's own Via1
       on a rail (V1.a, 3 markers).
     - medium
     - The limit is measured from jc_tap's ties (84 sites); flow/pdn.tcl puts
       the stripes over the tap columns and refuses taps not evenly spaced.
     - Runs u5b-pitch-a and u5b-pitch-b; tests/test_template.py,
       tests/test_block.py.
   * - U5b-5
     - The pull-up study's +wiring twin added the drawn cell's extracted
       net-to-net capacitances to a schematic: its 1 pF fall reads high
       (binmos_md1+wiring 0.896 ns, the redrawn cell 0.715 ns; drawn+wiring
       1.375 ns against 1.112 ns extracted).  Since unit 5b the extraction
       it reads is the redrawn cell's.
     - low
     - The study's choice stands (Vce, where +wiring was close: 1.3697 V
       against 1.3716 V); doc/pullup.md says which extraction its figures
       took.  No rerun was made.
     - Runs u5a-pullup-f, u5b-drive-a and u5b-signoff-a.
   * - U5c-1
     - jc_bibuf_x4's fall into its rated load (fastest input, typ) grows as
       the step shrinks: 20-80 % slew 365.9 ps at 7.44 ps, 389.4 ps at
       0.116 ps.  The growth follows npn13G2's qco (none with qco = 0);
       ngspice's VBIC code loads the charge Qbcx without its gbcx·Vbcx term,
       which leaves a conductance of about 1.5/step × C_bcx from Q2's base
       to its collector in saturation.
     - medium
     - The characteriser's step (the output's slew over 10) sits 0.04 % from
       the run with qco = 0 at the finest step; a convergence check at steps
       under about 2 ps reads the defect, not integration error.  The defect
       is ngspice's and is not worked round.
     - Runs u5c-tail-a to u5c-tail-c (doc/study.md); run u5c-step-a.
   * - U5c-2
     - The session decks' lint took a ``destroy all`` under an ``if`` as the
       end of a transient, so a point's rerun branch hid a missing destroy
       of its own plot.
     - medium
     - ``jetclock.char.spice.lint`` counts a destroy only in the transient's
       own block or one around it.
     - tests/test_char.py: the first point's own destroy removed fails.
   * - U5c-3
     - A constraint trial's step from the output's table slew over 2 read
       jc_dlat_x1's setup of D rising at the least D slew 5 to 28 ps off a
       second simulation (typ 1087, 865, 1885 ps against 1098.7, 860.2,
       1913.0; slow 2560, 2126, 2094 against 2587.0, 2108.6, 2114.5).  Over 4
       it moved by up to 18 ps; over 8 a trial lost convergence in
       jc_bibuf_x4's npn13G2 ("timestep too small").
     - medium
     - The trials keep a 500th of their window, the rule before unit 5c,
       whose figures the second simulation meets within 1.03 ps.  This is
       a fraction of the stop time, against architecture section 10 (Step);
       it stands on signoff/pending.
     - Runs u5c-trial-a, u5c-setup-a, u5c-setup-b and u5c-char-b;
       tests/test_setup_second.py.
   * - I26-1
     - At slow, after a 100 ns supply ramp, the block's flip-flops stay
       near 0.57 VDD through three clock edges: jc_dlat_x1 has no reset.
     - medium
     - README and doc/supply.md state the 2 us ramp; signoff/pending.
     - Run i26-powerup-a; tests/test_powerup.py.
