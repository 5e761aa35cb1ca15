# Tilk

Tilk characterises the low-power cells of sky130_fd_sc_hd (the lpflow family, with KAPWR and isolation supplies) in ngspice 45 on sky130A and writes a Liberty library for each cell and corner. Every table entry comes from Tilk's own ngspice runs of the kit's transistor netlists. The kit's Liberty of the same corner gives only the header (units, thresholds, driver waveform, templates) and the index grids, which Tilk refines where bilinear interpolation would be too coarse.

The views written so far, for the six cells (clkinvkapwr_1, clkbufkapwr_8, isobufsrc_2, isobufsrc_16, inputiso1n_1 and inputiso0p_1) at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, are build/liberty/CORNER/CELL.lib with delay, transition, capacitance, leakage_power and internal_power, build/verilog/CORNER/CELL.v (the cell as gate primitives, the supplies as ports under USE_POWER_PINS, and a specify block with conditional path delays) and build/plots/CORNER/CELL_ARC.svg (delay and transition against load for each arc). After each sign-off run, build/histograms/NAME holds the error of every table entry of configuration NAME against the kit's, as SVG histograms for each corner, and the ratio of the kit's entries to Tilk's for each cell. Every cell, arc, corner and figure that is not built or not met yet stands in signoff/pending, which CI prints at the end of every run. doc/characterization.rst is the reference manual.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Rust (cargo) | builds the `tilk` command |
| OpenSTA (`sta`) | reads the libraries and flags a load past max_capacitance (sta/) |
| Icarus Verilog (`iverilog`, `vvp`) | runs each Verilog model's specify block (`tilk specify`) |
| Yosys | maps tests/cases/iso_mux.v onto each corner's libraries and proves it equal to the RTL (yosys/) |
| `signoff` | the project's sign-off: re-simulates the written libraries and compares them with the kit |

The kit is reached through `$PDK_ROOT` (sky130A under it). `signoff run signoff/tilk.toml` judges the build, and its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason.

## Commands

The main job characterises the default cells and corners, the whole library, measures the victim nets' k tables and builds the path design (`make`, 7 min 23 s on eight cores in the run of commit 558bb19), and then judges it with `signoff run signoff/tilk.toml` and the project's own checks (`make signoff`, 58 s in the run of commit 5a4ad85):

    make && make signoff

The tests, the fixed CI sample (the six cells at tt_025C_1v80, and clkinvkapwr_1, clkbufkapwr_8 and inputiso1n_1 at ss_100C_1v60 and ff_n40C_1v95) and signoff whole on its two configurations, signoff/ci.toml and signoff/ci_corners.toml, followed by the project's own checks:

    make check

The Miller coupling factor benches (`make miller`, part of `make check` and `make signoff`) measure k on four ideal circuits whose answers are known in closed form and print each k beside its closed form (the manual's section Coupling). `tilk miller step --x 0.25 --aggressor opposite` and `tilk miller ramps --victim-ramp 100p --aggressor-ramp 40p --offset -25p --aggressor opposite` run one point by hand.

`make` also measures the Miller coupling factor of victim nets that the six cells drive through their data arcs (`make victims`, the manual's section Victim nets): for each cell and corner, 24 configurations of net load split, input transition, aggressor speed and edge, each with a setup search (aggressor opposite) and a hold search (aggressor the same way). It writes build/miller/CORNER/CELL.csv (one row a search, with k_delay, k_charge, the coupled delay and transition, crossings and noise excursion), CELL_runs.csv, build/miller/misses.csv and build/plots/CORNER/CELL_coupling.svg. `tilk victims` takes the options of `tilk characterize`, `--pick [CELL,...=]X:SLEW:SHARE` to run only some configurations, and `--margin` for the noise margin (0.05 of V).

`make` then builds the path design (`make design`, the manual's section Path design): tests/cases/lpflow_path.v with its nets file and constraints, each internal net measured as its own victim, and at each corner build/design/CORNER/nets.csv, the coupled SPEF lpflow_path.spef, the folded lpflow_path.min.spef and lpflow_path.max.spef and the SDF lpflow_path.sdf, which `make design-reads` (also in `make signoff`) reads in OpenSTA and Yosys.

`make histograms` redraws the histograms from the last sign-off run of the main configuration (`CONFIGS=` names others). `make` accepts `CELLS=` and `CORNERS=` (comma-separated), and `target/release/tilk characterize --cells CELL,... --corners CORNER,... --workers N --build DIR` does the same directly. Its exit status is 0 when every requested library was written, 3 when cells were lost (each in build/misses.csv with ngspice's message) or arcs left out (build/refined.csv), and 2 when Tilk could not run. `--at CORNER=CELL,...`, once for each corner, gives each corner its own cells instead, as the CI sample does. `tilk decks` with the same options writes the base decks (one for each cell, split as the run would split it) and netlists under DIR/decks/CORNER without running them, for a run by hand. `tilk views` with the same options writes the Verilog models and plots again from the libraries under DIR/liberty, and `tilk specify` checks each model against its library and in Icarus (status 1 where a path differs). `tilk compare BEFORE AFTER` pairs the libraries of two build folders and prints, for each kind of figure, how many entries moved and by how much (status 1 past the limits in the manual's section Cell decks before and after, 2 where the libraries differ in structure), and `make model-load` times a deck that only loads the models at each corner. `make map` maps tests/cases/iso_mux.v with Yosys at each corner of `CORNERS=` in `BUILD=` and proves the netlist equal to the RTL with the cells' Verilog models. ABC reads one library of at least three cell classes, so `tilk merge FOLDER OUT` first writes the libraries of the corner's folder as one (BUILD/yosys/CORNER/lpflow.lib). Any warning in the log fails the run, except ABC's two about its supergate mapper, which the &nf mapper does not use.

CI runs `.ci/run`, which installs what it needs, builds with an empty HOME and runs `make check`. The whole library does not fit CI's time on two cores, so CI judges the fixed sample and the main job judges the rest.

## Layout

| path | content |
|---|---|
| src/ | the crate: cell file, kit reader, plan, decks, ngspice pool, waveform reader, measurement, power, refinement, Liberty content and writer, Verilog models and their Icarus check, plots, the merged library for Yosys, the Miller coupling factor and its benches, run records, library comparison, signoff configuration and pending list readers, signoff's kit comparison reader and histograms |
| decks/ | SPICE deck templates: cell.sp, one deck for each cell, corner and stage, and its sections (arc sweep, input capacitance, leakage, input power); the Miller benches' decks and the bisection section |
| cells/lpflow.toml | pins, functions, supplies and attributes of the six cells |
| signoff/ | tilk.toml (the whole library), ci.toml and ci_corners.toml (the CI sample), tilk.limits.toml (locked), pending |
| sta/ | OpenSTA reading tests, each NAME.tcl with its expected NAME.ok |
| yosys/ | map.tcl, the mapping and equivalence run, and map_log.awk, the check of its log |
| tests/ | Rust tests, cases/ (inputs written here), faults/ (planted patches) |
| liberty/, verilog/ | committed samples, kept equal to a fresh build by signoff's rebuilt check |
| doc/ | the reference manual and the design review |
