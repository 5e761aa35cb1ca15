Characterisation
================

Tilk simulates each arc of a cell in ngspice over the kit's own index grid, refines the grid where bilinear
interpolation would be too coarse, and writes one Liberty library for each cell and corner. The kit's Liberty of the
same corner supplies the header and the index points, never a table value. The device models are those of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, section tt, ss or ff, and the cell netlist is the kit's
own ``.subckt`` from ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``, copied unchanged into the run folder.

Flow
----

For each corner, ``tilk characterize`` runs these steps.

=========  ==============================================================  ===========================================
step       reads                                                           writes
=========  ==============================================================  ===========================================
plan       cells/lpflow.toml, the kit's Liberty header and grids, its LEF  one sweep for each arc, side state and edge,
                                                                           one capacitance deck for each input
decks      decks/arc.sp, decks/capacitance.sp                              the filled decks
run        the decks                                                       ngspice output, one run folder a worker
measure    the waveform file of every point                                delay, transition and charge
refine     the measured tables                                             new index points, simulated as in run
write      the tables                                                      build/liberty/CORNER/CELL.lib
=========  ==============================================================  ===========================================

Every run also writes build/runs.csv (deck, points, ngspice seconds), build/refined.csv (index points added to each
arc and edge) and build/misses.csv (one row for each failed deck).

Cells and arcs
--------------

cells/lpflow.toml states each cell's pins, directions, functions, related supplies, pg_pin groups with their
pg_type, and the attributes always_on, is_isolation_cell, isolation_cell_enable_pin, isolation_cell_data_pin and
power_down_function. Area is read from the kit's LEF.

Arcs are derived from the function. For every input, each assignment of the other inputs under which the output
follows that input is a side state, and the sense is the sign of the dependence. The side states of one arc and sense
are joined into its ``when`` string. A cell with one input has no ``when``. A function that does not parse, or names a
pin that the cell lacks, stops Tilk with status 2. Where an arc has more than one side state, each state is swept, and
each entry of the delay table is the largest delay of the states, with the transition of that same state.

Corners
-------

A corner is named as the kit names its Liberty files, and the name carries the process, temperature and supply:
``tt_025C_1v80`` is process tt at 25 C and 1.80 V. KAPWR, VPWR and VPB are tied to the supply, VGND and VNB to 0.

Header and grids
----------------

The written header is the kit's: technology, delay_model, the units, the standard default attributes, the
operating_conditions, nom_process, nom_voltage, nom_temperature, voltage_map, the input, output and slew thresholds,
slew_derate_from_library, the lu_table_template and power_lut_template groups and the normalized_driver_waveform.
Attributes that the kit introduces with ``define`` are not copied. Each table starts from the kit's index_1
(input_net_transition) and index_2 (total_output_net_capacitance) of that cell, arc and edge, whatever their range: the
slow corner's grids reach past the kit's own max_capacitance and are characterised like any other.

A missing kit file, a garbled line or a missing threshold stops Tilk with status 2 and a message naming the file and
line.

Decks
-----

Templates are plain SPICE with placeholders in braces (``{cell}``, ``{slews}``, ``{loads}``). SPICE expressions in a
template are written in single quotes (``'load'``), so every brace is a placeholder, and a placeholder without a value,
or a value without a placeholder, stops Tilk. Each deck starts with a title line, loads the models once with ``.lib``,
includes the cell netlist and sets ``.temp``. Every ngspice process runs with ``OMP_NUM_THREADS=1`` and
``set num_threads=1``, and ``reltol`` is 1e-4.

decks/arc.sp sweeps one output edge of one arc under one side state over a rectangle of index points, slowest input
transition last. The input is a PWL source that follows the library's normalized_driver_waveform, scaled so that its
time between the slew thresholds is the index value times slew_derate_from_library. The side inputs are held at the
side state. The load is a capacitor behind a zero-volt source, whose current gives the load's charge.

