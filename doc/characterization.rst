Characterisation
================

Tilk simulates each arc of a cell in ngspice over the kit's own index grid, refines the grid where bilinear
interpolation would be too coarse, and writes one Liberty library for each cell and corner. The kit's Liberty of the
same corner supplies the header and the index points, never a table value. The device models are those of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, section tt, ss or ff, and the cell netlist is the kit's
own ``.subckt`` from ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``, copied into the run folder with its
parallel fingers written once each (see Decks).

Flow
----

For each corner, ``tilk characterize`` runs these steps.

=========  ===================  =====================================================  ====================================
step       module               reads                                                  writes
=========  ===================  =====================================================  ====================================
plan       src/plan.rs          cells/lpflow.toml, the kit's Liberty header and        one sweep for each arc, side state
                                grids, its LEF                                         and edge, a capacitance piece and
                                                                                       any input power piece for each
                                                                                       input, a leakage piece a cell,
                                                                                       gathered into one deck a cell and
                                                                                       stage
decks      src/deck.rs          decks/cell.sp, and the sections arc.sp,                the filled decks
                                capacitance.sp, leakage.sp and input_power.sp
run        src/ngspice.rs       the decks                                              ngspice output, one run folder a
                                                                                       worker
measure    src/measure.rs,      the waveform file of every point, the leakage lines    delay, transition, charge, supply
           src/waveform.rs,                                                            energy and leakage
           src/power.rs
refine     src/refine.rs        the measured tables                                    new index points, simulated as in run
write      src/content.rs,      the tables                                             build/liberty/CORNER/CELL.lib
           src/writer.rs
views      src/views.rs,        each written library, the kit's grids and its          build/verilog/CORNER/CELL.v,
           src/verilog.rs,      Verilog port order                                     build/plots/CORNER/CELL_ARC.svg
           src/plot.rs
=========  ===================  =====================================================  ====================================

src/characterize.rs runs these steps for every corner, the corners at once (see Run time). Every run also writes,
through src/records.rs, build/runs.csv (deck, points, transients run again with a longer stop, ngspice seconds),
build/refined.csv (index points added to each arc and edge, and the places still flagged) and build/misses.csv (one
row for each failed deck). Each library's first line names the run that remakes it alone (``tilk characterize --cells
CELL --corners CORNER``), because no other cell or corner of a run changes its content.

Each module imports only modules of the steps before it or below it. The waveform reader (src/waveform.rs) serves
both the measurement and the energy code, and src/deck.rs holds the settling share that its stop rule and the
energy measurement share. tests/module_order.rs reads the imports of every module and fails on a circle. The split
changed no result: ``tilk characterize --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1,sky130_fd_sc_hd__lpflow_inputiso0p_1
--corners tt_025C_1v80 --workers 4`` wrote libraries and build/refined.csv that ``cmp`` finds equal, before (commit
667e7e6) and after (commit d2ab50b).

Cells and arcs
--------------

cells/lpflow.toml states each cell's pins, directions, functions, related supplies, pg_pin groups with their
pg_type, and the attributes always_on, is_isolation_cell, isolation_cell_enable_pin, isolation_cell_data_pin and
power_down_function, and for the Verilog model alone the inputs under which an output is held without its power
(``held_without_power``, see Verilog models). Area is read from the kit's LEF.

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
A refined table has more index points than the kit's template, and ABC's Liberty reader stops on a table whose index
differs in size from its template's, so the writer adds a template of each such shape after the kit's, named after it
with the new sizes (del_1_10_13 after del_1_7_7, power_outputs_1_10_13 after power_outputs_1), with placeholder
indices as the kit's have.
Each cell names that waveform in driver_waveform_rise and driver_waveform_fall, on the cell group as the kit writes
them and on every input pin, where OpenSTA reads them, so that a reader drives each input with the waveform that the
tables were made with. Attributes that the kit
introduces with ``define`` are not copied. Each table starts from the kit's index_1
(input_net_transition) and index_2 (total_output_net_capacitance) of that cell, arc and edge, whatever their range: the
slow corner's grids reach past the kit's own max_capacitance and are characterised like any other.

Every corner's header and grids are read before any deck runs. A missing kit file, a garbled line or a missing
attribute stops Tilk with status 2 and a message naming the file and line, and so does a number that parses but cannot
be used:

* each input, output and slew threshold must lie strictly between 0 and 100 percent, and each lower slew threshold
  below its upper one;
* slew_derate_from_library must lie above 0 and at most 1, and default_max_transition above 0;
* time_unit, voltage_unit and leakage_power_unit must be one of Liberty's values (1ps to 1ns, 1mV to 1V, 1pW to 1W),
  and capacitive_load_unit a size above 0 in ff or pf.

Decks
-----

Templates are plain SPICE with placeholders in braces (``{cell}``, ``{slews}``, ``{loads}``). SPICE expressions in a
template are written in single quotes (``'load'``), so every brace is a placeholder, and a placeholder without a value,
or a value without a placeholder, stops Tilk. Every ngspice process runs with ``OMP_NUM_THREADS=1`` and
``set num_threads=1``, and ``reltol`` is 1e-4.

Loading a section of sky130.lib.spice takes most of a small deck's time (a deck that loads section tt and runs one
``op`` took 5.9 to 8.7 s on this machine), so each deck holds all the work of one cell at one corner for one stage:
the base grids, each refinement pass, or the places still flagged. The section's bipolar, diode, resistor, capacitor
and legacy discrete models take nearly all of that time, and the cells instantiate none of them, so a deck loads only
the section's parameter lines and files, models_global.spice and models_fet.spice (``kit::model_block``), the same
files that the section includes. Loaded so, the models take 0.1 to 0.25 s (``make model-load``). A device of another
kind in a netlist would stop ngspice with an unknown model. tests/cell_deck.rs runs four points of isobufsrc_2 in one
such deck beside the single-arc decks of the earlier form, which load the whole section, and finds the same delays,
transitions and supply energies to the seven digits that it prints.

decks/cell.sp is the deck. Its title line names the cell, stage and corner. It loads the models, includes the cell
netlist, sets ``.temp`` and places the cell with
every input driven by a PWL source, the supplies at their levels and the one output loaded by a capacitor behind a
zero-volt source. Each input ramps from the parameter ``NAME_from`` to ``NAME_to`` at 20 ps and from ``NAME_to`` to
``NAME_back`` at 20 ps plus the parameter ``second``. The ramps follow the library's normalized_driver_waveform, scaled
so that the time between the slew thresholds is the parameter ``slew`` times slew_derate_from_library. The library's
one driver shape serves both edges, so Tilk stops where its rising and falling forms differ. The load is the parameter
``load``.

The ``.control`` block holds one section for each piece of work, each marked ``sN`` by its place in the deck.

==========================  =================================================================  ===================================
section                     sets and runs                                                       writes and echoes
==========================  =================================================================  ===================================
decks/arc.sp                one output edge of one arc under one side state over a rectangle   ``sN_pointK``;
                            of index points: the related pin's levels from one rail to the     ``tilk sN point K moved M input I
                            other, the side inputs held, then ``slew`` and ``load`` for each   sense S settled S stop T tries N``
                            point
decks/capacitance.sp        one input up and, 2 ns later, down again, with the side state of   ``sN_capacitance``;
                            its first arc, the kit index transition nearest 50 ps and the      ``tilk sN capacitance written``
                            smallest index load
decks/leakage.sp            every input state held, one ``op`` each, with ``gmin`` at 1e-15 S  ``tilk sN state K power P``
decks/input_power.sp        one input toggled while the others hold the output, each kit       ``sN_riseK``, ``sN_fallK``;
                            index transition of that pin's internal_power, rising and falling  ``tilk sN slew K edge E settled S
                                                                                               stop T reached R tries N``
==========================  =================================================================  ===================================

Every section first sets all three levels of every input and ``second`` with ``alterparam``, so no section depends on
the one before it, and every run follows a ``reset``, which re-reads the circuit with the new parameters. ``reset`` also
restores the deck's options, so the leakage section sets ``gmin`` after each ``reset``. Tilk measures each piece from
its own files and from the log lines of its own mark. The capacitance, leakage and input power sections of a cell go
into its base deck, which the arcs share. ``tilk decks`` writes the base decks of a run, split as the run would split
them, with their netlists into build/decks/CORNER, and each runs by hand with ``ngspice -b``.

The kit writes each finger of a wide device as its own instance, and ngspice evaluates every instance at every time
step. The netlist in the run folder therefore writes instances whose terminals (in the same order), model and sizes all
agree as one instance with ``m`` set to their count, and leaves every other line as the kit has it. isobufsrc_16 goes
from 72 instances to 12 and clkbufkapwr_8 from 20 to 8. Fingers with drain and source swapped stay apart, so that no
symmetry of the device model is assumed, and so does an instance that carries its own ``m`` or ``mult`` in any
spelling. The models' mismatch sections, which draw one random offset for each instance, are never loaded, so the
merge does not change a variance. tests/merged_netlist.rs runs isobufsrc_16 with both netlists through a rising
and a falling edge at tt_025C_1v80 and finds the same delays, transitions, supply charges and number of time points to
the six digits that ngspice prints. signoff simulates the kit's netlist as it is.

An arc section sweeps its rectangle slowest input transition last. Each point copies its values to scalars and sets
them with ``alterparam``, then ``reset`` re-reads the circuit and ``tran`` runs. ngspice accepts
``alterparam slew = $&slews[$&k]`` and changes nothing by it, so every point would repeat the first circuit. Each
point's waveform therefore carries its own evidence: Tilk measures the input transition and the load (charge through
the load's source over the output swing) from it and fails the deck where either differs from the request by more than
1 percent (``GUARD``). After each run the section compares every input's last value with its first, and the point's
line prints how many moved by more than half the supply, the last of them by its place among the cell's inputs and its
direction (1 rising, -1 falling). Tilk fails the point unless exactly the requested input moved, in the requested
direction. The check comes before the settling check, because an output driven the wrong way never settles at the
rail it was sent to.

The stop time follows each point. A point runs to the end of its input ramp plus a tail, and the run is repeated with
the tail doubled until the output lies within 1 percent of its final rail and the mean supply current over the last
tenth of the run has fallen to 0.5 percent of its peak. Tilk then checks the waveform against 1 percent
(``SETTLED_SHARE``), so that the deck's mean and its own never disagree at the limit. The second condition serves the
energy: in a two-stage cell the output stage can finish before the inner one, and isobufsrc_16 A to X falling at 53.1
ps and 5.24 fF still drew 45 uA when its output had settled, 5.5 percent of the point's energy short of a 20 ns run
(finding I1 of doc/design_review.rst). The condition is a level and not a slope, because the slow tail of a floating
node changes little from one tenth to the next while it still carries current. The tail is doubled at most 10 times
(``TRIES``), so the longest tail is 20.48 ns. The first tail of a point is the tail on which the same load settled in
the previous row. In the first row it is 1.5 times the previous load's output settling time (98 percent of the swing),
scaled by the ratio of loads, because the settled tail scaled in the same way grows along the row (isobufsrc_2 SLEEP
to X falling at ff_n40C_1v95 reached a 15.9 ns run at the last load of the first row, where 1 ns settles). The first
tail is never under 20 ps, nor under a ninth of the time to the end of the input ramp, so that the last tenth of the
run, where the supply current is judged, begins after the ramp. Written by ``tilk decks`` and run in ngspice outside
Tilk, that deck ran 103 transients again for its 49 points without these two rules, most of them at slow inputs, 63
with the ninth alone and 14 with both. The time at which the supplies settled cannot be read back, because the
current of a voltage source rings from one time step to the next (by 60 uA against a mean of 5 nA at the end of
isobufsrc_16's heaviest ss point). A refinement deck is given each point's
first tail from the measured points around it (the longest of their output settling and of their whole runs), since
its first point has no row above it.

The transient step is bounded to one twentieth of the expected output transition: the measured transition of the same
load in the previous row, else that of the previous load, else (for a sweep's first point) a third of the tail. At
ss_100C_1v60, clkinvkapwr_1, isobufsrc_2 and isobufsrc_16 with one fiftieth took 1555 s of ngspice CPU time and with
one twentieth 1251 s (both ``tilk characterize --workers 4`` at once), and no delay or transition at a kit index point
moved by more than 0.15 percent, or 0.02 ps for a delay near zero. In the design review's run of clkinvkapwr_1,
clkbufkapwr_8 and isobufsrc_2 at ff_n40C_1v95 the largest move was 0.25 percent, clkbufkapwr_8 A to X falling at 53.1
ps and 1.242 pF (656.88 ps against 655.22 ps at one fiftieth and 655.11 ps at one five-hundredth). The output energies
of 1 fJ or more moved by at most 1.62 percent (-1.64 fJ for clkinvkapwr_1 falling at 10 ps and 32.8 fF), and the
smaller ones by at most 0.042 fJ. The input pins' energies were not compared. A refinement deck is given the shortest
transition of the measured points around each point. The input transition does not bound the step, because the PWL
corners are breakpoints and the ramp between them is straight. Each settled point writes its waveform with ``wrdata``,
and every point echoes its line, N being the runs past the first, which build/runs.csv adds up for each deck as
``reruns``.

The leakage section sets ``gmin`` to 1e-15 S, because the default of 1e-12 S across every junction passes more current
at tt than the devices leak (clkinvkapwr_1 with A low gives 3.3 pW at the default and 0.076 pW at 1e-15 S).

The input power section toggles one input while the other inputs hold a state in which the output does not follow it
(SLEEP high for pin A of isobufsrc_2, A low for its SLEEP). It runs each index point of the kit's own internal_power
grid of that pin twice, once rising and once falling, each from the operating point of its first state, as a floating
node inside the cell would stand after a long wait. The starting point matters: for SLEEP of isobufsrc_16 with A low,
run as one transient with 2 ns between the edges, the rising and falling energies cancelled to -0.005 fJ, which
signoff's 10.21 fJ failed, while each edge from its own operating point gives 10.92 fJ together (signoff's report of
the CI run).

An input edge can leave a node inside the cell floating away from its operating point, and the node returns through
subthreshold current over milliseconds (see Energy of an input pin that does not move the output). A run therefore
lasts the ramp plus 5 ms (``INPUT_POWER_WINDOW``), with a largest step of a thousandth of the window but at most 50 us,
since ngspice abandoned every run whose largest step passed 100 us at the 10 ps edge. The window is doubled at most 10
times until the supplies' charge over the third quarter of the run and over the fourth differ by at most 0.5 percent
of the edge's own charge, the first half less the second, in which the standing current cancels. Tilk then checks the
same rule at 1 percent (``power::tail_settled``). An edge's energy is the supplies' energy over the first half of its
run less that over the second, which stands for the state after the edge, less the leakage of the state before up to
the input's crossing. The standing power of the state after is thus the run's own. Taken from the leakage section over
the whole run, it made the sum of inputiso0p_1 A at ff_n40C_1v95 0.0464, 0.0329 and 0.0474 fJ with windows of 5, 20
and 80 ms, and the difference of the halves gives 0.0456, 0.0451 and 0.0444 fJ (finding 1 of the review of issue 16).
Each edge echoes whether it settled, its stop time and the time at which ngspice's run ended, and Tilk fails an edge
whose run ended short of its stop or never settled, naming which. The runs take the options ``method=gear reltol=1e-6
abstol=1e-14 vntol=1e-9 chgtol=1e-18 gmin=1e-15`` (``INPUT_POWER_OPTIONS``), set after each ``reset``, because the tail
carries a few tenths of a femtojoule at nanoamperes, which the deck's own reltol of 1e-4 does not resolve, and because
trapezoidal integration leaves the well currents ringing through it. An abstol of 1e-15 A, which the second simulation
of decks/pin_energy.sp keeps, stopped isobufsrc_16 with a time step too small at the load's zero-volt source.

A failed ``op`` in the leakage section leaves no vectors behind it, so the state's power keeps its mark of -1, which Tilk
refuses with ngspice's message.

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
                                  (see below)
max_capacitance                   the largest load at which every rise_transition and fall_transition row up to
                                  the input pins' max_transition (a row interpolated at that value where the grid
                                  passes it) stays within default_max_transition, by linear interpolation along
                                  index_2, and never past the last index point
