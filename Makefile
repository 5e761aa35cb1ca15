EVERY_CELL := sky130_fd_sc_hd__lpflow_clkinvkapwr_1,sky130_fd_sc_hd__lpflow_clkbufkapwr_8,sky130_fd_sc_hd__lpflow_isobufsrc_2,sky130_fd_sc_hd__lpflow_isobufsrc_16,sky130_fd_sc_hd__lpflow_inputiso1n_1,sky130_fd_sc_hd__lpflow_inputiso0p_1
EVERY_CORNER := tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95
INVERTER := sky130_fd_sc_hd__lpflow_clkinvkapwr_1
CELLS ?= $(EVERY_CELL)
CORNERS ?= $(EVERY_CORNER)
TILK := target/release/tilk
# the main job's build folder; the CI sample has its own, so that neither judges the other's libraries
BUILD ?= build

# the CI sample, fixed here and never chosen by results: every cell at tt, and at ss and ff the inverter, the buffer
# and inputiso1n_1, since ABC maps with no fewer than three cell classes and stops without an inverter and a buffer
CORNER_SAMPLE := $(INVERTER),sky130_fd_sc_hd__lpflow_clkbufkapwr_8,sky130_fd_sc_hd__lpflow_inputiso1n_1
CI_SAMPLE := --at tt_025C_1v80=$(EVERY_CELL) --at ss_100C_1v60=$(CORNER_SAMPLE) --at ff_n40C_1v95=$(CORNER_SAMPLE)
CI_BUILD := build/ci
CI_CONFIGS := signoff/ci.toml signoff/ci_corners.toml
MAIN_CONFIGS := signoff/tilk.toml

.PHONY: all build characterize victims victim-sample design design-reads sample test miller sta judge check signoff histograms fault-kapwr-floating model-load

all: characterize victims design

build:
	cargo build --release --locked

# status 3 (cells lost or arcs left out) goes on to signoff, which fails each lost cell that signoff/pending does not name
characterize: build
	$(TILK) characterize --cells $(CELLS) --corners $(CORNERS) --build $(BUILD); status=$$?; \
	  if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit $$status; fi

sample: build
	rm -rf $(CI_BUILD)/liberty $(CI_BUILD)/verilog $(CI_BUILD)/plots
	$(TILK) characterize $(CI_SAMPLE) --build $(CI_BUILD); status=$$?; \
	  if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit $$status; fi

test: build
	cargo test --release --locked

# the k tables of victim nets driven by the cells' data arcs; a search that misses passes only while signoff/pending
# lists it
victims: build
	$(TILK) victims --cells $(CELLS) --corners $(CORNERS) --build $(BUILD) --pending signoff/pending

