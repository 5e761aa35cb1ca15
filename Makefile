CELLS ?= sky130_fd_sc_hd__lpflow_clkinvkapwr_1,sky130_fd_sc_hd__lpflow_clkbufkapwr_8,sky130_fd_sc_hd__lpflow_isobufsrc_2,sky130_fd_sc_hd__lpflow_isobufsrc_16,sky130_fd_sc_hd__lpflow_inputiso1n_1,sky130_fd_sc_hd__lpflow_inputiso0p_1
CORNERS ?= tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95
CI_CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_1,sky130_fd_sc_hd__lpflow_clkbufkapwr_8,sky130_fd_sc_hd__lpflow_isobufsrc_2,sky130_fd_sc_hd__lpflow_isobufsrc_16,sky130_fd_sc_hd__lpflow_inputiso1n_1,sky130_fd_sc_hd__lpflow_inputiso0p_1
CI_CORNERS := tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95
STA_CORNER := tt_025C_1v80
TILK := target/release/tilk

.PHONY: all build characterize test sta check signoff histograms fault-kapwr-floating

all: characterize

build:
	cargo build --release --locked

# status 3 (cells lost or arcs left out) goes on to signoff, which fails each lost cell that signoff/pending does not name
characterize: build
	$(TILK) characterize --cells $(CELLS) --corners $(CORNERS); status=$$?; \
	  if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit $$status; fi

test: build
	cargo test --release --locked

# each sta/NAME.tcl prints what sta/NAME.ok holds for the cells written at STA_CORNER
# a lost cell's lines are left out with a message, since signoff and tilk pending judge the loss
sta:
	mkdir -p build/sta
	sed -n 's/^name = "\(.*\)"$$/\1/p' cells/lpflow.toml > build/sta/cells
	ls build/liberty/$(STA_CORNER) 2>/dev/null | sed -n 's/\.lib$$//p' > build/sta/written
	for script in sta/*.tcl; do \
	  name=$$(basename $$script .tcl); \
	  sta -no_init -no_splash -exit $$script > build/sta/$$name.out 2>&1 || { cat build/sta/$$name.out; exit 1; }; \
	  awk 'FILENAME == ARGV[1] { known[$$1]; next } FILENAME == ARGV[2] { written[$$1]; next } \
	    ($$1 in known) && !($$1 in written) { if (!said[$$1]++) print "sta: " FILENAME ": no library of " $$1 ", so its lines are left out" > "/dev/stderr"; next } \
	    { print }' build/sta/cells build/sta/written sta/$$name.ok > build/sta/$$name.expected || exit 1; \
	  diff -u build/sta/$$name.expected build/sta/$$name.out || exit 1; \
	done

# the pending check runs whatever signoff says, so that a lost cell or arc without its row is named
check: test
	$(MAKE) characterize CELLS=$(CI_CELLS) CORNERS=$(CI_CORNERS)
	$(MAKE) sta
	$(MAKE) signoff; signed=$$?; \
	  $(TILK) pending signoff/pending build/misses.csv build/refined.csv || exit 1; \
	  $(TILK) histograms signoff/tilk.toml build/signoff/tilk build/histograms || exit 1; \
	  exit $$signed

signoff:
	signoff run signoff/tilk.toml

# kit error histograms and the ratio study from the last signoff run
histograms:
	$(TILK) histograms signoff/tilk.toml build/signoff/tilk build/histograms

# the build of the kapwr_floating fault: clkinvkapwr_1 again at tt, where losing the cell is the expected outcome
fault-kapwr-floating:
	cargo build --release --locked --offline
	$(TILK) characterize --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1 --corners tt_025C_1v80; status=$$?; \
	  if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit $$status; fi