max_transition                    the header's default_max_transition, on every pin
leakage_power                     vdd times the sum of the currents of every supply that is not a ground (KAPWR,
                                  VPWR, VPB), at the DC operating point of each input state, with its ``when``;
                                  cell_leakage_power is the mean of the states
rise_power, fall_power of an      supply energy of one point's whole run, from the operating point before the edge
output, for each related_pin      to the settled supplies, less each state's leakage (the state before the edge up to
                                  the input crossing, the one after it from there), less vdd times the charge that
                                  the load took where the output rises, which is C V\ :sup:`2` of a settled edge;
                                  the largest over the arc's side states
rise_power, fall_power of an      the same energy for one edge of an input power deck, with nothing taken for a load;
input, with ``when``              written for an input that some state of the others holds the output against
================================  ================================================================================

Energies are in the library's capacitive_load_unit times voltage_unit squared (pJ for the kit's pF and V), leakage in
its leakage_power_unit. The supply energy of an edge holds the load's C V\ :sup:`2` where the output rises and nothing
for it where it falls, so a rising output's energy less the load is the cell's own, and signoff's comparison, which
adds rise_power and fall_power of each pin, sees the whole internal energy of one cycle. The kit splits the load's
energy between the two edges instead, so its fall_power goes negative at large loads, and only the sums of the two
libraries compare.

Every input toggle of the two KAPWR cells moves the output, so their input pins have no internal_power of their own,
as in the kit: the energy of an edge of A is the output's rise_power or fall_power. A kit internal_power on an input
that switches the output in every state, or an input that some state holds without such a group in the kit, stops
Tilk with status 2, since the index grid comes from that group.

Leakage times the window is small at tt (clkinvkapwr_1 leaks 5.3 pW with A high, 2.7e-5 fJ over a 5 ns run against
3.5 fJ of switching energy), and it is taken off for every point all the same, so that a hot corner is handled alike.
The leakage decks run at the low gmin and the transients at ngspice's default, so the leakage taken off is the
device's, while the transient's standing current also holds the default gmin's share.

rise_capacitance is the charge that flows into the pin while its rising input ramp lasts, from the first to the last
point of the driver waveform, less the standing current of the high state over the same time, divided by the swing.
fall_capacitance is taken in the same way over the falling ramp, with the standing current of the low state. The input
transition is the kit index point nearest 50 ps, the other inputs hold the side state of the pin's first arc, and the
output carries the smallest index load, so that it settles well inside each 2 ns window. The window is the ramp
because the driving cell's delay and transition are set while the ramp lasts, and charge drawn after it comes from a
net that has already reached its rail. Over the whole 2 ns window both edges would move the same charge, the
difference between two static states, so rise_capacitance would equal fall_capacitance by construction and a swapped
edge could not show.

In a two-stage cell the charge after the ramp is larger. For clkbufkapwr_8 pin A at tt_025C_1v80 (53.1 ps input
transition, 0.5 fF load) the ramp gives rise_capacitance 3.088 fF and fall_capacitance 2.870 fF, with a mean of
2.979 fF, while the whole window gives 3.417 fF on both edges. The difference (0.33 fF on the rising edge, 0.55 fF on
the falling one) flows after the 88.6 ps ramp has ended, while the inner stage and then the output stage switch. These
figures are printed by ``cargo test --release --locked --test capacitance buffer_edges_match_charge_deck --
--nocapture``.

The standing current is the mean over the last tenth of the settled stretch, because the source's current rings
around zero by some picoamperes from one time step to the next. It must lie within 0.1 percent of the peak input
current, and the output within 1 percent of the rail that its edge leads to at the end of each window, so that an
output that never switched loses the pin.

max_capacitance is capped at the last characterised load, as the kit's own value is, because the library vouches for
no load past its grid. At tt_025C_1v80 both KAPWR cells are capped there (the worse output transition at a 1.5 ns input
is 1.342 ns for clkinvkapwr_1 at 191.4 fF and 1.255 ns for clkbufkapwr_8 at 950.3 fF). The transition limit binds
inside the grid of isobufsrc_2, whose SLEEP to X rising transition reaches 1.5 ns at 140.55 fF, short of its last load
of 142.83 fF. It also binds inside the grids of clkinvkapwr_1 at the other two corners: at ss_100C_1v60 its worse
output transition at a 1.5 ns input is 1.4948 ns at the written 129.50 fF and 1.5238 ns 2 percent above, and at
ff_n40C_1v95 1.4980 ns at 275.09 fF and 1.5263 ns above (``cargo test --release --locked --test max_capacitance --
at_ss at_ff --nocapture`` on the committed samples).

Energy of an input pin that does not move the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tilk pin-energy --library PATH --cell CELL --corner CORNER --pin PIN`` simulates an input's own internal_power a
second time with decks/pin_energy.sp and compares it with the library. It reads the pin's single internal_power group
without related_pin, drives the other inputs at the one state that its ``when`` names, and takes the table entry whose
input transition lies nearest 10 ps (the first, 0.01 ns, in these libraries) with 0.5 fF on the output, the point that
signoff compares. The pin follows the library's normalized driver waveform scaled to that transition. One ngspice run
finds the operating point with the pin low and rises it, and a second, after ``alter`` of the source, finds the
operating point with the pin high and falls it. The energy of an edge is the energy of every power pg_pin (VPWR and VPB
here) over its run, less the standing power at the operating point of the state before the input's 50 percent
crossing up to it, and of the state after from there.

Each edge is followed by 5 ms. The options are ``method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18
gmin=1e-15``, with a largest step of a thousandth of the window, and the operating points are found under the same
options, so the standing power taken off is the transient's own. Gear is used because trapezoidal integration leaves the
well currents ringing by a few nanoamperes through the tail. The gmin is that of decks/leakage.sp. The window is long
because the data input of an isolation cell in its isolating state leaves a floating node. In inputiso0p_1 with SLEEP
high, a falling A couples a_297_47 (between the series NMOS devices X3 and X7) to -0.40 V, and the node returns to its
operating point of 0.026 V through subthreshold current over about 2 ms, fed partly from VPWR through X3. In
inputiso1n_1 with SLEEP_B low, a rising A couples a_301_297 (between the series PMOS devices X5 and X4) to 2.32 V, and
it returns to 1.797 V over about 1 ms. The last half of each window must hold less than 1 percent of rise plus fall, or the
check fails. The command exits with 1 where rise_power, fall_power or their sum lies more than 10 percent (of the
simulated figure) from the simulation, and with 2 where it cannot run.

At tt_025C_1v80 (energies in fJ):

==============================================  =============================  =============================
figure                                          inputiso0p_1 A, when SLEEP     inputiso1n_1 A, when !SLEEP_B
==============================================  =============================  =============================
``tilk pin-energy``, rise, fall and sum         -1.3866, 1.6328, 0.2462        -1.2891, 1.3860, 0.0970
library of a 2 ns window (``make`` at 908498f)  -1.3867, 1.4321, 0.0454        -1.3150, 1.3868, 0.0718
library now (``make`` at c659349)               -1.3867, 1.6297, 0.2431        -1.2883, 1.3868, 0.0985
``signoff run signoff/tilk.toml``, sum          0.0195                         0.0578
==============================================  =============================  =============================

Changing one thing at a time in the same deck gives these sums (``cargo test --release --test pin_energy --
--ignored --nocapture one_thing_at_a_time``):

================================================  ============  ============
variant                                           inputiso0p_1  inputiso1n_1
================================================  ============  ============
the check (5 ms)                                  0.2462        0.0970
window 2 ns                                       0.0452        0.0719
window 20 ns                                      0.0922        0.0847
window 2 us                                       0.1717        0.0975
window 200 us                                     0.2328        0.0990
window 20 ms                                      0.2454        0.0983
reltol 1e-7                                       0.2467        0.0975
abstol 1e-16 and chgtol 1e-19                     0.2471        0.0971
trapezoidal integration                           0.2479        0.0979
ngspice's default gmin                            0.2206        0.0944
Tilk's options (reltol 1e-4), 2 ns                0.0457        0.0709
Tilk's options, 5 ms                              0.3101        0.2615
signoff's options, 2 ns                           0.0416        0.0644
signoff's options, 2 ns, last sample taken off    0.0197        0.0577
================================================  ============  ============

The check accepts a run only where the last half of each window holds less than 1 percent of the sum. Of the rows
above, trapezoidal integration, Tilk's options over 5 ms, every window of 2 us or less, the 200 us window of inputiso0p_1
and the 20 ms window of inputiso1n_1 (1.1 percent) fail that test. In the last, the standing power is taken off over
four times as long, and a small difference from the transient's own late current adds up.

Tilk's entries are the energy of a 2 ns window (the row of Tilk's options at 2 ns comes within 1.3 percent of them),
so they miss the tail: 82 percent of the settled energy of inputiso0p_1 and 26 percent of that of inputiso1n_1. The
input power deck stops at its first window because its test compares the mean supply current over the last tenth with
0.5 percent of the run's peak, and about 6 nA is still flowing against a peak of about 50 uA. signoff's figure comes
from a run of the same length and takes the current of its last sample as the standing current of each source. After A
falls in inputiso0p_1 that is the 5.7 nA of the tail rather than the few picoamperes of the state, so 0.022 fJ of the
edge's own energy is taken off as leakage (0.007 fJ in inputiso1n_1). The settled energy is that of an isolated toggle.
A pin that toggles again before the node returns draws less, as the shorter windows show.

Tilk's input power section now runs each edge for at least 5 ms with these options (abstol 1e-14 A in place of 1e-15
A, see Decks) and takes the standing power of the state after from the second half of the run. ``tilk pin-energy`` on
the libraries of ``make`` at commit c659349 finds the sums within 1.3 and 1.6 percent (table above), isobufsrc_2 A at
11.916 fJ against 11.921 fJ, isobufsrc_16 SLEEP at 14.943 fJ against 14.995 fJ, and inputiso0p_1 A at ss_100C_1v60
and ff_n40C_1v95 within 1.1 and 1.7 percent. ``make check`` and ``make signoff`` run it on inputiso0p_1 A at
tt_025C_1v80. Against the 2 ns window, the sums at 10 ps moved by between -1.81 fJ (isobufsrc_16 SLEEP at
ss_100C_1v60) and +4.02 fJ (the same pin at tt_025C_1v80, whose signoff figure of 10.21 fJ from a 2 ns run the library
now passes only within signoff's slack), and by +0.20 to +0.22 fJ for inputiso0p_1 A at tt_025C_1v80 and ss_100C_1v60
(``make`` at f5d51e5 against commit 0ea1372). Where rise and fall nearly cancel the check cannot judge: for
inputiso1n_1 A at ff_n40C_1v95 (a sum of 0.003 fJ) and isobufsrc_2 SLEEP there (0.017 fJ) the last half of a window
holds more than 1 percent of the sum, and the command exits with 2.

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
the cost is fixed by count. Every kit index point stays in the table.

An interval can still be predicted past the bound after the last pass, where its kit interval already holds three
added points. Every place that is still flagged (an interval's midpoint or a cell's centre) is then simulated once, on
every side state, and the written table is compared with the slowest state there. The places of one edge run as the
rectangle of their input transitions and loads, and a point of the rectangle that the table already holds keeps its
earlier value. A place whose delay or transition
is off by more than the specification's bound (5 percent or 2 ps, whichever is larger) is a miss of its arc: the arc
is left out of the library, both edges, and Tilk exits with status 3. build/refined.csv has a row for each arc and
edge with the added index points, the intervals still flagged, the places simulated, and the worst of them (its table,
index point and error in percent and ps) with ``left_out`` yes or no.

Comparison with the kit
-----------------------

signoff's reference check compares every entry of a written delay or transition table with the kit's table of the
same cell, arc and corner, where the entry's index point lies inside the kit's range, and writes the pairs to
build/signoff/NAME/models/reference.CORNER.csv for configuration NAME. Its error is the distance from the kit's entry
over the kit's entry, and the corner's median of all of them must stay under 25 percent. After each configuration's
run, ``make signoff`` and ``make check`` run ``tilk histograms signoff/NAME.toml build/signoff/NAME
build/histograms/NAME`` (src/reference.rs, src/kit_error.rs, src/histogram.rs), which empties build/histograms/NAME and
writes for each corner of the configuration that has a lib:

=================================  ==============================================================================
file                               content
=================================  ==============================================================================
CORNER_all.svg, CORNER_delay.svg,  histogram of the error in 2 percent bins up to 100 percent, with the median as
CORNER_transition.svg              a red line and the entries at 100 percent or more as one grey bar past it
summary.csv                        entries, median, quartiles and the cell with the largest median, for all
                                   entries and for each class
ratios.csv                         kit entry over Tilk's entry for each cell and class: median and quartiles of
                                   the entries where both lie at 5 ps or more, and the count left out
arcs.csv                           the delay or slew item of signoff's arcs check furthest from ngspice, for each
                                   cell and corner, against the end of ngspice's span nearest the table (zero
                                   inside the span, which signoff passes)
=================================  ==============================================================================

The median of all entries must equal signoff's figure kit_median_error_CORNER_plain_pct in report.json within 0.005
percentage points, the rounding of the six digits that the csv keeps, or the command fails. A csv with a missing
column, a row that does not parse, a zero entry, a table that is neither a delay nor a transition, or no entry at all
fails too, and so does a corner with a lib but no csv or figure, or a report without the arcs check, so the command
needs a whole signoff run. A corner without a lib, which signoff does not compare, is named as not compared. Delays
may be negative, where a slow input puts the output's crossing before the input's. Such a delay, or a kit entry
interpolated near zero, makes a ratio meaningless and an error of thousands of percent, which is why the ratios leave
out entries under 5 ps and the histograms gather the largest errors in one bar.

The figures below are those of the whole library, from the main job (see Run time): ``make`` at commit 908498f and
``make signoff`` at commit e0e5aea on the same libraries, build/histograms/tilk/summary.csv and ratios.csv. The CI run
of commit 5691387, which characterised the same six cells at the three corners, gave the same figures.

==============  =======  ========  ================  ========================================
corner          entries  median    quartiles         cell furthest from the kit (its median)
==============  =======  ========  ================  ========================================
tt_025C_1v80    6526     16.62 %   8.89 to 28.55 %   isobufsrc_16 (36.46 %)
ss_100C_1v60    9834     24.21 %   14.93 to 36.69 %  isobufsrc_16 (40.16 %)
ff_n40C_1v95    7816     14.16 %   6.57 to 28.99 %   isobufsrc_16 (35.08 %)
==============  =======  ========  ================  ========================================

The slow corner passes the 25 percent bound by 0.8 points. Its delays (median 26.49 percent) lie further from the
kit than its transitions (21.76 percent).

A uniform shift would show as a ratio of kit entry to Tilk entry with a narrow spread inside each cell. The kit is
slower than Tilk at the median of every cell and class but one, at every corner, by a factor that differs from cell to
cell, and the quartiles of one cell lie 0.08 to 0.71 apart:

==============  =============  ======================  ======================  ==========
corner          cell           delay ratio, median     transition ratio,       left out
                               (quartiles)             median (quartiles)
==============  =============  ======================  ======================  ==========
tt_025C_1v80    clkinvkapwr_1  1.100 (0.916 to 1.219)  1.098 (1.016 to 1.149)  0
tt_025C_1v80    clkbufkapwr_8  1.185 (1.105 to 1.216)  1.238 (1.200 to 1.318)  0
tt_025C_1v80    isobufsrc_2    1.053 (1.003 to 1.174)  1.066 (1.023 to 1.118)  3
tt_025C_1v80    isobufsrc_16   1.494 (1.329 to 1.743)  1.647 (1.329 to 2.022)  34
tt_025C_1v80    inputiso1n_1   1.161 (1.082 to 1.238)  1.125 (1.000 to 1.226)  0
tt_025C_1v80    inputiso0p_1   1.221 (1.125 to 1.375)  1.154 (1.045 to 1.274)  0
ss_100C_1v60    clkinvkapwr_1  1.164 (0.971 to 1.280)  1.124 (1.061 to 1.250)  0
ss_100C_1v60    clkbufkapwr_8  1.309 (1.176 to 1.387)  1.293 (1.220 to 1.393)  0
ss_100C_1v60    isobufsrc_2    1.254 (1.160 to 1.440)  1.194 (1.121 to 1.257)  0
ss_100C_1v60    isobufsrc_16   1.628 (1.412 to 1.857)  1.747 (1.386 to 2.094)  3
ss_100C_1v60    inputiso1n_1   1.322 (1.192 to 1.490)  1.297 (1.054 to 1.431)  0
ss_100C_1v60    inputiso0p_1   1.438 (1.284 to 1.767)  1.337 (1.146 to 1.577)  0
ff_n40C_1v95    clkinvkapwr_1  1.049 (0.857 to 1.115)  1.082 (0.954 to 1.121)  9
ff_n40C_1v95    clkbufkapwr_8  1.041 (1.016 to 1.095)  1.146 (1.084 to 1.181)  0
ff_n40C_1v95    isobufsrc_2    0.955 (0.858 to 1.105)  1.034 (0.993 to 1.083)  24
ff_n40C_1v95    isobufsrc_16   1.438 (1.216 to 1.642)  1.666 (1.337 to 2.041)  36
ff_n40C_1v95    inputiso1n_1   1.030 (0.871 to 1.082)  1.042 (0.804 to 1.107)  8
ff_n40C_1v95    inputiso0p_1   1.115 (1.032 to 1.327)  1.084 (0.946 to 1.250)  6
==============  =============  ======================  ======================  ==========

The difference from the kit is therefore not a uniform shift of a corner, and no single factor for a corner would
bring the tables together. The median ratio of every cell and class is largest at ss_100C_1v60, and isobufsrc_16's is
the largest at every corner. The last column counts the entries under 5 ps, 123 of the 24,176 delay and transition
pairs, most of them delays of isobufsrc_16 and isobufsrc_2 at slow inputs. A probe on a 4 by 4 subset of the grids,
recorded in Tilk architecture (section Releases), found that the kit's cell layouts, extracted with their parasitic
capacitance, bring the medians of clkinvkapwr_1 and clkbufkapwr_8 from 10.6 to 25.7 percent down to 5.6 to 14.1
percent, so the parasitics that the plain netlist lacks are a likely part of the difference. The extracted netlists
are not run here yet (own:extracted_netlists).

Verilog models
--------------

After each library, Tilk writes build/verilog/CORNER/CELL.v from it, and ``tilk views`` writes the models and plots
again from libraries already written. A model is the cell's function from cells/lpflow.toml as gate primitives, in a
module whose ports follow the order of the kit's Verilog with power pins
(``libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v``), so that a netlist connected by position works
with either. Without ``USE_POWER_PINS`` the supplies are ``supply1`` and ``supply0`` nets and a ``buf`` drives the
output. With ``USE_POWER_PINS`` they are input ports. Each output is then driven by a ``bufif1`` from the logic,
enabled while its power_down_function is false, beside two ``bufif0`` that drive 0 and 1 while it is true, so the
output reads x while a supply that it needs is off. The kit's models do this with user-defined primitives, which
Yosys cannot read.

The isolation output of isobufsrc_2 and isobufsrc_16 is pulled to VGND by SLEEP alone, so it stays at 0 with VPWR
off. The kit's Liberty states the power_down_function "(!VPWR+VGND)" for it all the same, while the kit's Verilog model
holds it at 0 (its primitive ``udp_pwrgood$l_pp$PG$S``). The written Liberty keeps the kit's power_down_function,
since Liberty has no attribute for an output held by its inputs, and the model follows the transistors: the cell file
gives such an output ``held_without_power`` (here ``SLEEP``), and the model lifts the power_down_function while that
holds and the related ground is on. A cell file whose condition names other than inputs, never holds, or lets the
output take both levels fails to read.
tests/held.rs holds the key to the kit's netlist at tt_025C_1v80 with VPWR and VPB at 0 and 100 kOhm to the other
rail: X of isobufsrc_2 and isobufsrc_16 stays at 12.6 mV and 1.6 mV with SLEEP high, while X of inputiso0p_1 (SLEEP
high) rises to 0.672 V, X of inputiso1n_1 (SLEEP_B low) stays at 0 V against its level of 1, and X of isobufsrc_2
with SLEEP low stays at 0 V against its level of 1. A held output lies within 10 percent of the supply of its level,
and the test fails where the cell file and the netlist disagree.

The specify block holds one path for each timing group of the library: its ``when`` as the condition, ``+=>`` for
positive_unate and ``-=>`` for negative_unate, and the cell_rise and cell_fall entries at the third index_1
(input_net_transition) and the third index_2 (total_output_net_capacitance) of the kit's grid of that arc and edge.
Refinement keeps every kit point in the written tables, so each delay is an entry of the table and never an
interpolation. The timescale is 1 ns / 1 ps, and the delays are rounded to the picosecond. The comment at the end of
each path names its two points, for example (isobufsrc_2 at tt_025C_1v80, from its library):

.. code-block:: verilog

    specify
        if (!SLEEP) (A +=> X) = (0.101, 0.143); // cell_rise at (0.0531329, 0.00329298), cell_fall at (0.0531329, 0.00329298)
        if (A) (SLEEP -=> X) = (0.085, 0.033); // cell_rise at (0.0531329, 0.00329298), cell_fall at (0.0531329, 0.00329298)
    endspecify

``tilk specify`` checks each model against its library and in Icarus Verilog. Each path must hold the library's
condition and sense, its points must be the kit's third ones, and its values must lie within half a picosecond of the
entries there. A testbench then drives each path under the first side state that meets its ``when``, switches the
related pin after 20 ns of quiet in each direction, and records when the output changes, compiled with ``iverilog
-gspecify``. Icarus's delay must equal the specify value to the picosecond, and the output must start and end at the
levels that the sense gives. A second testbench, compiled with ``-DUSE_POWER_PINS``, turns off each supply that an
output's power_down_function names (a power pin to 0, a ground to 1), once from each output level with nothing holding
it, where the output must read x, and once under its ``held_without_power``, where it must keep its level with the
power off and read x with the ground off. A path that differs ends the command with status 1, and a model that cannot be read or simulated with status 2.

signoff reads one model a cell in each configuration (those of tt_025C_1v80 in tilk.toml and ci.toml, those of
ss_100C_1v60 in ci_corners.toml). It checks the model's logic against the transistors and each specify delay against
the range of the cell's tables over every corner of the configuration. The models of the other corners are judged by
``tilk specify`` alone, which ``make check`` runs on the CI sample and ``make signoff`` on the whole library.

Plots
-----

For each timing group, build/plots/CORNER/CELL_RELATED_PIN.svg (for example
sky130_fd_sc_hd__lpflow_isobufsrc_2_SLEEP_X.svg) draws cell_rise, cell_fall, rise_transition and fall_transition
against total_output_net_capacitance, one curve for each index_1 entry of its own table, with a dot at each index
point. The axes are in the library's units (time_unit and capacitive_load_unit), and the rise and fall panels of a
kind share their vertical axis, so the two edges compare by eye. The plots are drawn with the plotters crate from the
written library, so a table that does not read (a missing row, a garbled entry) writes no plot and stops the run.
``tilk plots`` checks that every written library's timing groups have their plot, with one curve for each index_1
entry in each panel, one point for each index_2 entry, and each panel's title and units. It then reads the values
back from the drawing rather than from the writer's scales. The scale of each axis is fitted through at least two of its tick labels, which must
all lie within 1.5 pixels of the fit, and every point of every curve, taken in the order drawn, must lie inside the
plotting area and within 1.5 pixels of its own table entry in load and in value. plotters rounds the points and the
labels to whole pixels, so a correct point can lie a pixel off. A table value beyond the axis, whose point plotters
clips to the edge, fails.

Mapping with Yosys
------------------

``make map`` maps tests/cases/iso_mux.v, a combinational design of 12 input bits (a 4-bit multiplexer forced to 0 while
``sleep`` is high, a ready flag and a clock gated by ``enable``), onto the libraries of each corner of ``CORNERS=`` in
``BUILD=``. The lpflow cells hold no flip-flop, so the design has none. yosys/map.tcl reads every library of the corner
with ``read_liberty -lib``, synthesises the design without ABC, maps it with ``abc -liberty``, and requires at least
one cell and nothing but lpflow cells. It then proves the mapped netlist equal to the RTL: the netlist is flattened
onto the cells' Verilog models from build/verilog/CORNER, whose logic comes from cells/lpflow.toml and not from the
libraries' functions, and ``miter -equiv`` with ``sat -verify -prove-asserts`` must find no difference.
read_verilog stops on the models' ``+=>`` paths unless given ``-specify``, which warns on every delay, so the proof
reads copies of the models without their specify blocks.