# the CI sample of victims, fixed here and never chosen by results: every cell at x = 0.25 and the inverter at 0.5 too,
# each with the second input transition and the quarter-speed aggressor, both edges
VICTIM_SAMPLE := --cells $(EVERY_CELL) --corners tt_025C_1v80 --pick 0.25:2:0.25 --pick $(INVERTER)=0.5:2:0.25
victim-sample: build
	rm -rf $(CI_BUILD)/miller/tt_025C_1v80 $(CI_BUILD)/plots/tt_025C_1v80/*_coupling.svg
	$(TILK) victims $(VICTIM_SAMPLE) --build $(CI_BUILD) --pending signoff/pending

# the path design: its nets measured as victims at each corner, then the coupled and folded SPEF and the SDF, which
# OpenSTA and Yosys read in design-reads; a net that misses passes only while signoff/pending lists it
design: build
	$(TILK) design --corners $(CORNERS) --build $(BUILD) --pending signoff/pending
	$(MAKE) design-reads CORNERS=$(CORNERS) BUILD=$(BUILD)

# OpenSTA reads each view of the design in a run of its own and must print what sta/path_design.ok holds for it, so
# that any warning fails; the totals of the longest and shortest path follow. A view is missing only where nets missed
# (BUILD/design/CORNER/misses.csv). Yosys then reads the netlist with the libraries.
DESIGN_VIEWS := coupled:lpflow_path.spef sdf:lpflow_path.sdf min:lpflow_path.min.spef max:lpflow_path.max.spef
design-reads:
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  design=$(BUILD)/design/$$corner; \
	  out=$$design/sta; \
	  rm -rf $$out; \
	  mkdir -p $$out; \
	  : > $$out/reads; \
	  : > $$out/expected; \
	  read=""; \
	  for pair in $(DESIGN_VIEWS); do \
	    view=$${pair%%:*}; \
	    if [ ! -f $$design/$${pair#*:} ]; then \
	      if [ -f $$design/misses.csv ] && [ $$(wc -l < $$design/misses.csv) -gt 1 ]; then \
	        echo "design: $$corner: no $$view view, since nets missed ($$design/misses.csv)"; continue; \
	      fi; \
	      echo "design: $$corner: the $$view view $$design/$${pair#*:} is missing"; exit 1; \
	    fi; \
	    STA_LIBERTY=$(BUILD)/liberty/$$corner STA_DESIGN=$$design STA_VIEW=$$view STA_OUT=$$out \
	      sta -no_init -no_splash -exit sta/path_design.tcl >> $$out/reads 2>&1 || { cat $$out/reads; exit 1; }; \
	    grep "^$$view:" sta/path_design.ok >> $$out/expected; \
	    read="$$read $$view"; \
	  done; \
	  diff -u $$out/expected $$out/reads || exit 1; \
	  for view in $$read; do \
	    for kind in max min; do \
	      total=$$(awk '/data arrival time/ { print $$1; exit }' $$out/$$view.$$kind); \
	      [ -n "$$total" ] || { echo "design: no path in $$out/$$view.$$kind"; exit 1; }; \
	      echo "design: $$corner $$view $$kind path $$total ns"; \
	    done; \
	  done; \
	  script=""; \
	  for library in $(BUILD)/liberty/$$corner/*.lib; do script="$$script read_liberty -lib $$library;"; done; \
	  TMPDIR=/tmp yosys -p "$$script read_verilog tests/cases/lpflow_path.v; hierarchy -check -top lpflow_path" > $$out/yosys.log 2>&1 \
	    || { tail -n 20 $$out/yosys.log; exit 1; }; \
	  ! grep -i -E 'warning|error' $$out/yosys.log || { echo "design: Yosys warned at $$corner, see $$out/yosys.log"; exit 1; }; \
	  echo "design: $$corner: Yosys read the netlist with no warning"; \
	done

# the Miller coupling benches against their closed forms; a bench that misses passes only while signoff/pending lists it
miller: build
	$(TILK) miller benches --build $(BUILD) --pending signoff/pending

# each sta/NAME.tcl prints, for the cells written at a corner, what sta/NAME.ok holds for them
# a cell without a library there has its lines left out with a message, since signoff and tilk pending judge losses
sta:
	mkdir -p $(BUILD)/sta
	sed -n 's/^name = "\(.*\)"$$/\1/p' cells/lpflow.toml > $(BUILD)/sta/cells
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  out=$(BUILD)/sta/$$corner; \
	  mkdir -p $$out; \
	  ls $(BUILD)/liberty/$$corner 2>/dev/null | sed -n 's/\.lib$$//p' > $$out/written; \
	  for script in $$(ls sta/*.tcl | grep -v path_design); do \
	    name=$$(basename $$script .tcl); \
	    STA_LIBERTY=$(BUILD)/liberty/$$corner STA_OUT=$$out sta -no_init -no_splash -exit $$script > $$out/$$name.out 2>&1 || { cat $$out/$$name.out; exit 1; }; \
	    awk -v corner=$$corner 'FILENAME == ARGV[1] { known[$$1]; next } FILENAME == ARGV[2] { written[$$1]; next } \
	      ($$1 in known) && !($$1 in written) { if (!said[$$1]++) print "sta: " FILENAME ": no library of " $$1 " at " corner ", so its lines are left out" > "/dev/stderr"; next } \
	      { print }' $(BUILD)/sta/cells $$out/written sta/$$name.ok > $$out/$$name.expected || exit 1; \
	    diff -u $$out/$$name.expected $$out/$$name.out || exit 1; \
	  done; \
	done

# the cells and corners that the own checks of judge read, as characterize takes them
SELECTION ?= --cells $(CELLS) --corners $(CORNERS)

# signoff whole on each configuration, then the project's own checks, which run whatever signoff says so that a lost
# cell or arc without its row is named
judge:
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(TILK) pending signoff/pending $(BUILD)/misses.csv $(BUILD)/refined.csv $(CONFIGS) || status=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(TILK) histograms $$config build/signoff/$$name build/histograms/$$name || status=1; \
	done; \
	started=$$(date +%s); \
	$(MAKE) sta CORNERS=$(CORNERS) BUILD=$(BUILD) || status=1; \
	$(TILK) specify $(SELECTION) --build $(BUILD) > $(BUILD)/specify.txt || { cat $(BUILD)/specify.txt; status=1; }; \
	tail -n 1 $(BUILD)/specify.txt; \
	$(TILK) plots $(SELECTION) --build $(BUILD) || status=1; \
	$(MAKE) map CORNERS=$(CORNERS) BUILD=$(BUILD) || status=1; \
	echo "judge: the OpenSTA, Icarus, plot and Yosys checks took $$(( $$(date +%s) - started )) s"; \
	$(TILK) pin-energy --library $(BUILD)/liberty/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso0p_1.lib --cell sky130_fd_sc_hd__lpflow_inputiso0p_1 --corner tt_025C_1v80 --pin A || status=1; \
	exit $$status

# the main job's judgement of the whole library, after make
signoff: build
	status=0; \
	$(MAKE) miller || status=1; \
	$(MAKE) design-reads || status=1; \
	$(MAKE) judge CONFIGS="$(MAIN_CONFIGS)" || status=1; \
	exit $$status

# each stage prints its time, against the budgets of the manual's section Run time
check:
	started=$$(date +%s); $(MAKE) test || exit 1; \
	  echo "check: build and tests took $$(( $$(date +%s) - started )) s"
	started=$$(date +%s); $(MAKE) miller BUILD=$(CI_BUILD) || exit 1; \
	  echo "check: the Miller benches took $$(( $$(date +%s) - started )) s"
	started=$$(date +%s); $(MAKE) sample || exit 1; \
	  echo "check: the Liberty sample took $$(( $$(date +%s) - started )) s"
	started=$$(date +%s); $(MAKE) victim-sample || exit 1; \
	  echo "check: the victim sample took $$(( $$(date +%s) - started )) s"
	started=$$(date +%s); $(MAKE) design CORNERS=tt_025C_1v80 BUILD=$(CI_BUILD) || exit 1; \
	  echo "check: the path design took $$(( $$(date +%s) - started )) s"
	started=$$(date +%s); $(MAKE) judge CONFIGS="$(CI_CONFIGS)" CORNERS=$(EVERY_CORNER) BUILD=$(CI_BUILD) SELECTION="$(CI_SAMPLE)"; status=$$?; \
	  echo "check: signoff and the own checks took $$(( $$(date +%s) - started )) s"; exit $$status

# kit error histograms and the ratio study from the last signoff run of each configuration (CONFIGS=, default the main one)
histograms:
	for config in $(or $(CONFIGS),$(MAIN_CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  $(TILK) histograms $$config build/signoff/$$name build/histograms/$$name || exit 1; \
	done

# the build of the kapwr_floating fault: clkinvkapwr_1 again at tt, where losing the cell is the expected outcome
fault-kapwr-floating:
	cargo build --release --locked --offline
	$(TILK) characterize --cells $(INVERTER) --corners tt_025C_1v80 --build $(BUILD); status=$$?; \
	  if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit $$status; fi

# ngspice CPU seconds of a deck that loads the models as the cell decks do and runs one op, three runs at each corner,
# one at a time
model-load: build
	rm -rf $(BUILD)/model_load
	$(TILK) decks --cells $(INVERTER) --corners $(EVERY_CORNER) --build $(BUILD)/model_load
	for corner in $$(echo $(EVERY_CORNER) | tr , ' '); do \
	  for run in 1 2 3; do \
	    (cd $(BUILD)/model_load/decks/$$corner && /usr/bin/time -a -o ../../seconds -f "$$corner %U %S" ngspice -b model_load.sp > ../../$$corner.log 2>&1) || exit 1; \
	  done; \
	done
	awk '{ print $$1, $$2 + $$3 " s" }' $(BUILD)/model_load/seconds

# Yosys maps tests/cases/iso_mux.v onto one library merged from the cells written at each corner and proves the netlist
# equal to the RTL. yosys/map_log.awk fails the run on any warning in the log but ABC's two about its supergate mapper.
MAP_DESIGN := tests/cases/iso_mux.v
MAP_TOP := iso_mux
.PHONY: map
map:
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  out=$(BUILD)/yosys/$$corner; \
	  rm -rf $$out; \
	  mkdir -p $$out; \
	  $(TILK) merge $(BUILD)/liberty/$$corner $$out/lpflow.lib || exit 1; \
	  started=$$(date +%s%N); \
	  TMPDIR=/tmp MAP_LIBERTY=$(BUILD)/liberty/$$corner MAP_MERGED=$$out/lpflow.lib MAP_VERILOG=$(BUILD)/verilog/$$corner \
	    MAP_DESIGN=$(MAP_DESIGN) MAP_TOP=$(MAP_TOP) MAP_OUT=$$out yosys -c yosys/map.tcl > $$out/map.log 2>&1 \
	    || { tail -n 20 $$out/map.log; echo "map: yosys failed at $$corner, see $$out/map.log"; exit 1; }; \
	  awk -f yosys/map_log.awk $$out/map.log || { echo "map: $$out/map.log fails its check"; exit 1; }; \
	  echo "map: $$corner: $$(sed -n 's/^ *\([0-9]*\) *cells$$/\1/p' $$out/$(MAP_TOP).stat) cells, equal to the RTL, in $$(( ($$(date +%s%N) - started) / 1000000 )) ms"; \
	  sed -n 's/^ *\([0-9]*\) *\(sky130_fd_sc_hd__lpflow_[a-z0-9_]*\)$$/  \2 \1/p' $$out/$(MAP_TOP).stat; \
	done
