# ============================================================================
# Makefile   tandem-sizer build, tests and sign-off
# ============================================================================

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS   := rect_stage_p rect_stage_p_l050 lim_stage_p rect_stage_n div_seg div_seg_stack div_seg_long mim_unit
DRAWN   := $(CELLS:%=build/cells/%.mag)
DESIGN  ?= designs/rect915_1meg.tcl
NAME    := $(basename $(notdir $(DESIGN)))
DATA    := designs/$(NAME)
JOBS    ?= $(shell nproc)
SIZER   := bin/tandem-sizer
VIEW    ?= schematic
TABLES  := $(if $(filter extracted,$(VIEW)),$(DATA)/extracted,$(DATA))

.PHONY: all cells fit study chain limiter divider record plots netlist layout extract match match-sweep states flow views test signoff clean
.DELETE_ON_ERROR:

# ---------------------------------------------------------------- main job
all: cells record plots
	@$(MAKE) --no-print-directory netlist
	@$(MAKE) --no-print-directory layout
	@$(MAKE) --no-print-directory extract
	@$(MAKE) --no-print-directory match

# ---------------------------------------------------------------- sizer steps
fit:
	$(SIZER) fit --corner all --design $(DESIGN) -j $(JOBS)

# The study and chain sweeps run outside CI; their tables are committed
# beside the design.
study:
	$(SIZER) study --design $(DESIGN) -j $(JOBS)
	cp build/study/$(NAME)/study.tsv $(DATA)/study.tsv

chain:
	$(SIZER) size --step chain --design $(DESIGN) -j $(JOBS)
	cp build/chain/$(NAME)/chain.tsv build/chain/$(NAME)/nodes.tsv build/chain/$(NAME)/currents.tsv $(DATA)/

limiter:
	$(SIZER) size --step limiter --design $(DESIGN) -j $(JOBS)
	cp build/limiter/$(NAME)/limiter_*.tsv $(DATA)/

# The record and the plot scripts are rebuilt from the committed tables,
# the device fit and the divider sizing.
record:
	$(SIZER) record --design $(DESIGN) -j $(JOBS)

divider:
	$(SIZER) size --step divider --design $(DESIGN) -j $(JOBS)

# The netlist is written from the record under build/, which must exist.
netlist:
	$(SIZER) netlist --design $(DESIGN)

# The tiler: every leaf cell instance of the record's netlist placed and
# wired by Magic into build/mag/rectifier.mag from the record under build/,
# with the floorplan drawn from it into build/plots/floorplan.svg. The
# record under build/ and the drawn cells must exist.
layout:
	$(SIZER) layout --design $(DESIGN)

# The layout's netlist as signoff extracts it, which the extracted view of
# the match and its states are built on.
extract:
	signoff extract signoff/rectifier.toml rectifier --to build/extracted --out build/signoff/extract

# The match sweep runs outside CI: the delivered-form sweeps, the screen of
# every candidate over the corners, and the confirming sweeps through the
# best; its five tables are committed beside the design, those of the
# extracted view (VIEW=extracted, after extract) under its extracted
# folder. The match itself is rebuilt for both views from the candidates
# those tables chose, from one point at its corner and power on the view's
# netlist or as its grid point, and adds the schematic's lines to the
# record under build/.
match-sweep:
	$(SIZER) match --sweep --view $(VIEW) --design $(DESIGN) -j $(JOBS)
	mkdir -p $(TABLES)
	for table in delivered candidates screen rows points; do \
	    cp build/match/$(NAME)/$(if $(filter extracted,$(VIEW)),extracted/)$$table.tsv $(TABLES)/match_$$table.tsv \
	    || exit 1; done
	$(if $(filter extracted,$(VIEW)),{ echo "# Written by make match-sweep VIEW=extracted: the commit whose tiler and"; \
	    echo "# record gave the extracted netlist that the tables beside it were swept on."; \
	    echo "layout $$(git rev-parse --short HEAD)"; } > $(TABLES)/layout.txt)

match:
	$(SIZER) match --design $(DESIGN) -j $(JOBS)