ABC refuses a library of fewer than three cell classes, and Yosys 0.69 reads the files of several ``abc -liberty``
options one at a time, so the six one-cell libraries of a corner never load into ABC. ``tilk merge`` therefore writes
them as one library (BUILD/yosys/CORNER/lpflow.lib, named lpflow__CORNER). It checks that their headers and
same-named templates are equal, that every function parses, names only the cell's inputs (ABC would skip such a cell
without a word) and equals the function of cells/lpflow.toml over every input state, and that the cells hold at least
three classes, among them an inverter and a buffer, without which ABC stops with "ABC failed with status B" and no
cell named. The six cells hold four classes: the inverter, the buffer, A and not B (isobufsrc_2, isobufsrc_16 and
inputiso0p_1) and A or not B (inputiso1n_1). ABC places only some cells in a design, so a wrong function of any
cell is caught by this comparison, and one of a cell in the netlist by the proof as well. ABC's default script for
``-liberty`` runs scorr and dretime, which warn on a combinational network, so map.tcl gives a script without them.

yosys/map_log.awk fails the log on any Yosys warning or error and on any ABC line that holds one, on a library line
that reports a skipped cell, and where the proof's SUCCESS line is missing. Two lines of ABC pass by their exact text,
because ABC prints them for every library without AND2, NAND2, OR2 and NOR2 cells and they concern its supergate
mapper, which the &nf mapper of the script does not use:
``Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.`` and ``Some parts of the
supergate-based technology mapper may not work correctly.``

In the ``make signoff`` run of the section The main job, every corner mapped iso_mux.v to 23 cells (5
clkinvkapwr_1, 5 inputiso0p_1 and 13 inputiso1n_1) and proved it equal, in 0.2 to 0.3 s a corner. With the CI
sample's three cells at ss_100C_1v60 and ff_n40C_1v95 (copied from the same libraries) it maps to 10 clkinvkapwr_1 and
18 inputiso1n_1. ABC places no clkbufkapwr_8, isobufsrc_2 or isobufsrc_16 in this design, so their models take no
part in the proof, and their functions are judged by ``tilk merge`` against the cell file. Every library that Yosys
reads here is also read by signoff's liberty check, with Yosys alone. A lost inverter or buffer leaves too few cells
for ABC, so ``make map`` then fails at that corner with ``tilk merge``'s message.

Coupling
--------

A victim net joined to an aggressor by a coupling capacitance Cc and to ground by Cg is seen by a delay calculator as
the grounded load Cg + k Cc. Tilk measures the Miller coupling factor k from ngspice waveforms in the two forms of the
reference document Miller coupling factor, section Definition. theta is the library's output threshold
(output_threshold_pct_rise or _fall over 100) and V is the corner's supply. A falling victim and its aggressor are
mirrored (V - v, V - a) first, so that one path of src/coupling.rs serves both edges, and theta of a falling edge
becomes 1 - output_threshold_pct_fall / 100 there.

==============  ===================================================================================================
factor          definition in Tilk
==============  ===================================================================================================
k_charge        delta(v - a) / delta v over the window from t0 to t_theta, both waveforms read by linear interpolation
                at the two times. A window whose t_theta lies at or before t0, or over which the victim does not move
                towards its crossing, is a miss and never a factor. For an ideal ramp victim t0 is the start of its
                ramp, and the form reduces to 1 - delta a / (theta V).
k_delay         the k at which the same driver, with the aggressor removed and the load Cg + k Cc to ground, has the
                coupled delay, found by bisection in the deck's ``.control`` block
==============  ===================================================================================================

Bisection
~~~~~~~~~