Inside ``.control`` each point copies its values to scalars and sets them with ``alterparam``, then ``reset`` re-reads
the circuit and ``tran`` runs. ngspice accepts ``alterparam slew = $&slews[$&k]`` and changes nothing by it, so every
point would repeat the first circuit. Each point's waveform therefore carries its own evidence: Tilk measures the input
transition and the load (charge through the load's source over the output swing) from it and fails the deck where
either differs from the request by more than 1 percent (``GUARD``).

The stop time follows each point. A point runs to the end of its input ramp plus a tail, and the run is repeated with
the tail doubled, at most 10 times (``TRIES``), until the output lies within 1 percent of its final rail. The first
tail of a point is 1.5 times the settling time of the same load in the previous row (or the previous load's, scaled by
the ratio of loads), and never under 20 ps. A refinement deck is given each point's first tail from the measured
points around it (their longest settling), since its first point has no row above it.

The transient step is bounded to one fiftieth of the expected output transition: the measured transition of the same
load in the previous row, else that of the previous load, else (for a sweep's first point) a third of the tail. A
refinement deck is given the shortest transition of the measured points around each point. The input transition does
not bound the step, because the PWL corners are breakpoints and the ramp between them is straight. The earlier rule,
one fiftieth of the smaller of the input transition and a third of the tail, took 57 s for one point of isobufsrc_16 at
ss_100C_1v60 (5 ns input, 0.5 fF; finding D4 of the design review). Both KAPWR cells at tt_025C_1v80 characterised under
the earlier rule and this one differ by at most 0.04 percent (0.37 ps) at their common index points. Each settled point writes its waveform with ``wrdata`` and echoes
``tilk point K settled S stop T``.

decks/capacitance.sp drives one input up and, 2 ns later, down again, with the side state of its first arc and the
output loaded with the smallest index load. Its input transition is the kit index point nearest 50 ps.

Measurements
------------

All crossings are linear interpolations of the waveform file, and each is the last crossing of its level in the
direction of the edge, so that an early kick of the output through the Miller capacitance is not taken for its edge.

================================  ================================================================================
quantity                          definition
================================  ================================================================================
cell_rise, cell_fall              output crossing of output_threshold_pct minus input crossing of
                                  input_threshold_pct, for the output edge named
rise_transition, fall_transition  time between the slew thresholds of the output edge divided by
                                  slew_derate_from_library
rise_capacitance,                 charge into the pin while its input ramp lasts, less the standing current of
fall_capacitance                  the state that the edge leads to, divided by the swing; capacitance is their mean
max_capacitance                   the largest load at which every rise_transition and fall_transition row up to
                                  the input pins' max_transition (a row interpolated at that value where the grid
                                  passes it) stays within default_max_transition, by linear interpolation along
                                  index_2, and never past the last index point
max_transition                    the header's default_max_transition, on every pin
================================  ================================================================================

The capacitance window is the input ramp, so the charge that still flows while the output settles is left out. With
the whole window both edges would move the same charge, the difference of two static states, and rise_capacitance
would equal fall_capacitance by construction.

The standing current is the mean over the last tenth of the settled stretch, because the source's current rings
around zero by some picoamperes from one time step to the next.

Refinement
----------

Refinement works on each output edge of each arc, with the delay and transition tables together. From the current
table it predicts the bilinear error at the midpoint of every interval on each axis, as h\ :sup:`2`/8 times the second
divided difference (averaged over the interval's two ends where both are interior), and at the centre of every grid
cell as the sum of the two axes' parts, each averaged over the cell's two rows or columns. Bilinear interpolation holds
the cross term exactly, so the cross difference adds nothing to the prediction. An interval is flagged where its
prediction passes 1.5 percent of the value or 0.6 ps, whichever is larger. A flagged centre flags both of its
intervals, so that the new row and the new column meet at the centre.

A flagged index_1 interval gets a new row at its midpoint, simulated at every load (the new ones too), and a flagged
index_2 interval a new column at every input transition. A new index point is kept only where a simulated value
confirms an error past the bound against the table before the pass: a new row by its points at the old loads, a new
column by its points at the old input transitions, and a new row and column together by the point where they meet.
There are at most two passes (``PASSES``) and at most three added points inside one kit interval (``MOST_ADDED``), so
the cost is fixed by count. Every kit index point stays in the table. build/refined.csv counts the added points of each
arc and edge, and the intervals whose prediction still passes the bound after the last pass.

Failure handling
----------------

A point whose measurement fails (no crossing, an output that never settles, ngspice's own error, a guard that trips)
has no value. Tilk never fills it with a default, an extrapolation or a retry under looser options. The cell is lost at
that corner: its earlier library is deleted, each failed deck is written to build/misses.csv with the cell, corner,
arc, point, deck and ngspice's message, and the other cells go on.

=======  =======================================================================================
status   meaning
=======  =======================================================================================
0        every requested library was written
3        cells were lost (build/misses.csv)
2        Tilk could not run: a missing kit file or tool, a garbled cell file, header or template
=======  =======================================================================================

``make characterize`` goes on after status 3, so that signoff fails every lost cell that signoff/pending does not
name, and stops on any other failure. Because a row written before the cell was built would also keep a lost cell
open, ``tilk pending signoff/pending build/misses.csv`` (run by CI) fails unless every cell lost in the build stands
under its own row tilk:liberty:CELL/CORNER/present whose reason begins with ``lost:``. It also fails where a row of
signoff's arcs or reference check stands, or an own accuracy row (own:paths, own:unseen, own:kit_median) whose reason
does not begin with ``not built:``.

Verification
------------

============================================  ===============================================================
what                                          where
============================================  ===============================================================
Liberty read by OpenSTA and Yosys, pins,      ``signoff run signoff/tilk.toml``, checks liberty and logic
functions and senses against the transistors
delay and slew at grid points, between        signoff, check arcs (5 percent or 2 ps)
points and at bends
median error against the kit's tables         signoff, check reference (25 percent for plain netlists)
capacitance                                   signoff within a factor of 1.35; tests/capacitance.rs against an
                                              AC simulation (2 percent) and a hand calculation from the gate
                                              areas
max_capacitance                               sta/max_capacitance.tcl: OpenSTA flags a load 1 percent above it
                                              and none 1 percent below
the alterparam guard                          tests/sweep_guard.rs runs the hazard form and must fail
KAPWR left out of the decks                   the kapwr_floating fault of signoff/tilk.toml
============================================  ===============================================================