# Every sizing step of a design from no tables, in the order of
# lib/tandem/flow.tcl, into build/flow/NAME/; FROM=STEP reruns from a step
# and TO=STEP stops after one. The tables of its final pass are then
# copied beside the design, where record, netlist, match and views read
# them, as the single steps' targets above copy theirs. A run stopped by TO
# copies those of its tables that it has written, none before the limiter.
flow: cells
	$(SIZER) flow --design $(DESIGN) -j $(JOBS) $(if $(FROM),--from $(FROM)) $(if $(TO),--to $(TO))
	mkdir -p $(DATA)
	for table in build/flow/$(NAME)/tables/*.tsv; do [ -e "$$table" ] || continue; cp "$$table" $(DATA)/ || exit 1; done

# The steady states that the benches' first points start from run outside
# CI like the sweeps, after match and match-sweep; they are committed beside
# the design. A stale state costs the benches iterations, never the answer.
# The states that were solved are copied even where a walk failed, and the
# target then still fails with the sizer's line naming the point.
states: cells record
	@$(MAKE) --no-print-directory netlist
	@$(MAKE) --no-print-directory layout
	@$(MAKE) --no-print-directory extract
	@status=0; $(SIZER) states --view $(VIEW) --design $(DESIGN) -j $(JOBS) || status=$$?; \
	mkdir -p $(TABLES)/states; \
	cp build/states/$(NAME)/$(if $(filter extracted,$(VIEW)),extracted/)*.txt $(TABLES)/states/ || status=1; \
	exit $$status

plots: record
	@for script in build/plots/*.gp; do gnuplot $$script || exit 1; done

# ---------------------------------------------------------------- leaf cells
cells: $(DRAWN)

build/cells/div_seg.mag build/cells/div_seg_stack.mag build/cells/div_seg_long.mag: cells/segment.tcl
build/cells/rect_stage_p.mag build/cells/rect_stage_p_l050.mag build/cells/lim_stage_p.mag: cells/stage_p.tcl

build/cells/%.mag: cells/%.tcl cells/draw.tcl
	@mkdir -p build/cells
	@SCRIPT=$< OUT=build/cells $(MAGIC) cells/draw.tcl </dev/null >build/cells/$*.log 2>&1 \
	    || { grep '^draw:' build/cells/$*.log || tail -n 20 build/cells/$*.log; exit 1; }
	@grep '^draw:' build/cells/$*.log

views: cells record plots
	@$(MAKE) --no-print-directory netlist
	@$(MAKE) --no-print-directory layout
	@$(MAKE) --no-print-directory extract
	@$(MAKE) --no-print-directory match
	cp $(DRAWN) cells/
	cp build/match/$(NAME).tcl $(DATA)/match.tcl
	cp build/record/$(NAME).tcl $(DATA)/record.tcl
	cp build/plots/*.svg doc/
	cp build/netlist/rectifier.spice netlists/rectifier.spice

# ---------------------------------------------------------------- tests
# Own tests beside the sign-off whole, so that the tests' single process
# takes a core that signoff leaves idle; both are run before either fails,
# and the tests' output is printed after signoff's.
test: cells record plots
	@$(MAKE) --no-print-directory netlist
	@$(MAKE) --no-print-directory layout
	@$(MAKE) --no-print-directory extract
	@$(MAKE) --no-print-directory match
	@mkdir -p build/tests; status=0; \
	tclsh tests/all.tcl -summary build/tests/summary.txt >build/tests/all.out 2>&1 & tests=$$!; \
	signoff run signoff/rectifier.toml || status=1; \
	wait $$tests || status=1; \
	echo "---------------------------------------------- own tests, output"; \
	cat build/tests/all.out; \
	echo "---------------------------------------------- signoff/pending"; \
	grep -v -e '^#' -e '^ *$$' signoff/pending || true; \
	echo "---------------------------------------------- own tests"; \
	cat build/tests/summary.txt || status=1; \
	exit $$status

signoff: cells record plots
	@$(MAKE) --no-print-directory netlist
	@$(MAKE) --no-print-directory layout
	@$(MAKE) --no-print-directory extract
	@$(MAKE) --no-print-directory match
	signoff run signoff/rectifier.toml

clean:
	rm -rf build