decks/bisection.sp is the bisection, a section of ``.control`` code that a deck includes after its coupled run has set
``coupled``. Each section carries a label in every line that it echoes, so that one deck can hold several (the step
bench's is ``step``). The deck gives it one block of its own (for the step bench decks/miller_step_grounded.sp), which
sets the load from ``kfactor``, runs the transient and sets ``delay``. The bracket starts at [-Cg/Cc, 4], a total load
of zero at its low end. The zero-load run comes first, and a coupled delay at or below its delay gives k = -Cg/Cc,
marked pinned. The high end is then run and doubled, at most three times (8, 16, 32), until its delay reaches the
coupled one. A high end that still falls short after the third doubling is a miss, never a value. The bracket is then
halved as often as ``coupling::halvings`` says for its width: the least count that brings it to 0.002 wide in k, so 12
halvings at x = 0.25 with no doubling and 19 at x = 0.001. Tilk passes the four counts (no doubling to three) into the
deck, so the rule lives in one place. Within the last bracket k is taken where the delay, linear between the bracket's
two runs, meets the coupled delay.

The deck prints the coupled delay and each run's ``kfactor`` and ``delay`` with ``numdgt=15``. Tilk then runs the
same bisection on those numbers (``coupling::replay``): each run must be at the k that the bisection asks for (to 1e-9
of max(1, abs(k))), in order and with none missing or left over, and the outcome (a value, pinned, or a miss) is
Tilk's. A log with an ngspice error line, a missing or garbled line of the section's label or a bisection that did
not end fails. The coupled delay that the deck bisects against is also measured by Tilk on the coupled run's waveform
file, and the two must agree to 1e-6 of the delay (plus 1e-18 s), the seven digits of a ``meas`` result.

Ideal benches
~~~~~~~~~~~~~

Four benches with closed-form answers prove the engine (src/miller.rs). Every bench runs both victim edges, and every
threshold is read from the kit's Liberty of tt_025C_1v80 (50 percent, V = 1.8 V). The step benches' closed forms hold
for thresholds at half the supply only, and Tilk stops on any other.

==================  ================================================================  ====================================
bench               circuit                                                           bound
==================  ================================================================  ====================================
step_opposite       an ideal step of rise time tau/10^4 through R = 1 kOhm into Cg,   k_delay within 0.001 of
                    and Cc to an aggressor stepping the other way at the same time;   1 + ln(1 + x)/(x ln 2)
                    Cg + Cc = 1 pF, so tau = 1 ns; x = Cc/(Cg + Cc) = 0.001, 0.1,
                    0.25, 0.5 and 0.75
step_same           as above, the aggressor stepping the same way                     within 0.001 of 1 + ln(1 - x)/(x ln 2)
                                                                                      below x = 0.5 and of -Cg/Cc from 0.5
ramps_equal         ideal ramps of 100 ps for victim and aggressor through Cc, the    every k_charge within 1e-6 of
                    aggressor's 50 percent crossing from -200 ps to 200 ps of the     1 - delta a/(theta V) from the two
                    victim's in 81 steps, opposite and same direction                 ramps, inside 0 to 2, and both 0 and
                                                                                      2 reached on each victim edge
ramps_unequal       a 100 ps victim ramp and a 40 ps aggressor ramp of the other      k_charge within 1e-6 of 3
                    direction that starts 5 ps after it (offset -25 ps)
==================  ================================================================  ====================================

The plan's bound of the step benches is 0.02. Tilk holds them to 0.001, half the last bracket, which is the resolution
that the bisection claims: the delay of an RC load is linear in k, so the interpolation in the last bracket finds k
from any bracket, and a bisection that never halved would still meet 0.02 here. tests/coupling.rs therefore runs the
bisection on a load that is not linear in k. A bound of 1e-6 on the ramp benches covers the nine digits of the waveform
files. The aggressor's ramp is set with ``alter @vaggressor[pwl]`` from a vector, because a start written through
``$&`` keeps six digits: with ``alterparam``, as in the first form of the deck, the offsets -12.3456789 ps and
7.77777777 ps by hand came out about 1e-6 from their closed forms, and now 5.6e-10 and 3.9e-10. The aggressor of the
ramp benches is a voltage source, so Cc (1 fF) does not change either waveform, and the closed form for each offset
takes the share of the aggressor's ramp that falls inside the window [t0, t0 + theta tr].

At x = 0.001 the coupled and grounded delays differ by about 0.1 percent of tau, and 0.02 in k is 1.4e-5 tau of delay.
The step deck resolves each delay on its own to that, so that k does not rest on errors that cancel between the coupled
and the grounded runs. Its largest time step h is tau/1000 (1 ps). The truncation error of the trapezoidal rule on an
RC decay then adds up to about 6e-8 tau by the crossing, an estimate from (h/tau)^3/12 a step. ``meas`` interpolates
the crossing linearly between time points, which costs at most h^2/(8 tau), about 1.3e-7 tau. ngspice keeps a ``meas``
result to seven digits, 1e-16 s or 1e-7 tau here. The coupled delay at x = 0.001 came out 4.8e-7 tau below the closed
form tau ln(2(1 + x)), and the grounded delay at the high end of the last bracket 5.3e-7 tau below R (Cg + k Cc) ln 2.
The same deck with the largest step raised to 10, 30 and 100 ps put the coupled delay 2.6e-6, -3.2e-5 and 6.7e-4 tau
off and the grounded one alike, and k came out 5.1e-5, -1.7e-4 and 3.5e-4 from the closed form (run by hand on the deck
of commit 1734d7d with the step edited): on an RC load the two runs' errors nearly cancel, and the bench's k alone
would not show a coarse step. The deck sets the grounded capacitor with ``alter cg = total`` from the vector: a value
written through ``$&total`` keeps six digits, and in the first run of the bench that rounding alone moved k at x =
0.001 by 0.003. Both delays are measured from the input's 50 percent crossing, so the step's own rise time of 1e-4 tau
enters the coupled and the grounded runs alike.

``tilk miller benches`` (``make miller``, a stage of ``make check`` and part of ``make signoff``) runs the four
benches in 26 decks, writes every point to build/miller/benches.csv and prints each measured k beside its closed form.
Its status is 1 when a bench misses and signoff/pending has no row own:miller_BENCH for it, or has such a row for a
bench that passes. Any single point runs by hand: ``tilk miller step --x X --aggressor opposite|same [--victim
rise|fall]`` prints k_delay with its bracket and runs, and ``tilk miller ramps --victim-ramp 100p --aggressor-ramp 40p
--offset -25p --aggressor opposite`` prints k_charge with its closed form and the range that the reference gives for
any offset (1 - min(tv/ta, 1/theta) to 1 + min(tv/ta, 1/theta)).

The run of ``tilk miller benches`` at commit 3213b12 on this machine (0.7 s on eight workers) gave these values, equal
on both victim edges and to every digit of build/miller/benches.csv to the run at commit 1734d7d:

=====  ==================  =========  ==================  ==========  ======
x      step_opposite       closed     step_same           closed      runs
=====  ==================  =========  ==================  ==========  ======
0.001  2.44202             2.44197    -0.44333            -0.44342    21
0.1    2.37503             2.37504    -0.52003            -0.52003    15
0.25   2.28771             2.28771    -0.66015            -0.66015    14
0.5    2.16993             2.16993    -0.99986            -1          14
0.75   2.07647             2.07647    -0.33330            -0.33333    14
=====  ==================  =========  ==================  ==========  ======

The largest deviations were 5.1e-5 (step_opposite), 1.4e-4 (step_same), 1.1e-15 (ramps_equal, whose k ran from 0 to
2 on each edge) and 0 (ramps_unequal, 3.000000 on both edges). The same-direction step is not marked pinned at x =
0.5 and 0.75: with a step of finite rise time the victim crosses theta V late in the aggressor's step, after the
input's own 50 percent crossing (by about 1.7e-5 tau at x = 0.75), so the coupled delay lies just above the zero-load
delay of 0, and the bisection finds k 3e-5 to 1.4e-4 above -Cg/Cc. The pinned outcome is exercised by
tests/coupling.rs instead.

Victim nets
~~~~~~~~~~~

Each cell drives a victim net through its data arc (A to Y or A to X) under that arc's side state, so that the isolation
cells are measured as they pass data (SLEEP low for isobufsrc_2, isobufsrc_16 and inputiso0p_1, SLEEP_B high for
inputiso1n_1). src/victim.rs builds the configurations of a cell and corner from the kit grid of the arc and edge:

==============================  ==========================================================================================
quantity                        values
==============================  ==========================================================================================
total net capacitance Cg + Cc   the fifth load index of the kit grid
x = Cc/(Cg + Cc)                0.1, 0.25 and 0.5
driver input transition         the second and the fifth slew index of the kit grid, driven with the kit's
                                normalized_driver_waveform as in the cell decks
aggressor                       an ideal full-swing ramp whose transition between the slew thresholds (20 and 80 percent)
                                equals the victim's uncoupled output transition, or a quarter of it (share 1 or 0.25)
victim edge                     rising and falling
==============================  ==========================================================================================

A configuration is named EDGE_xX_sSLEW_aSHARE (rise_x0.25_s2_a0.25 is a rising victim at x = 0.25 with the second input
transition and the quarter-speed aggressor), and runs in one deck, decks/victim.sp, so the models load once. The deck
first makes the uncoupled run, with the aggressor quiet, so that Cc acts as a grounded capacitor. From it come the input's
crossing, the victim's 50 percent crossing, t0 (the victim 1 percent of V from its rail), its transition and the time at
which it has settled within 1 percent of V of the other rail. The stop is doubled, at most six times, until the victim has
settled, and so is the stop of every later run. The offset of a run is the aggressor's 50 percent crossing minus the
victim's in the uncoupled run. Tv and Ta are the full-swing times of the victim's uncoupled transition and of the
aggressor ramp (each transition over 0.6). When the earliest aggressor of the range would start less than 10 ps after time
zero, the deck moves the input later by the difference and makes the uncoupled run again.

Two searches follow, each from decks/victim_search.sp. The setup search takes the aggressor in the opposite direction and
the largest delay to the victim's last crossing of theta V. The hold search takes it in the same direction and the
smallest delay to the first crossing. A return of the victim counts as a crossing only when it goes back more than a noise
margin of 5 percent of V below theta V, and each search records its number of crossings and the largest excursion back
below theta V after the first crossing. A search runs 11 offsets evenly from -(Tv + Ta) to Tv + Ta and then 8
golden-section runs between the two neighbours of the coarse extreme, and keeps the best of all 19 runs. An extreme at an
end of the coarse range is a miss and never a value. The coupled delay of each search's extreme then goes to the
bisection of the section Bisection, on the same driver with the aggressor removed and the load Cg + k Cc
(decks/victim_grounded.sp). A configuration thus takes one or two uncoupled runs, 38 coupled runs and two bisections of
12 to 19 runs.

The deck finds the crossings with ``meas`` and vector arithmetic in ``.control``, and writes every run's waveform. Tilk
measures each one again (``coupling::margin_crossings``): the input's crossing, the first and last crossings and their
count, the excursion, and the delay to the crossing that the search uses. These must equal the deck's to 1e-6 of the
time and of V. It also reads each run's aggressor: at its rail at time zero (so its ramp did not begin before the run),
one 50 percent crossing in the search's direction at the victim's uncoupled 50 percent crossing plus the offset, and its
transition equal to the share of the victim's. Tilk then replays both searches and both bisections on the deck's numbers
(``coupling::replay_search`` and ``coupling::replay``). A deck that ngspice cannot run, an uncoupled or coupled run that
does not settle, an extreme at an end of the range and a bisection that is not bracketed are misses of that
configuration. A log or waveform that disagrees with Tilk's measure is no miss: it fails the run, and no pending row can
stand for it. k_charge is taken from the
extreme run's waveform over t0 of the uncoupled run to the crossing used (the last for setup, the first for hold). The
coupled transition is the time between the slew thresholds at the crossing used: for the last crossing the last upper one
and the last lower one before it, for the first the first lower one and the first upper one after it. Note that when a
setup extreme returns past the margin without going back below the lower threshold, its transition spans the whole noise
event: 330.6 ps for clkinvkapwr_1 fall_x0.5_s2_a0.25 in the CI sample, against an uncoupled transition of 182.5 ps
(four times the aggressor's 45.6 ps).

Two properties of the definitions are worth knowing. The margin applies to returns only, so the first crossing of a hold
search counts however little the victim passes theta V before it falls back; every hold search of the main job's run
had a single crossing, so no factor rests on such a glitch. And with the fifth input transition the ends of the offset
range are not quiet: at the range's left end the hold delay of clkinvkapwr_1 rise_x0.5_s5_a0.25 is 167 ps against 254
ps uncoupled, so at a slower corner the hold extreme could lie at the end, which is then a miss.

====================================  ===============================================================================
file                                  content
====================================  ===============================================================================
build/miller/CORNER/CELL.csv          a row a search: configuration, edge, x, input transition, aggressor transition
                                      and direction, the search, offset found, coupled delay and transition, uncoupled
                                      delay, k_delay with its pinned mark, k_charge, crossings, largest excursion (V),
                                      runs, miss
build/miller/CORNER/CELL_runs.csv     the offset and coupled delay of every run of every search
build/miller/misses.csv               every miss with its cell, corner, configuration, search and reason
build/plots/CORNER/CELL_coupling.svg  the coupled delay against the offset for every search of the cell, in four panels
                                      (rise and fall, setup and hold), each configuration's uncoupled delay dashed
====================================  ===============================================================================

After writing each coupling plot, ``tilk victims`` reads it back (``plot::check_coupling``): the curves of each panel,
every drawn point within 1.5 pixels of its run on the scales fitted through the tick labels, and each dashed
uncoupled delay. ``tilk victims --margin SHARE`` runs a margin study into build/miller/margin_SHARE and
build/plots/margin_SHARE, so that it never takes the place of the k tables, and refuses ``--pending``.

``tilk victims`` (``make victims``, part of ``make``) also prints each search's factors and, for each cell and corner,
its largest setup k_delay and smallest hold k_delay. These are report figures and are never applied to a net, since k
depends on x, the slews and the load. A miss without its row own:victim:CELL/CORNER/CONFIGURATION/SEARCH on
signoff/pending sets status 1, and so does a row of a configuration that ran and met.

The run of ``make victims`` at commit cec38b9 on this machine's eight workers measured all six cells at the three
corners, 432 configurations and 864 searches, in 4 min 58 s (2296 s of CPU time). No search missed, 70 searches saw a
noise event (a second crossing), and four hold factors were pinned at -Cg/Cc. The largest setup and smallest hold
k_delay of each cell and corner:

==============  ===================  ========  =====================  ========  =====================
corner          cell                 setup k   at                     hold k    at
==============  ===================  ========  =====================  ========  =====================
tt_025C_1v80    clkinvkapwr_1        3.359     rise_x0.5_s2_a0.25     -1.046    rise_x0.1_s5_a0.25
tt_025C_1v80    clkbufkapwr_8        3.327     rise_x0.5_s2_a0.25     -1.042    rise_x0.1_s5_a0.25
tt_025C_1v80    isobufsrc_2          3.256     fall_x0.5_s2_a0.25     -1.086    fall_x0.1_s2_a0.25
tt_025C_1v80    isobufsrc_16         3.353     fall_x0.25_s2_a0.25    -1.223    fall_x0.1_s5_a0.25
tt_025C_1v80    inputiso1n_1         3.359     rise_x0.5_s2_a0.25     -1.060    fall_x0.1_s2_a0.25
tt_025C_1v80    inputiso0p_1         3.360     rise_x0.5_s2_a0.25     -1.038    fall_x0.1_s2_a0.25
ss_100C_1v60    clkinvkapwr_1        3.325     rise_x0.5_s2_a0.25     -1.042    rise_x0.1_s5_a0.25
ss_100C_1v60    clkbufkapwr_8        3.312     rise_x0.5_s5_a0.25     -1.042    rise_x0.1_s5_a0.25
ss_100C_1v60    isobufsrc_2          3.229     fall_x0.5_s2_a0.25     -1.062    fall_x0.1_s5_a0.25
ss_100C_1v60    isobufsrc_16         3.281     fall_x0.5_s5_a0.25     -1.152    fall_x0.1_s5_a0.25
ss_100C_1v60    inputiso1n_1         3.323     rise_x0.5_s2_a0.25     -1.045    fall_x0.1_s2_a0.25
ss_100C_1v60    inputiso0p_1         3.323     rise_x0.5_s2_a0.25     -1.031    fall_x0.1_s2_a0.25
ff_n40C_1v95    clkinvkapwr_1        3.400     rise_x0.5_s2_a0.25     -1.070    rise_x0.1_s5_a0.25
ff_n40C_1v95    clkbufkapwr_8        3.375     rise_x0.5_s5_a0.25     -1.083    fall_x0.1_s5_a0.25
ff_n40C_1v95    isobufsrc_2          3.286     fall_x0.5_s5_a0.25     -1.117    fall_x0.1_s5_a0.25
ff_n40C_1v95    isobufsrc_16         3.457     fall_x0.25_s5_a0.25    -1.300    fall_x0.1_s5_a0.25
ff_n40C_1v95    inputiso1n_1         3.393     rise_x0.5_s2_a0.25     -1.071    fall_x0.1_s5_a0.25
ff_n40C_1v95    inputiso0p_1         3.393     rise_x0.5_s2_a0.25     -1.052    fall_x0.1_s5_a0.25
==============  ===================  ========  =====================  ========  =====================

The pinned factors are the hold searches of isobufsrc_16 at x = 0.5 with a falling victim and the quarter-speed
aggressor, at tt_025C_1v80 and ff_n40C_1v95 and both input transitions. There the coupled delay (91 to 226 ps) lies below
the cell's own delay at zero external load, so no grounded load reproduces it. Over all cells and corners the factors fall
into these ranges (the same run):

======  ==============  ======  ================  ================
search  aggressor       x       k_delay           k_charge
======  ==============  ======  ================  ================
setup   full speed      0.1     2.07 to 2.91      1.90 to 2.77
setup   full speed      0.25    2.23 to 2.92      2.00 to 2.88
setup   full speed      0.5     2.64 to 2.97      2.25 to 3.04
setup   quarter speed   0.1     3.02 to 3.41      3.03 to 3.04
setup   quarter speed   0.25    3.06 to 3.46      3.03 to 3.04
setup   quarter speed   0.5     3.11 to 3.46      3.03 to 3.04
hold    full speed      0.1     -0.90 to 0.08     -0.65 to 0.22
hold    full speed      0.25    -0.88 to 0.17     -0.59 to 0.30
hold    full speed      0.5     -0.74 to 0.29     -0.50 to 0.40
hold    quarter speed   0.1     -1.30 to -0.96    -1.04 to -1.03
hold    quarter speed   0.25    -1.23 to -0.92    -1.04 to -0.81
hold    quarter speed   0.5     -1.00 to -0.51    -1.04 to -0.25
======  ==============  ======  ================  ================

Flows that fold coupling by hand take k = 2 for setup and k = 0 for hold. No setup search of this run came out at or
below 2 (the least is 2.07), and with the quarter-speed aggressor every one lies above 3, so k = 2 leaves about one Cc
of load out of a setup check. With the quarter-speed aggressor every hold factor lies below -0.5 and most near -1, so
k = 0 keeps about one Cc too much in a hold check. Neither is a bound here. The charge-based factor of a quarter-speed
aggressor sits near 3.04 and -1.04, the reference's limits of 1 plus or minus 1/theta for an aggressor that finishes
inside the window, while the delay-based factor spreads over the cells, since the driver responds to the coupled
waveform.

The CI sample (section The CI sample) measures 14 configurations at tt_025C_1v80. ``make victim-sample`` at commit cec38b9
gave these factors (14 s on eight workers):

===============  ===================  =======  ========  =======  ========  =================
cell             configuration        setup    setup     hold     hold      setup crossings,
                                      k_delay  k_charge  k_delay  k_charge  excursion
===============  ===================  =======  ========  =======  ========  =================
clkinvkapwr_1    rise_x0.25_s2_a0.25  3.205    3.041     -0.980   -0.828    1
clkinvkapwr_1    fall_x0.25_s2_a0.25  3.118    3.041     -0.985   -0.913    1
clkinvkapwr_1    rise_x0.5_s2_a0.25   3.359    3.041     -0.771   -0.250    2, 97 mV
clkinvkapwr_1    fall_x0.5_s2_a0.25   3.187    3.041     -0.778   -0.329    2, 99 mV
clkbufkapwr_8    rise_x0.25_s2_a0.25  3.207    3.041     -0.971   -1.041    1
clkbufkapwr_8    fall_x0.25_s2_a0.25  3.148    3.041     -0.979   -1.041    1
isobufsrc_2      rise_x0.25_s2_a0.25  3.110    3.041     -0.957   -0.904    1
isobufsrc_2      fall_x0.25_s2_a0.25  3.217    3.041     -1.022   -1.040    1
isobufsrc_16     rise_x0.25_s2_a0.25  3.064    3.041     -0.919   -1.032    1
isobufsrc_16     fall_x0.25_s2_a0.25  3.353    3.041     -1.147   -1.038    1
inputiso1n_1     rise_x0.25_s2_a0.25  3.207    3.041     -0.972   -0.824    1
inputiso1n_1     fall_x0.25_s2_a0.25  3.173    3.041     -1.014   -1.036    1
inputiso0p_1     rise_x0.25_s2_a0.25  3.207    3.041     -0.971   -0.858    1
inputiso0p_1     fall_x0.25_s2_a0.25  3.135    3.041     -0.998   -1.041    1
===============  ===================  =======  ========  =======  ========  =================

The setup extreme of clkinvkapwr_1 at x = 0.5 with the quarter-speed aggressor lies where the victim's return just
passes the margin (97 and 99 mV against 90 mV), so that factor depends on the margin. ``tilk victims --margin`` at
commit cec38b9 on its x = 0.5 configurations at tt_025C_1v80 gave these setup factors:

=====================  =================  =================  =================
configuration          margin 3 percent   margin 5 percent   margin 10 percent
=====================  =================  =================  =================
rise_x0.5_s2_a0.25     3.423 (54 mV)      3.359 (97 mV)      3.250 (192 mV)
fall_x0.5_s2_a0.25     3.214 (58 mV)      3.187 (99 mV)      3.143 (186 mV)
rise_x0.5_s5_a0.25     3.378 (62 mV)      3.327 (100 mV)     3.233 (189 mV)
fall_x0.5_s5_a0.25     3.195 (60 mV)      3.169 (106 mV)     3.129 (188 mV)
rise_x0.5_s2_a1        2.898              2.898              2.898
fall_x0.5_s2_a1        2.970              2.970              2.970
rise_x0.5_s5_a1        2.938              2.938              2.938
fall_x0.5_s5_a1        2.961              2.961              2.961
=====================  =================  =================  =================

The excursion at the extreme (in parentheses) follows the margin: the search finds the offset at which the return only
just counts, so each margin moves the extreme to its own edge. A wider margin moves it to an earlier offset and lowers
k, by 0.07 to 0.17 from 3 to 10 percent. With the full-speed aggressor no return reaches any of the margins, and the
factor does not change.

Path design
~~~~~~~~~~~

tests/cases/lpflow_path.v is a gate-level netlist of the six cells. The clock branch runs from clk_in through
clkbufkapwr_8 (u_ckbuf, net n_ck) and clkinvkapwr_1 (u_ckinv, net n_ckb), on through inputiso1n_1 (u_iso1n, net n_d1,
SLEEP_B from sleep_b) and inputiso0p_1 (u_iso0p, SLEEP from sleep) to d_out. The second branch runs from a_in through
isobufsrc_2 (u_isobuf, net n_iso) and isobufsrc_16 (u_isobig), both slept by iso_sleep, to iso_out. The checked path of
the next issue runs from clk_in to d_out: four stages, three coupled nets, and no isobufsrc_16. tests/cases/lpflow_path.sdc
gives the primary inputs' transition (the kit's second slew index, 23.05 ps), 5 fF on each output, and the side states
(sleep_b high, sleep and iso_sleep low). tests/cases/lpflow_path.nets.toml gives each internal net:

=======  =========  ==========  ====  ==========  ===========
net      Cg (fF)    Cc (fF)     x     aggressor   share
=======  =========  ==========  ====  ==========  ===========
n_ck     18         2           0.1   agg_ck      1
n_ckb    9          3           0.25  agg_ckb     0.25
n_d1     6          6           0.5   agg_d1      0.25
n_iso    14         6           0.3   agg_iso     1
=======  =========  ==========  ====  ==========  ===========

``tilk design`` (``make design``, part of ``make``) reads the three files (src/design/netlist.rs, nets.rs and sdc.rs),
and stops with the file and line, writing no view, on a net that the netlist lacks, an internal net missing from the
nets file, a capacitance at or below zero, an aggressor that is no input port or an instance whose cell has no written
library at the corner. With the cell file it also refuses a pin that the cell lacks or an instance that leaves one
open, a net with two drivers, a side input whose case analysis is not the data arc's side state, an aggressor that an
instance reads or two nets share, and a checked path that does not run from its start to its end through data pins, is
shorter than three stages or two coupled nets, or passes isobufsrc_16. It then measures each internal net as its own
victim with the engine of the section Victim nets, in path order (src/design/victims.rs). The load is Cg plus the
receivers' pin capacitance Cpin from the written libraries, so k can reach -(Cg + Cpin)/Cc. The driver's input
transition is the primary inputs' for the first stage. Further on it is the transition measured on the upstream net, on
the edge that causes the stage's output edge: the upstream setup search's coupled transition for the setup search, the
hold search's for the hold search, and the uncoupled one for the typical run. Each net and edge thus takes three decks,
one a search at its own input transition and one for the uncoupled run alone. A miss stops the corner's SDF and folded
SPEF, with the net named, and stands on signoff/pending as own:design:CORNER/NET/EDGE/SEARCH; a net downstream of a
miss is a miss of its own, and the coupled SPEF, nets.csv and build/design/CORNER/misses.csv are written whatever
misses. nets.csv holds a row a net, edge and search with the k tables' columns, and a typ row with the typical run's
input transition, uncoupled delay and transition.

src/design/spef.rs writes three SPEF files (IEEE 1481) for each corner. lpflow_path.spef holds each net's Cg at its
driver pin and Cc to its aggressor port, with 1 mOhm from the driver to each receiver so that the net is connected;
OpenSTA adds the pins from the libraries and grounds the coupling by default. lpflow_path.min.spef and .max.spef fold
the coupling to ground with the pins included, Cg + Cpin + k Cc, and are read with ``read_spef -pin_cap_included``. The
max file takes the larger of the net's two edges' setup factors, the min file the smaller of its two hold factors. Note
that where a folded value lies below the pins' own capacitance, OpenSTA keeps the library's pin capacitance and floors
the wire at zero, so it sees more load than the file gives. A net whose min fold lies below its pins therefore stands
as a miss (own:design:CORNER/NET/min_fold), and the min file is not written. Every min fold of this design lies above
its net's pins; the closest is n_d1, folded to 1.32 to 1.44 fF at the three corners against 0.96 fF of pin capacitance
at tt_025C_1v80. Tilk takes Cpin from each pin's capacitance, while OpenSTA takes off the rise or fall capacitance of
the edge. src/design/sdf.rs writes lpflow_path.sdf (SDF 3.0, times in ns to 0.01 ps) with an IOPATH for each arc of
each instance. Each rise and fall triple is the stage's delay looked up with Tilk's table interpolation in the written
library at the loads Cg + Cpin + k Cc for k = the net's hold factor, 1 and its setup factor of that output edge, and at
the input transitions above. Where k is pinned, the triple carries the measured coupled delay. The side inputs' arcs
(SLEEP, SLEEP_B) take the primary inputs' transition and the net's factors of the data arc, which case analysis turns
off in every OpenSTA run, and the stages that drive an output port take its load from the SDC. The minimum column takes
the upstream hold search's transition, which can be the slower one, so a triple can come out of order; ``tilk design``
prints each such triple (u_isobig A to X fall at every corner, 138.14 : 136.82 : 137.78 ps at tt_025C_1v80).

``make design-reads`` runs OpenSTA on each view in a run of its own (sta/path_design.tcl: the corner's libraries, the
netlist, the SDC, then the coupled SPEF, the SDF, or a folded SPEF) and compares its output with sta/path_design.ok, so
that any warning fails, and prints the longest and shortest path. A view is missing only where misses.csv explains it.
Yosys then reads the netlist with the corner's libraries (``read_liberty -lib``, ``hierarchy -check``), and a warning
or error in its log fails. tests/design.rs holds a hand lookup of u_ckinv's IOPATH from the four written table entries
around each point (both edges, hold, typical and setup columns, 0.1 ps), a hand calculation of the folded capacitance
of a net whose rising setup factor is the larger, of one where it is the falling one, and of one whose hold factor lies
below -Cg/Cc, the coupled SPEF against the nets file, the inputs that disagree, and bad input that leaves no view
behind. The sdf_swap fault of signoff/ci.toml and tilk.toml swaps the setup and hold factors in the triple, which the
hand lookup catches.

The run of ``make`` at commit 558bb19 on eight workers (7 min 23 s for the characterisation, the victims and the design)
measured every net at the three corners with no miss, in 571, 571 and 569 ngspice runs (8 s a corner). Its factors
(setup / hold k_delay):

=====  =====  ===============  ===============  ===============
net    edge   tt_025C_1v80     ss_100C_1v60     ff_n40C_1v95
=====  =====  ===============  ===============  ===============
n_ck   rise   2.638 / -0.531   2.732 / -0.664   2.486 / -0.350
n_ck   fall   2.679 / -0.617   2.689 / -0.635   2.637 / -0.578
n_ckb  rise   3.189 / -0.973   3.170 / -0.980   3.213 / -0.968
n_ckb  fall   3.097 / -0.955   3.110 / -0.955   3.111 / -0.957
n_d1   rise   3.291 / -0.766   3.260 / -0.817   3.328 / -0.702
n_d1   fall   3.233 / -0.928   3.227 / -0.930   3.268 / -0.929
n_iso  rise   2.264 / 0.115    2.337 / 0.073    2.196 / 0.158
n_iso  fall   2.841 / -0.718   2.848 / -0.738   2.814 / -0.679
=====  =====  ===============  ===============  ===============

OpenSTA's longest path runs from clk_in to d_out and its shortest from a_in to iso_out in every view (ns, ``make
design-reads`` in the same run):

