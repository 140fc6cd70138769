PYTHON ?= python3
JOBS   ?= $(shell nproc)
CONFIG := signoff/jetclock.toml
STAGES := build/stage-times.txt

SETUP  := build/setup.stamp

# time a stage: $(call stage,NAME,COMMAND); CI prints build/stage-times.txt
stage = @mkdir -p build; t0=$$(date +%s); $(2); rc=$$?; \
	awk -v n=$(1) -v s=$$(( $$(date +%s) - t0 )) 'BEGIN { printf "%-8s %5.2f min (%d s)\n", n, s / 60, s }' >> $(STAGES); \
	exit $$rc

CORNERS := typ slow fast

.PHONY: all cells char benches block kirk views pytest signoff test clean offgrid FORCE $(CORNERS:%=char-%) $(CORNERS:%=build-char-%)
all: cells char benches

# the package and pytest, once on a fresh machine
$(SETUP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# cells/*.tcl, build/gds, build/lef, build/extracted for every cell
cells: $(SETUP)
	$(PYTHON) -m jetclock build --all -j $(JOBS)

# liberty/jc_CORNER.lib for the three locked corners, side by side (one
# ngspice session each), after the cells; verilog/ from the typ Liberty
char: cells
	$(MAKE) --no-print-directory -j3 $(CORNERS:%=char-%)
$(CORNERS:%=char-%): char-%: $(SETUP)
	$(PYTHON) -m jetclock char --corner $*

# benches/vce.sp and benches/swing.sp from the slow Liberty's loads, slews and
# rated half periods
benches: char
	$(PYTHON) -m jetclock benches

# build/block/6_final.{odb,gds}: jc_johnson on the project's platform (flow/);
# needs build/lef and build/gds (make cells, or build/cells as CI)
ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	NUM_CORES=$(JOBS) OPENROAD_EXE=$$(command -v openroad) YOSYS_EXE=$$(command -v yosys)
BLOCK_RESULTS := build/block/results/jetclock/jc_johnson/base
block: $(SETUP)
	@for t in yosys openroad klayout; do \
	  command -v $$t >/dev/null || { echo "block: $$t not found on PATH"; exit 1; }; done
	rm -rf build/block
	$(PYTHON) -m jetclock platform
	mkdir -p build/block
	JC_LIB=liberty/jc_typ.lib JC_NETLIST=build/block/jc_johnson.v TMPDIR=/tmp \
	  yosys -q -l build/block/synth.log -c flow/synth.tcl
	TMPDIR=/tmp $(ORFS) finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

# doc/kirk-model.md: make kirk RUN=u5-kirk-a
kirk: cells
	@[ -n "$(RUN)" ] || { echo "kirk: name the run, make kirk RUN=..."; exit 1; }
	$(PYTHON) -m jetclock kirk --run $(RUN) -j $(JOBS)

# the check between grid points at typ and slow: a score, never run by CI
offgrid: cells
	$(PYTHON) -m jetclock offgrid --corner typ
	$(PYTHON) -m jetclock offgrid --corner slow

# lef/ from build/lef (never run by CI)
views: cells
	cp build/lef/*.lef lef/

pytest: $(SETUP)
	$(call stage,pytest,$(PYTHON) -m pytest -q tests)

build/cells: $(SETUP) FORCE
	$(call stage,build,$(PYTHON) -m jetclock build --all --out build -j $(JOBS))

# as CI: build/liberty, build/verilog, for [[rebuilt]] against the committed ones
build/char: build/cells FORCE
	$(call stage,char,$(MAKE) --no-print-directory -j3 $(CORNERS:%=build-char-%))
$(CORNERS:%=build-char-%): build-char-%:
	$(PYTHON) -m jetclock char --corner $* --out build

# as CI: build/benches from build/liberty
build/benches: build/char FORCE
	$(call stage,benches,$(PYTHON) -m jetclock benches --out build)

# as CI: the block on the cells just built
build/block: build/char FORCE
	$(call stage,block,$(MAKE) --no-print-directory block)

# as CI: the Kirk table on the cells just built, into build/ (doc/ holds a named run's)
build/kirk: build/cells FORCE
	$(call stage,kirk,$(PYTHON) -m jetclock kirk --run ci --out build/kirk-model.md -j $(JOBS))

signoff: build/benches build/block build/kirk
	$(call stage,signoff,signoff run $(CONFIG))

test:
	@rm -f $(STAGES)
	$(MAKE) pytest
	$(MAKE) signoff

clean:
	rm -rf build

FORCE:
