# jetclock: the project's review table

One row for each finding of the plan's design review (R1 to R12), and one for
each case of the second review (issue 8, cases 1 to 4): what shows it handled
now, by test or run, or the unit that will.  Runs are named as in runs/.

## Design review

| # | finding | handled by | status |
|---|---|---|---|
| R1 | the counter cannot be synthesised on these cells | a pytest that runs the block's Yosys script on the current Liberty, from unit 4 | unit 4, unit 9 |
| R2 | a Q2 base feed from VDD breaks the low level | the jc_bibuf_x4 bench bounds static current with the output high and low | unit 3 |
| R3 | the rebuilt check compared files with themselves | CI builds with `--out build` (Makefile target `build/cells`), so cells/ and lef/ are never overwritten before signoff compares; `[[rebuilt]]` covers cells/*.tcl and lef/*.lef; the fault tests/faults/lef_pin_moved.patch must fail `rebuilt` and does (run u1-signoff: faults 1 of 1) | handled for Tcl and LEF; liberty/ and verilog/ join `[[rebuilt]]` in unit 2 |
| R4 | no fast corner in CI | typ, slow and fast are locked in signoff/jetclock.limits.toml (`signoff lock` passes, run u1-signoff); each is characterised in every CI run | lock in place; characterisation unit 2; counter.toml unit 9 |
| R5 | layout fault patches crash the build or go uncaught | each layout fault patches the cell's module and CDL alike, with `build = "python -m jetclock build CELL"` | unit 3 (first layout fault) |
| R6 | the Vce row misses the worst transient | benches/vce.sp sweeps no load, least and greatest load and slew, −40 and 125 °C at 1.32 V | unit 3 |
| R7 | MOS corners are not the library's extremes | slow is ss/wcs/1.08 V/−40 °C and fast ff/bcs/1.32 V/125 °C in the lock; the temperature study finds each arc's worst | lock in place; study unit 3 |
| R8 | the routed block lags the cells | every row cell drawn enters the block in its landing; `routed` is open now only because no block exists before unit 2 (signoff/pending) | from unit 2 |
| R9 | characterisation overruns CI | docs/budget.md measures every stage; 3 × 3 constraint tables, short windows | unit 2 |
| R10 | ngspice sessions run out of memory | a pytest fails a generated deck without `.save` of measured nodes or `destroy all` | unit 2 |
| R11 | fault builds and the block sign-off have no budget | the LEF fault has no build step at all (it edits a committed file); CI prints each stage's time (docs/budget.md) | unit 1 for the LEF fault; layout faults from unit 3 |
| R12 | steps too large; fill drawn too late | ten units; jc_fill1 is drawn in unit 1 (this one) and passes drc, abutment, lvs, lef, rebuilt (run u1-signoff) | handled |

## Second review (issue 8)

The cases were found by reading the plan; none of the parts they concern is
built yet, so none could be simulated in unit 1.  Each rule below is now part
of the named part's description here and stands on signoff/pending until the
part is built and its case is a row of the project's configuration.

| case | what can go wrong | rule for the part | part, unit |
|---|---|---|---|
| 1 | a constraint bisection that looks only at the captured value passes a GATE change that leaves a runt pulse on GCLK, or a Q far later than its delay table | a constraint point passes only if the value is captured, the output delay stays within 5 % of its relaxed value, and a disabled GCLK stays within 0.10·VDD | characteriser constraints of jc_dlat_x1 (unit 4) and jc_icg_x4 (unit 7) |
| 2 | the glitch bench with one fast CLK edge misses the latch-reopening race at slow CLK edges, and a large load hides a pulse | icg_glitch.sp runs at the Liberty's least and greatest CLK slew, each with no external load and with the greatest load, and reports the worst excursion | benches/icg_glitch.sp, unit 7 |
| 3 | the latch-pair flip-flop loses hold margin at slow_hot, which no block timing sees | before release the block's setup and hold timing also runs with the slow_hot and fast_cold Liberty files, and both must pass | block sign-off, units 9 and 10 |
| 4 | the swing rows judge at a toggle rate and load that the Liberty does not bound | the rated load is the Liberty's max_capacitance and the rated half period its min_pulse_width on the input pins; swing.sp uses both and block timing checks them | benches/swing.sp and the Liberty of jc_bibuf_x4, unit 3 |