============  ==============  ================  ================  =================  ==============
corner        path            coupled SPEF      SDF               min folded SPEF    max folded SPEF
============  ==============  ================  ================  =================  ==============
tt_025C_1v80  longest         0.5860            0.7068            0.4491             0.7189
tt_025C_1v80  shortest        0.3174            0.3052            0.2879             0.3493
ss_100C_1v60  longest         0.9684            1.1645            0.7418             1.1836
ss_100C_1v60  shortest        0.4893            0.4698            0.4408             0.5386
ff_n40C_1v95  longest         0.4084            0.5263            0.3143             0.5298
ff_n40C_1v95  shortest        0.2374            0.2285            0.2177             0.2582
============  ==============  ================  ================  =================  ==============

The coupled SPEF grounds each coupling at k = 1, so its totals lie between the folded ones. The SDF's longest path
uses each stage's setup factor and the setup transitions from upstream and lies within 2 percent of the max folded
SPEF, which takes the larger factor of the two edges on every stage. Whether these totals bound the transistor-level
path is the next issue's check.

Failure handling
----------------

A point whose measurement fails (no crossing, an output that never settles, ngspice's own error, a guard that trips)
has no value. Tilk never fills it with a default, an extrapolation or a retry under looser options. The cell is lost at
that corner: its earlier library is deleted, each failed deck is written to build/misses.csv with the cell, corner,
arc, point, deck and ngspice's message, and the other cells go on.

=======  =======================================================================================
status   meaning
=======  =======================================================================================
0        every requested library was written with every arc
3        cells were lost (build/misses.csv) or arcs left out (build/refined.csv)
2        Tilk could not run: a missing kit file or tool, a garbled cell file, header or template
=======  =======================================================================================

``make characterize`` and ``make sample`` go on after status 3 and stop on any other failure. signoff then fails every
lost cell that signoff/pending does not name. A row written before the cell was built would also keep a lost cell
open, so after signoff, whatever it says, ``tilk pending signoff/pending build/misses.csv build/refined.csv CONFIG...``
judges the list against the build and the configurations that judge it. It fails

* every cell lost in the build without a row NAME:liberty:CELL/CORNER/present whose reason begins with ``lost:``, for
  each configuration that judges that cell at that corner, and a lost cell that no configuration judges;
* every arc left out without a row own:arc:CELL/CORNER/RELATED-PIN whose reason begins with ``miss:``;
* every own:arc row under which this build left nothing out, where the build characterised that cell at that corner
  (a lost cell included), and every own:arc row that does not parse;
* every row of signoff's arcs or reference check, under any key whose name and check match a configuration's name and
  the check with ``*``, and every own accuracy row (own:paths, own:unseen, own:kit_median) whose reason does not begin
  with ``not built:``.

An own:arc row of a cell and corner that the build did not characterise (a corner of the main job, in CI) is printed as
not judged, and the main job's run judges it.

``make sta`` runs each OpenSTA test on the libraries written at each corner of ``CORNERS`` and compares its output
with the lines of ``sta/NAME.ok`` for those cells. The lines of a cell without a library at that corner are left out
with a message naming it, and the step fails when no library was written at a corner at all.

A lost cell with a committed sample under liberty/ (clkinvkapwr_1, clkbufkapwr_8 and isobufsrc_2) also fails
signoff's rebuilt check, so a run that loses one of these ends SIGNOFF FAIL even with its ``lost:`` row.

Run time
--------

Workers take decks from one queue, the costliest first, so that no long deck starts last. A deck's cost is its number
of points times its cell's measured seconds a point at that corner, or, before any deck of the corner has run, its
cell's count of devices. Each ngspice process runs on one thread. The corners run at once, each through its base
decks, two refinement passes and the places still flagged, and take their decks from the same set of worker slots, so
that the workers that one corner leaves idle at the end of a stage run another corner's decks.

A cell's deck for a stage is split only where it would hold more than its corner's share of the stage: the stage's
points at that corner over the workers that one corner can count on, the workers over the corners of the run and at
least one (``plan::most_points``). A capacitance, leakage or input power point counts as one, and so does each state
or edge. A cell past the share gets an even part, its points over the number of times that the share goes into them,
and takes its pieces whole and in order into parts that hold at most that even part (or one piece that is larger), so
it can take a part or two more than that number. A sweep is never cut, because its points take their first tail and time step from the
points before them, so a sweep cut in two would measure otherwise than whole. With 8 workers and 3 corners the share is
the stage's points over 8/3, and with 2 workers and 3 corners it is the whole stage, so CI never splits a deck.
Splitting counts points and never seconds, so it does not change from run to run. Every corner
has its own run folders (build/run/CORNER/workerN). Running the corners at once changes no result: the libraries of
clkinvkapwr_1 and clkbufkapwr_8 at the three corners from ``tilk characterize --workers 6`` with the corners at once
equal, line for line after the header, those of a run of commit 805e676, whose corners ran one after the other.

The main job
~~~~~~~~~~~~

The whole library is the main job's: ``make`` characterises the six cells at the three corners, and ``make signoff``
then runs ``signoff run signoff/tilk.toml`` whole, ``tilk pending``, ``tilk histograms``, the OpenSTA tests at every
corner and ``tilk pin-energy`` on inputiso0p_1 A at tt_025C_1v80. Its last run on this machine's 8 cores was ``make``
at commit c659349, with the default of one worker a core, and ``make signoff`` at commit aaa0543 on the same libraries
(the commit between them regenerates the committed sample of isobufsrc_2 from them). Each row below adds up build/runs.csv of that run.

=============  ==============  ======  ======  =====  ==============  ==========
cell           corner          points  reruns  decks  deck time (s)   s a point
=============  ==============  ======  ======  =====  ==============  ==========
clkinvkapwr_1  tt_025C_1v80    628     3       3      25.5            0.041
clkinvkapwr_1  ss_100C_1v60    878     6       3      38.3            0.044
clkinvkapwr_1  ff_n40C_1v95    718     2       4      28.7            0.040
clkbufkapwr_8  tt_025C_1v80    288     8       4      30.3            0.105
clkbufkapwr_8  ss_100C_1v60    490     9       3      65.8            0.134
clkbufkapwr_8  ff_n40C_1v95    438     7       4      47.1            0.108
isobufsrc_2    tt_025C_1v80    803     34      3      90.8            0.113
isobufsrc_2    ss_100C_1v60    1135    43      4      143.4           0.126
isobufsrc_2    ff_n40C_1v95    981     25      4      109.1           0.111
isobufsrc_16   tt_025C_1v80    1053    15      4      142.0           0.135
isobufsrc_16   ss_100C_1v60    1603    25      4      219.3           0.137
isobufsrc_16   ff_n40C_1v95    1129    12      5      156.2           0.138
inputiso1n_1   tt_025C_1v80    586     16      4      62.6            0.107
inputiso1n_1   ss_100C_1v60    701     27      4      91.9            0.131
inputiso1n_1   ff_n40C_1v95    669     15      4      76.7            0.115
inputiso0p_1   tt_025C_1v80    560     15      4      61.5            0.110
inputiso0p_1   ss_100C_1v60    769     18      3      99.2            0.129
inputiso0p_1   ff_n40C_1v95    725     14      4      86.5            0.119
=============  ==============  ======  ======  =====  ==============  ==========

Deck time is the sum of build/runs.csv's seconds, which include each deck's model load and reruns, the transients
run again with a doubled tail or window. ``make`` took 4 min 19 s, its 68 decks held 14154 points, and its ngspice
processes took 1564.1 s of CPU time against 12.7 s for Tilk itself (0.81 percent, from the line that Tilk prints at
the end). The refinement passes cost more than the base decks at every corner, because a new index point adds a whole
row or column. The five committed samples under liberty/ were copied from this run's libraries.

``make signoff`` took 1 min 12 s and ended ``SIGNOFF PASS tilk: 7 passed``: rebuilt 5 of 5, liberty 66 of 66, logic 18 of
18, reference 3 of 3, arcs 371 of 371 and faults 1 of 1. Its kit medians are those of the section Comparison with the
kit.

The main job was run again for the Verilog models, the plots and the mapping. ``make`` at commit 5588204, whose writer
adds the templates of each table shape, ran the same 68 decks and 14154 points with the same reruns, beside builds of
other work on the same cores (1954.6 s of deck time, 1621.8 s of ngspice CPU time, 5 min 45 s), and its five
libraries with committed samples equal those of c659349 in every entry (``tilk compare``). ``tilk views`` then wrote
the 18 models and 30 plots from its libraries, and again at commit d4a2784 after the design review. ``make signoff``
at d4a2784 on them took 1 min 11 s and ended ``SIGNOFF PASS tilk: 7 passed``: rebuilt 6 of 6 (the Verilog sample with
the five Liberty samples), liberty 72 of 72 (with the six cells' specify items), logic 36 of 36 (the libraries'
functions and the models), reference 3 of 3, arcs 371 of 371 and faults 1 of 1, with the same kit medians. ``tilk
specify`` passed on 60 path edges and 84 cases of a supply off, ``tilk plots`` on 30 plots, and ``make map`` at each
corner. The OpenSTA, Icarus, plot and Yosys checks took 3 s together. The item of signoff's arcs check furthest from ngspice, for each cell and corner (build/histograms/tilk/arcs.csv,
against the end of ngspice's span nearest the table), is the same as in the run of commit 908498f before the cell
decks:

=============  ================================================  ============================================  ===============================================
cell           tt_025C_1v80                                      ss_100C_1v60                                  ff_n40C_1v95
=============  ================================================  ============================================  ===============================================
clkinvkapwr_1  -1.156 % (-0.28 ps), slew A-Y rise, between       -0.886 % (-0.68 ps), slew A-Y rise, between   -0.887 % (-2.60 ps), slew A-Y rise, between
clkbufkapwr_8  -0.608 % (-0.12 ps), slew A-X rise, between       -1.037 % (-1.40 ps), slew A-X rise, between   +2.547 % (+2.91 ps), slew A-X rise
isobufsrc_2    -0.657 % (-0.73 ps), delay A-X rise, between      +1.729 % (+1.25 ps), delay SLEEP-X fall       -9.849 % (-0.16 ps), delay SLEEP-X fall
isobufsrc_16   -0.518 % (-0.51 ps), slew SLEEP-X fall            -0.915 % (-1.86 ps), delay A-X rise, between  +2.033 % (+2.24 ps), slew SLEEP-X rise, between
inputiso1n_1   -0.734 % (-0.24 ps), slew A-X fall, between       +1.536 % (+0.85 ps), slew A-X fall, between   +2.714 % (+0.59 ps), slew A-X rise, between
inputiso0p_1   -0.964 % (-3.67 ps), delay SLEEP-X rise, between  -0.879 % (-1.79 ps), delay A-X rise, between  +2.393 % (+4.64 ps), slew SLEEP-X rise, between
=============  ================================================  ============================================  ===============================================

Every item lies inside signoff's bound of 5 percent or 2 ps, whichever is larger: the largest percentages sit on
small values (isobufsrc_2 SLEEP to X falling at ff_n40C_1v95 is 0.16 ps off a delay of 1.6 ps) and the largest times on
large ones (inputiso0p_1 at ff_n40C_1v95, 4.64 ps on 194 ps).

The per-point speed of this virtual machine changes from run to run by up to a factor of two, so figures from
different runs compare only roughly. Three changes were each measured on decks written by ``tilk decks`` and run in
ngspice outside Tilk, against the earlier form: parallel fingers merged into one instance (isobufsrc_16 A to X falling
at ss_100C_1v60, 4 of its rows, 42 s of CPU time against 365 s, the same 82070 time points), the first tail taken from
the row above and kept past the input ramp (isobufsrc_2 at tt_025C_1v80, A to X falling 20.8 s against 37.2 s and
SLEEP to X falling 23.6 s against 47.0 s), and the step of one twentieth (see Decks). For the whole set, ss_100C_1v60
and ff_n40C_1v95 took 10062 s of ngspice CPU time before these changes (``tilk characterize --workers 8``, with single
decks running beside it), and all three corners 5610 s after them.

Cell decks before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three runs of the six cells at the three corners (``tilk characterize --workers 8``) were made one after the other on
this machine between 21:10 and 21:47 of one evening: commit 1320077 with one deck for each sweep, capacitance, leakage
and input power piece; commit 0ea1372 with one deck a cell, corner and stage; and ``make`` at commit f5d51e5, which
adds the MOSFET model block and the input power window of milliseconds. The load of one deck is the median of three
runs of a deck that loads the models and runs one ``op``, for each corner: 6.57, 7.38 and 8.38 s for the whole section
(tt, ss, ff, ``make model-load`` in its form of commit 3294bce) and 0.23, 0.24 and 0.22 s for the model block (``make
model-load`` at commit c45ba65).

=======================================================  ==============  ==============  ==============
figure                                                   1320077         0ea1372         f5d51e5
=======================================================  ==============  ==============  ==============
decks (base, refine1, refine2, unresolved)               372 (132, 120,  68 (18, 18,     68 (18, 18,
                                                         102, 18)        18, 14)         18, 14)
points                                                   14154           14154           14154
ngspice CPU time                                         6154.2 s        2655.7 s        1694.3 s
model load share (decks times the load of one deck       45.3 percent    19.2 percent    0.9 percent
over ngspice CPU time)                                   (2787.5 s)      (509.0 s)       (15.6 s)
wall time                                                15 min 12 s     7 min 1 s       4 min 40 s
=======================================================  ==============  ==============  ==============

The cell decks alone cut ngspice's CPU time by 57 percent and the model load to 19 percent of it, which misses the aim
of 10 percent: one deck a cell and stage still loads the whole section 68 times. The model block takes the load to 0.9
percent and the CPU time to 28 percent of the first run's, although the input power runs now last milliseconds. The
time of each point fell as well (0.04 to 0.16 s against 0.35 to 0.81 s), because ``reset`` before every point re-reads
the circuit with its models.

``tilk compare BEFORE AFTER`` pairs the libraries of two build folders and judges each kind of figure: delays and
transitions against 0.1 percent of their value, energies, leakage and capacitance against 1 percent, and every other
number as identical. An entry whose two values both lie under a thousandth of the largest magnitude in its table is
judged against that thousandth. Between the libraries of 1320077 and 0ea1372 it finds 10 of the 24176 delay and transition entries
moved, by at most 1.1e-8 of their value, 225 of the 12424 energies by at most 7.8e-5, 37 of the 78 leakage figures by at
most 0.105 percent (25.8 fW of clkinvkapwr_1 with A low at ff_n40C_1v95, where the leakage section sets ``gmin`` after
each ``reset``) and 21 of the 90 capacitances by at most 8.5e-7. No stop time changed, since each sweep runs whole as
before. Between 0ea1372 and f5d51e5 every delay, transition, leakage and capacitance entry is identical, so the model
block changes no result, and only the input pins' own rise_power and fall_power moved (335 entries), as the longer
window meant them to (see Energy of an input pin that does not move the output). The main job of commit c659349, after
the design review, takes the input edges' standing power from their own runs, and against 0ea1372 it again moves only
the input pins' own tables.

A first form of the split cut sweeps into decks of whole rows. Run on isobufsrc_2 alone at tt_025C_1v80 with 6
workers, which split its base deck into nine, it moved 397 of 1434 delay and transition entries, by up to 0.26 percent
(-2.62 ps against -2.61 ps at 1.5 ns and 0.5 fF), and energies near zero by up to 91 percent, because the rows after a
cut lose the tails and transitions of the row above them and so take other time steps. Split by whole pieces, the same
run (with the input sources placed after the cell in a copy of decks/cell.sp) moves delays and transitions by at most
1.1e-8 and energies by at most 2.4e-6 against the committed sample.

The CI sample
~~~~~~~~~~~~~

CI characterises a fixed sample, listed in the Makefile and never chosen by results, into build/ci, and runs signoff
whole on two configurations that include the locked limits, while the whole library is the main job's. The division
came when the whole library did not fit CI's time on two cores (47 min 32 s for all of .ci/run in the CI run of commit
667e7e6, before the cell decks). signoff judges every cell of a configuration
at every corner of it, which is why the sample takes two files.

=======================  ======================  ====================================  ===================================
configuration            cells                   corners                               run by
=======================  ======================  ====================================  ===================================
signoff/tilk.toml        all six                 tt_025C_1v80, ss_100C_1v60,           ``make`` and ``make signoff`` (the
                                                 ff_n40C_1v95                          main job, build/liberty)
signoff/ci.toml          all six                 tt_025C_1v80                          ``make check`` (build/ci/liberty)
signoff/ci_corners.toml  clkinvkapwr_1,           ss_100C_1v60, ff_n40C_1v95            ``make check`` (build/ci/liberty)
                         clkbufkapwr_8,
                         inputiso1n_1
=======================  ======================  ====================================  ===================================

At ss_100C_1v60 and ff_n40C_1v95 the sample held the inverter alone until the mapping check came. ABC needs at
least three cell classes, among them an inverter and a buffer (see Mapping with Yosys), so the sample there now holds
the inverter, the buffer and inputiso1n_1, whose A or not B with the inverter implements any logic, and CI maps
iso_mux.v at every corner. inputiso1n_1 is the cheapest cell of a third class: in the main job of commit c659349 its
decks took 91.9 s at ss_100C_1v60 and 76.7 s at ff_n40C_1v95, against 143.4 s and 109.1 s for isobufsrc_2, and the
buffer's 65.8 s and 47.1 s (deck time from build/runs.csv, the table of the section The main job).

The six committed samples lie inside the CI sample: the Liberty of three cells and the Verilog model of isobufsrc_2 at
tt_025C_1v80 in ci.toml, the inverter's Liberty at the other two corners in ci_corners.toml, and tilk.toml holds all
six. The kapwr_floating and charge_sign faults stand in tilk.toml and ci.toml, each building into its own folder.
In CI, ``make sta`` reads the libraries of all three corners of the sample, so the lines of the three cells that the
sample leaves out at ss_100C_1v60 and ff_n40C_1v95 are left out with a message.

signoff/pending serves all three configurations. A row of signoff is keyed NAME:CHECK:ITEM, where NAME is the
configuration's name (its file's name, since none sets ``name``): tilk, ci or ci_corners. signoff reads only the rows
whose NAME matches its own configuration's with ``*``, and fails any of those under which nothing fails. An item that
fails in two configurations, such as a lost clkinvkapwr_1 at tt_025C_1v80 (tilk and ci), therefore takes a row under
each, and ``*:`` suits only an item that fails in all three. ``tilk pending`` fails a row whose NAME matches none of the
configurations in signoff/, and a lost cell that lacks its row under any configuration that judges it. Rows keyed
own:ITEM are the project's and reach every build.

CI of commit 90bdcff on a clean clone (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``) took 7 min 31 s
and ended with status 0, with both configurations ``SIGNOFF PASS`` and all three faults caught. CI of commit a018d44,
before the path design, took 6 min 46 s, CI of commit 314c2a5, before the victim sample, 6 min 13 s, CI of commit
ba96e52, before the Miller benches, 13 min 19 s, CI of commit 64407db, before the views and the larger sample at ss and
ff, 9 min 19 s, and CI of commit 1320077, the last before the cell decks, 23 min 29 s. The stages of ``make check``,
against the plan's budgets:

=====================================================  ===========  ===========  ===========  ===========  ========
stage on two cores                                     ba96e52      314c2a5      a018d44      90bdcff      budget
=====================================================  ===========  ===========  ===========  ===========  ========
install, build, unit tests and the ngspice tests       4 min 39 s   1 min 49 s   2 min 4 s    2 min 9 s    5 min
Miller benches (``make miller``)                       (none)       2 s          2 s          2 s          2 min
Liberty sample (six cells at tt, and at ss and ff the  7 min 2 s    3 min 13 s   3 min 4 s    3 min 2 s    10 min
inverter, the buffer and inputiso1n_1)
victim sample (``make victim-sample``, 14              (none)       (none)       34 s         34 s         6 min
configurations)
path design at tt_025C_1v80 (``make design``, its      (none)       (none)       (none)       17 s         6 min
nets, views and the OpenSTA and Yosys reads)
signoff of the two CI configurations with the fault    1 min 38 s   1 min 9 s    1 min 2 s    1 min 27 s   5 min
builds, tilk pending, histograms and
``tilk pin-energy``
OpenSTA, Icarus (``tilk specify``), plot and Yosys     2 s          1 s          1 s          1 s          1 min
(``make map``) checks
=====================================================  ===========  ===========  ===========  ===========  ========

In the run of ba96e52 the sample's ngspice processes took 815.8 s of CPU time against 8.7 s for Tilk (494.8 s in the
run of 64407db with the inverter alone at ss and ff, 1874.4 s in the run of 1320077). The build and test stage grew by
70 s, most of it the two release builds of the new modules (1 min 22 s and 1 min 11 s), and kept its budget by 21 s,
the narrowest margin of that run. The ngspice tests got faster with the model block of issue 16, which every deck that
Tilk writes loads (tests/max_capacitance.rs from 109.3 s to 8.8 s and sweep_guard.rs from 42.2 s to 2.3 s).

In the run of 314c2a5 the same sample's ngspice processes took 378.7 s of CPU time against 3.5 s for Tilk, and the two
release builds took 31.7 s and 27.2 s. No deck of the sample changed between ba96e52 and 314c2a5, and the load that
other work put on the machine during the earlier runs was not recorded, so the fall of the sample's CPU time by half is
not explained here. The signoff stage holds the builds of both faults (51 s of its 69 s). The Miller benches' 26 decks
take about 1 s of ngspice on two workers, far under their 2 minutes. In the run of a018d44 the victim sample took 34 s
on two workers against its 6 minutes. In the run of 90bdcff the path design took 17 s at tt_025C_1v80 (571 ngspice runs)
against its 6 minutes, and the sdf_swap fault's test build runs in the signoff stage, whose three faults took 72 s; the
whole run stays 37 minutes under the 45-minute mark.

Releases
--------

No release is cut while signoff/pending holds a row, whatever part of the work the row belongs to. The extracted
netlists, the hdll twins and the second corner set are therefore built, in that order, after the path design and before
the first release.

Verification
------------

============================================  ===============================================================
what                                          where
============================================  ===============================================================
Liberty read by OpenSTA and Yosys, pins,      ``signoff run`` on each configuration, checks liberty and logic
functions and senses against the transistors
delay and slew at grid points, between        signoff, check arcs (5 percent or 2 ps)
points and at bends
median error against the kit's tables         signoff, check reference (25 percent for plain netlists)
capacitance                                   signoff within a factor of 1.35; tests/capacitance.rs: clkinvkapwr_1
                                              against an AC simulation (2 percent) and a hand calculation from
                                              the gate areas, clkbufkapwr_8 rise_capacitance and
                                              fall_capacitance against a second deck of the same definition
                                              whose charges ngspice integrates (1 percent, against 7.6 percent
                                              between the edges)
max_capacitance                               tests/max_capacitance.rs: each cell with a committed sample
                                              (clkinvkapwr_1 at all three corners, clkbufkapwr_8 and
                                              isobufsrc_2 at tt_025C_1v80) simulated at a 1.5 ns input on
                                              every related pin, both edges. Where the written value is the
                                              last characterised load, the worse output transition there
                                              must lie at or below default_max_transition. Otherwise it must
                                              lie within 1 percent of that limit at the written value and
                                              past it 2 percent above (1.4994 ns for isobufsrc_2 from SLEEP
                                              at 140.55 fF and 1.5277 ns above). A value past the last load,
                                              or one that follows neither form, fails. The KAPWR cells are
                                              also checked in the second form with a 1.0 ns limit that binds
                                              inside the grid.
max_capacitance read by OpenSTA               sta/max_capacitance.tcl, a reading test: OpenSTA flags a load
                                              1 percent above the written value and none 1 percent below
impossible header numbers                     src/header.rs unit tests, and tests/kit_header.rs runs Tilk on
                                              a copied kit with one bad number (status 2, no ngspice run)
the alterparam guard and the tail limit       tests/sweep_guard.rs runs the hazard form and must fail, and a
                                              point at one doubling short of its need must fail
thresholds, derate and standing current       src/measure.rs unit tests: the thresholds of each edge of input
                                              and output on a header whose eight thresholds all differ, for a
                                              positive and a negative arc; a made-up point with a derate of
                                              0.5 (230 ps and 240 ps by hand); an input current that stops
                                              between 80 and 90 percent of its settled stretch;
                                              tests/delay_meas.rs: cell_rise of clkinvkapwr_1 at 0.1 ns and
                                              5 fF against ngspice's own ``meas`` of the same transient (1
                                              percent; 74.398 ps against 74.398 ps)
Liberty writer and content                    src/writer.rs unit tests: every table written and read back,
                                              with unequal rise_power and fall_power on an output and on an
                                              input; src/content.rs: max_capacitance from transition tables
                                              that cross the limit at a hand value (0.1625 pF) beside delay
                                              tables far from them, in both orders
pending list                                  src/pending.rs and src/config.rs unit tests: rows under each
                                              configuration's name, a stale, a live and a garbled own:arc row
import order of the modules                   tests/module_order.rs: no circle among the imports of src/
places still flagged after refinement         src/refine.rs unit tests; build/refined.csv of every run
arcs and side states from the function        src/function.rs and src/content.rs unit tests (inputiso1n_1, a
                                              made-up function with two side states fed in both orders);
                                              tests/cell_file.rs runs Tilk on a copied cell file with a
                                              garbled function and with an unknown pin (status 2 naming the
                                              file and line, no ngspice run)
energy                                        signoff within a factor of 1.35; tests/power.rs: rise_power and
                                              fall_power against hand-written decks that integrate the supply
                                              currents over 20 ns after each edge (10 percent), for
                                              clkinvkapwr_1 at the third index point of each axis and for
                                              isobufsrc_2 A to X at 650.7 ps and 55.66 fF, where its edges
                                              differ most
leakage_power                                 signoff within a factor of 1.35; tests/power.rs: the larger
                                              state of clkinvkapwr_1 against the mean supply current from 50 to
                                              250 ns of a transient that starts with A low and raises it at
                                              1 ns (10 percent)
measurement of energy and leakage             src/power.rs and src/content.rs unit tests: hand values, the
                                              state before and after each edge, a supply current just past
                                              its settling share, an output that moves, garbled leakage lines
KAPWR left out of the decks                   the kapwr_floating fault of signoff/tilk.toml
parallel fingers merged in the decks'         tests/merged_netlist.rs: isobufsrc_16 through both edges with
netlist                                       the kit's netlist and the merged one, equal to the six digits
                                              that ngspice prints; src/kit.rs unit test of which instances
                                              merge
cell decks                                    tests/cell_deck.rs: two arcs of isobufsrc_2 with both edges in
                                              one deck against the four single-arc decks of the earlier form
                                              (tests/cases/decks/old, the whole model section) at one point
                                              each, to seven digits; a deck whose first section switches SLEEP
                                              in place of A and whose second lowers A in place of raising it
                                              fails both; a deck split in two measures as the whole (1e-9);
                                              src/plan.rs unit tests of the split rule just past a share;
                                              src/ngspice.rs unit tests of the point lines and of each
                                              section's own log
model block                                   src/kit.rs unit tests: the parameters and MOSFET files of the
                                              right section, a missing section, file or ``.endl`` fails; the
                                              cell deck test above compares it with the whole section
an input pin's own energy                     ``tilk pin-energy`` in ``make check`` and ``make signoff``:
                                              inputiso0p_1 A at tt_025C_1v80 against a second simulation of 5
                                              ms windows (10 percent); tests/pin_energy.rs: the library and a
                                              copy with the value doubled, which fails; src/pin_energy.rs unit
                                              tests; src/power.rs: a tail just inside and past the quarters'
                                              share, a standing current that passes
two runs' libraries                           ``tilk compare``; src/compare.rs unit tests and tests/compare.rs:
                                              each limit just inside and past in both directions, the largest
                                              change in both orders, the floor, missing or garbled libraries
Verilog models                                ``tilk specify`` in ``make check`` and ``make signoff``: every
                                              path against its library entry at the kit's third grid point
                                              (half a picosecond) and against Icarus's delay with
                                              ``-gspecify`` (one picosecond), and every output x with each
                                              supply of its power_down_function off; signoff's logic and
                                              liberty checks on one corner's models. tests/specify.rs, on
                                              isobufsrc_2 at tt_025C_1v80: A to X cell_rise against the entry
                                              read off line 273 of its library (0.1011662006 ns, written
                                              0.101); one changed value, rise and fall swapped, a value 0.534
                                              ps off (0.434 ps passes), another grid point, a missing path, a
                                              wrong condition or sense and an output blind to its supplies each
                                              fail; a garbled path and a missing file cannot be checked
outputs held without their power              tests/held.rs: the kit's netlist of the four isolation cells at
                                              tt_025C_1v80 with VPWR off against 100 kOhm to the other rail,
                                              held within 10 percent exactly where the cell file's
                                              held_without_power says; src/cells.rs unit tests: a condition
                                              that names a supply, never holds or gives both levels fails
mapping with Yosys                            ``make map`` in ``make check`` (tt_025C_1v80 with six cells,
                                              ss_100C_1v60 and ff_n40C_1v95 with three) and ``make signoff``
                                              (every corner): lpflow cells only, the netlist proved equal to
                                              the RTL, no warning but ABC's two; tests/mapping.rs: the clean
                                              samples map, a garbled and a wrong function fail the merge, a
                                              wrong function past the merge fails the proof, and edited logs
                                              (a warning, an error, a skipped cell, no proof, empty) fail;
                                              src/merge.rs unit tests: unequal headers in both orders, a
                                              conflicting template, a function other than the cell file's,
                                              two classes, no inverter, no buffer, a missing or empty folder
templates of each table's shape               src/writer.rs unit tests: a 2 by 3 table and 3 by 2 power tables
                                              take new templates after the kit's, a fitting table keeps its
                                              own, a missing template fails
plots                                         ``tilk plots`` in ``make check`` and ``make signoff``;
                                              tests/plot.rs and src/plot.rs unit tests: a missing row, a missing
                                              library or time_unit and two groups of one arc fail, a plot with a
                                              curve taken out or missing fails, and the curves under each
                                              title span their own table's values (rise and fall of unequal
                                              range, rise the larger in one kind and fall in the other);
                                              plots with cell_rise and rise_transition exchanged fail against
                                              the true library, a value beyond the axis fails as clipped, a
                                              point moved 2 or 3 pixels fails (1 pixel passes), and a panel
                                              with fewer than two tick labels on an axis or a garbled label
                                              cannot be checked
Miller coupling factor benches                ``tilk miller benches`` in ``make check`` and ``make signoff``:
                                              the four ideal benches against their closed forms (section
                                              Coupling); the charge_sign fault of signoff/ci.toml and
                                              signoff/tilk.toml flips the sign of delta a and must turn the
                                              unequal ramps from 3 to -1
charge-based factor                           src/coupling.rs unit tests: a 100 ps victim ramp against a 40 ps
                                              aggressor ramp from 20 to 60 ps, to 50 ps, by hand 1 + 1.35/0.9 =
                                              2.5 (opposite) and -0.5 (same), each mirrored for a falling
                                              victim; a window that ends at or before its start and a victim
                                              moving away are misses; a window off the waveform, a missing
                                              column and a garbled or missing waveform file fail;
                                              src/miller.rs: a falling victim with a 40 percent threshold (a
                                              mirrored window of 0.6 of its ramp, by hand 1 + 1/0.6)
bisection                                     src/coupling.rs unit tests: an answer just inside (31.99) and just
                                              outside (32.01) the bracket after the third doubling, a width
                                              one halving short of 0.002 and one at it, the run count at x =
                                              0.25 and 0.001, a coupled delay at, below and just above the
                                              zero-load delay, a replay with a run at another k, one short and
                                              one more, garbled logs, two labelled bisections in one log, a
                                              deck's coupled delay 1.1e-6 off its waveform's in both
                                              directions; tests/coupling.rs runs decks/bisection.sp in ngspice
                                              on an RC whose load is not linear in k, with given delays that
                                              need 0 to 3 doublings, one past the last doubling and one below
                                              zero load; src/miller.rs: a step point 0.00101 off its closed
                                              form in both directions fails and 0.00099 passes
victim nets                                   ``make victims`` (``make``) and ``make victim-sample`` (``make check``):
                                              every coupled run's input crossing, first and last crossing, count
                                              and excursion measured again on its waveform (1e-6), both searches
                                              and both bisections replayed; src/coupling.rs unit tests: returns
                                              89 mV and 91 mV below theta V against a 90 mV margin in both
                                              orders (one and two crossings), a victim that never crosses or
                                              stays back, the largest and the smallest of unequal delays fed in
                                              both orders, extremes at either end of the range for both goals, a
                                              search replay with a moved, a missing and an extra run;
                                              src/victim.rs: garbled logs, picks, the coupled transition at the
                                              first and the last crossing, the largest setup and smallest hold
                                              in both orders; tests/victim.rs: clkinvkapwr_1 rise_x0.25_s2_a0.25
                                              at tt_025C_1v80, where a separate grounded deck at k_delay - 0.05
                                              and + 0.05 brackets the coupled delay of both searches and at
                                              k_delay lies within a twentieth of that bracket, and k_charge
                                              against delta a integrated by hand from the ideal ramp over the
                                              measured window (1e-3)
path design                                   ``make design`` (``make``, and at tt_025C_1v80 ``make check``) and
                                              ``make design-reads`` (also ``make signoff``): OpenSTA reads every view
                                              against sta/path_design.ok and Yosys the netlist, with no warning;
                                              tests/design.rs: u_ckinv's IOPATH against a hand lookup of the four
                                              written entries around each point (0.1 ps), a pinned column, the
                                              folded capacitance of three nets by hand, the coupled SPEF against
                                              the nets file, the decks' loads and transitions, the receivers' pin
                                              capacitance, a miss upstream, inputs that disagree and checks
                                              against the cells (the path's limits both ways), bad input that
                                              leaves no view; src/design/ unit tests of the readers and writers;
                                              the sdf_swap fault
kit error histograms and ratio study          ``tilk histograms`` in ``make check`` fails where its median
                                              differs from signoff's figure by 0.005 points; src/reference.rs,
                                              src/kit_error.rs and src/histogram.rs unit tests: hand errors
                                              and quantiles, the furthest cell and the worst arc item in both
                                              orders, a missing column and unparsed rows, bins of unequal count
                                              in both orders, a median just past and just inside the agreement
============================================  ===============================================================
