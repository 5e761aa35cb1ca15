Design review
=============

The architecture was reviewed once before design work began, and each finding changed the plan. The table keeps each
finding with the test or run that covers it, or with the issue that will cover it while that part is not built. Cases
found later by reading the plan, and a second review of the changes made while building, follow it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Victim nets with 41 offsets a direction and two bisections of 24 halvings cost about 134 transients a
       configuration, far past the CI budget.
     - high
     - 11 coarse offsets and an 8-step golden-section search, 12 halvings (k to 0.002); full k tables are the main
       job's, CI takes the path design's nets and a fixed sample at tt.
     - not built; the Miller issue records a timed run of one configuration of isobufsrc_16 and of clkinvkapwr_1
       (own:miller_victim)
   * - R2
     - Characterisation cost was priced as if every cell were the inverter, and simulating every midpoint adds 84
       points an arc.
     - high
     - Refinement predicts midpoint and centre errors from second differences and simulates only flagged intervals;
       each point has its own stop time; the CI budget follows measured costs.
     - src/refine.rs and its tests; build/runs.csv and build/refined.csv of every run; the CI time on two cores in
       each closing note
   * - R3
     - A grounded load that matches the coupled delay does not match the coupled transition, which then spends the
       path bound downstream.
     - high
     - The k table keeps the coupled transition at both alignments, and the SDF looks downstream stages up with it.
     - not built (own:miller_victim, own:sdf, own:paths)
   * - R4
     - OpenSTA's read_spef -coupling_reduction_factor rejects a negative factor and takes one factor a file.
     - high
     - Folded min and max SPEF (Cg + k Cc, never negative) in separate runs; the coupled SPEF read once with
       defaults.
     - not built (own:spef, own:opensta_reading)
   * - R5
     - Aggressors placed from an uncoupled run drift by 18 to 24 ps a net.
     - high
     - Aggressors are placed in path order from the run that already holds the earlier ones.
     - not built (own:paths)
   * - R6
     - The KAPWR fault loses both KAPWR cells, status 3 fails the fault's build, and a stale library hides the loss.
     - high
     - A lost cell's views are deleted and Tilk exits 3; the check target goes on to signoff; the fault's build
       characterises clkinvkapwr_1 at tt again and accepts status 3.
     - the kapwr_floating fault (make fault-kapwr-floating), caught by liberty
       sky130_fd_sc_hd__lpflow_clkinvkapwr_1/tt_025C_1v80/present
   * - R7
     - Swapped setup and hold factors move a lightly coupled stage by about 11 ps and stay inside the path bound.
     - high
     - A one-point test of an IOPATH's min and max against the written table at Cg + k Cc plus pin capacitance.
     - not built (own:sdf_triple, own:fault_sdf_swap)
   * - R8
     - ss_100C_1v60 showed a 35 percent median difference from the kit against a bound of 25 percent.
     - high
     - Only corners that meet the bound are claimed; a corner that misses loses its lib key and stands as
       tilk:liberty:CORNER/present with its measured median.
     - signoff reference at each corner built; ss_100C_1v60 is not built yet (issue 4)
   * - R9
     - A charge-based window that starts at the input crossing gives k = 3 for clkbufkapwr_8 where the delay barely
       moves, and runs backwards on a negative-delay arc.
     - medium
     - The window starts where the uncoupled victim has moved 1 percent of V; a backward window is a miss.
     - not built (own:miller_victim)
   * - R10
     - Refining each axis against half the bound lets the errors add at a cell's centre.
     - medium
     - Centres are predicted too, and the bound is 1.5 percent or 0.6 ps.
     - src/refine.rs (prediction_by_hand, flags_just_past_the_bound); signoff arcs between points
   * - H1
     - ngspice 45 accepts ``alterparam sl = $&slews[$&i]`` and changes nothing, so a sweep repeats its first point.
     - high
     - Values are copied to a scalar before alterparam, and every point's own waveform shows the input transition and
       load that it ran with; a deck whose values differ from the request fails.
     - tests/sweep_guard.rs runs the hazard form in ngspice, which must fail, and the working form, which must not

Cases from the second review of the plan
----------------------------------------

These cases were found by reading the plan. Each is entered as it held for the plan, with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - case
     - resolution
   * - C1
     - The slow corner's 35 percent median blocks the first release, since no release may be cut while the pending
       list holds a row, and the only planned remedy, extracted netlists, comes after that release.
     - Still open and listed (own:release_rule). A probe of the two KAPWR cells alone (``tilk characterize --corners
       ss_100C_1v60,ff_n40C_1v95`` at commit 8c04c74, judged by ``signoff run --only reference,arcs`` in a scratch
       configuration) gave full-table medians of 18.3 percent at ss_100C_1v60 and 10.0 percent at ff_n40C_1v95, so
       these two cells do not block the slow corner. The isolation cells are not characterised yet, and the review
       found isobufsrc_16 about twice as slow in the kit's ss table as in ngspice; issue 4 measures the whole corner,
       and whether extracted netlists must move ahead of the first release is decided on that figure.
   * - C2
     - A setup factor taken at the first threshold crossing misses a victim that is pushed back under the threshold
       and crosses again later, so the SDF maximum is too small, and the path check cannot see it.
     - Not built yet (own:setup_last_crossing). The rule for the Miller issue: setup delays are taken at the last
       crossing and hold delays at the first, over a stated range of offsets, and the path check sweeps one
       aggressor's offset on its own against the SDF maximum. Tilk's cell delays already use the last crossing.
   * - C3
     - Nothing checks the totals from the folded min and max SPEF, and the fold is undefined when the two victim
       edges have different factors.
     - Not built yet (own:folded_spef_check). The rule for the SPEF writer: the max file folds the larger setup factor
       of the two edges and the min file the smaller hold factor, with one net's capacitance in each file checked by
       hand with unequal edges in both orders.
   * - C4
     - The Verilog model drives valid logic while its supply is off, where the transistors give none.
     - Not built yet (own:verilog_power_down). The rule for the Verilog writer: under USE_POWER_PINS the output is X
       while power_down_function is true, tested for a KAPWR cell and a VPWR cell with each supply off in turn.
   * - C5
     - The written libraries carry no load limit though their grids reach far past the kit's, so OpenSTA reports no
       violation at 300 fF.
     - Fixed. Each output gets max_capacitance from Tilk's own transition tables (the largest load at which every row
       stays within default_max_transition), and sta/max_capacitance.tcl shows OpenSTA flagging a load 1 percent
       above it and none 1 percent below.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - case
     - resolution
   * - B1
     - The plan keys the project's own pending rows tilk:own:ITEM, and signoff stops with SIGNOFF ERROR on such a row,
       because it reads ``own`` as the name of a check of configuration tilk.
     - The project's own rows are keyed own:ITEM, which signoff leaves to the project; CI fails where an accuracy
       row (tilk:arcs, tilk:reference, or own:paths, own:unseen, own:kit_median with a reason other than "not
       built") stands.
   * - B2
     - Integrating the input current until the cell has settled gives the charge between two static states, so
       rise_capacitance equals fall_capacitance by construction and a swapped edge cannot show.
     - The capacitance window is the input ramp; the charge that flows while the output settles afterwards is left
       out (0.4 percent of rise_capacitance and 4 percent of fall_capacitance of clkinvkapwr_1 at tt).

Review of the changes made while building
-----------------------------------------

One reviewer who had not worked on the code read the plan, its review, this manual and the code, and hunted failing
cases in the changes above (measurement from waveform files, stop and step rules, refinement, capacitance window,
max_capacitance, corner names, own pending keys, the KAPWR fault, side states). D1, D4 and D6 were run in ngspice by
the reviewer; D2 and D3 replayed Tilk's rules on the kit's tables; D5 and D7 are by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - D1
     - A refinement deck of new loads starts its first point from the 20 ps tail, and 8 doublings reach only 5.1 ns:
       isobufsrc_16 at ss_100C_1v60, 10 ps, 869 fF stood at 87 percent of the rail after the last try, which would
       lose the cell.
     - medium
     - Fixed. Refinement decks take each point's first tail from the measured points around it, and the doublings are
       10 (20 ns). tests/sweep_guard.rs (single_heavy_point_settles_from_the_least_tail) runs that very point from the
       least tail.
   * - D2
     - max_capacitance counted rows whose input transition is past max_transition; on the kit's ss tables the rule gave
       50.7 fF for clkinvkapwr_1 where rows up to 1.5 ns give 102.2 fF.
     - medium
     - Fixed. Only rows up to the input pins' max_transition count, with a row interpolated at it
       (src/table.rs, max_capacitance_ignores_input_transitions_past_their_limit).
   * - D3
     - A centre flag was confirmed only at old index points, so a centre whose two axis parts are each under the
       bound could never be refined, which undoes R10.
     - medium
     - Fixed. A flagged centre flags both intervals, and the point where the new row and column meet confirms both
       (src/refine.rs, centre_flag_from_two_parts_under_the_bound). The tables grew: clkinvkapwr_1 cell_fall at tt from
       12 by 13 to 16 by 22 points.
   * - D4
     - The step followed the tail floor where the output settles before the ramp ends, and the input transition
       throughout: 57 s for one ss point against 10.6 s with a 20 ps step, and the waveform integral was quadratic in
       its length.
     - medium
     - Fixed. The step is one fiftieth of the expected output transition (measured on the neighbouring points), and
       the integral is one pass.
   * - D5
     - A pending row written before its cell is built keeps a lost cell open with SIGNOFF OPEN and exit 0.
     - medium
     - Fixed. ``tilk pending`` fails CI for every lost cell whose row does not begin ``lost:`` (src/pending.rs).
   * - D6
     - ``vector(1)`` is a scalar in ngspice, so a deck of one load printed an indexing error at every point, which
       misses.csv would have quoted in place of the real cause.
     - low
     - Fixed. Each list in the deck carries a spare last value; the single-point test above checks the log for errors.
   * - D7
     - The maximum over side states is never exercised by these six cells, and the transition could come from another
       state than the delay.
     - low
     - Fixed. Each entry takes the slowest state's delay with that state's transition, tested on two states in both
       orders (slowest_side_state_keeps_its_own_transition).

Findings of the first review of the build
-----------------------------------------

The landed KAPWR work was reviewed by running CI on a clean clone, by drawing 112 off-grid points against fresh ngspice
runs (none past the bound, worst 3.07 percent), by the kit check at tt_100C_1v80 (kit median 12.3 percent, arcs 18 of
18) and by reading src/, decks/, sta/, the Makefile and doc/. Those results needed no repair. The findings below did.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - F1
     - The OpenSTA max_capacitance test loads the pin at 0.99 and 1.01 times the library's own value, so a doubled
       value passes, and OpenSTA left out a violation of about 1 fF.
     - high
     - tests/max_capacitance.rs simulates each KAPWR cell at a 1.5 ns input and its written max_capacitance, both
       edges. At tt both values are the last characterised load (1.342 and 1.255 ns there), which the test checks in
       that form; the transition form of the issue cannot hold there and stood as two own:max_capacitance_transition
       rows until issue 15 restated the check as the rule's two forms (V4). The rule with a 1.0 ns limit, which binds inside the grid, gives 0.9996 and 0.9995 ns by simulation and
       passes 1.0 ns 2 percent above. sta/max_capacitance.tcl stays as a reading test.
   * - F2
     - A kit header with a 500 percent threshold, a zero derate or a negative max_transition is accepted, every cell
       is lost and Tilk exits 3.
     - high
     - Such a header stops Tilk with status 2 naming file and line, and every corner's header is read before any run.
       src/header.rs tests each rule just past and just inside its limit; tests/kit_header.rs runs Tilk on a copied
       kit with a fake ngspice that must never be called, one corner and two.
   * - F3
     - A lost cell stops ``make check`` at the STA step, which names both cells by hand, so signoff never runs; main
       counts failed decks as lost cells.
     - high
     - The STA test reads the libraries that were written, and ``tilk pending`` names an unlisted lost cell. main
       counts cells (src/records.rs, cells_are_counted_once). In a run with KAPWR left unsourced for clkbufkapwr_8
       alone, Tilk printed "1 cells lost" and exited 3, ``make sta`` passed with the buffer's lines left out, and
       ``tilk pending`` failed naming the buffer; with a ``lost:`` row it passed, and signoff ended SIGNOFF FAIL with
       liberty open, because the buffer's committed sample fails rebuilt and the kapwr_floating fault's build is left
       with no library.
   * - F4
     - Two intervals of clkbufkapwr_8 A to X fall are still predicted past the refinement bound, and nothing
       measures them.
     - medium
     - Every place still flagged is simulated and judged against 5 percent or 2 ps; a miss leaves the arc out and
       needs an own:arc row. At tt the two places of clkbufkapwr_8 fall are worst at fall_transition, 0.525 percent
       (2.76 ps) off at 1.5 ns and 610 fF (build/refined.csv of ``tilk characterize`` on both KAPWR cells).
   * - F5
     - The written capacitance of clkbufkapwr_8 A is 13 percent below its charge over swing in a whole window, and
       only the inverter has a second simulation.
     - medium
     - The definition is stated once in doc/characterization.rst. tests/capacitance.rs compares the buffer with a
       second deck whose charges ngspice integrates: within 0.03 percent, against a 1 percent bound and 7.6 percent
       between the edges.
   * - F6
     - The input pins lost driver_waveform_rise and driver_waveform_fall.
     - low
     - Both are written on the cell group, where the kit writes them, and on every input pin (V10).
   * - F7
     - Tests of limits, of worst picks in both orders and of interpolation were missing.
     - medium
     - Added: the 1 percent guard, the tail doublings (in ngspice, which also found that the deck allowed one doubling
       fewer than TRIES; the deck now allows TRIES), the settle and standing-current checks, the driver waveform's shape
       tolerance, Surface::guess, the nearest slew, the rows of one max_capacitance table, interpolate and value_at.
   * - F8
     - characterize.rs held a fifth of the code, every stage, and a cycle with the writer.
     - medium
     - Cut into plan, deck, measure, refine, content and records, with the corner loop left in characterize.rs; the tt
       build after the cut was byte-identical to the one before it.
   * - F9
     - own:release_rule stood open although the plan now answers it.
     - low
     - The rule is written once in doc/characterization.rst, section Releases, and the row is dropped.

Review of the changes of issue 9
--------------------------------

One reviewer who had not worked on the code read the plan, issue 9, the manual and the diff, and hunted failing cases.
Findings 1, 2, 3, 4, 6, 8 and 9 were run by the reviewer in a copy of the project; 5, 7 and 10 are by reading (10 from
OpenSTA's LibertyReader, which sets a driver waveform only inside a pin group).

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - V1
     - rise_capacitance and fall_capacitance swapped in the writer passed every test; only rebuilt against the tt
       sample would see it, and nothing at a corner without a sample.
     - high
     - src/writer.rs tests write unequal edges in both orders and read them back; tests/capacitance.rs holds the
       written sample's rise_capacitance and fall_capacitance of clkbufkapwr_8 to the charge deck at 1 percent.
   * - V2
     - Pending rows keyed ``*:arcs:...`` or ``t*:reference:...`` cover signoff's accuracy failures and pass ``tilk
       pending``.
     - medium
     - The name and check of every key are matched with ``*`` against tilk, arcs and reference
       (accuracy_rows_behind_a_glob_are_found).
   * - V3
     - A lost KAPWR cell ends SIGNOFF FAIL through rebuilt (and faults), whatever row stands, while the manual said
       OPEN.
     - medium
     - The manual says so, and F3 records the run.
   * - V4
     - The two own:max_capacitance_transition rows cannot close at tt, because the value is capped at the last load,
       so they hold back every release; the test reads only the committed tt samples.
     - medium
     - Closed by issue 15. tests/max_capacitance.rs checks the rule's two forms (capped: the last load, with the worse
       transition there within the limit by simulation; binding: within 1 percent at the value and past the limit 2
       percent above) and fails a written value that follows neither, and the two rows are gone.
   * - V5
     - ``tilk pending`` ran only in .ci/run, so ``make check`` could end OPEN with an unlisted loss.
     - low
     - ``make check`` runs it after signoff, whatever signoff says.
   * - V6
     - The capacitance measurement accepted an output that stayed at one rail through both windows.
     - low
     - Each edge must end at the rail that it leads to (a_stuck_output_fails).
   * - V7
     - The rectangle of places can cross a written index point, and the merge replaced its value.
     - low
     - A point keeps its first value (a_place_rectangle_keeps_the_written_points).
   * - V8
     - After an unsettled point, the next point took a zero tail and ngspice stopped on an invalid step, so the real
       cause was not named.
     - low
     - decks/arc.sp floors every first tail at 20 ps.
   * - V9
     - slew_derate_from_library of 2.0 was accepted.
     - low
     - It must lie above 0 and at most 1, tested at 1.0 and 1.0001.
   * - V10
     - OpenSTA ignores driver_waveform_rise and driver_waveform_fall on the cell group.
     - low
     - Both are written on every input pin as well.

Review of the changes of issue 3
--------------------------------

One reviewer who had not worked on the code read the plan, issue 3, the manual and the diff, and hunted failing cases
with at most two ngspice runs at a time. Findings 1, 2, 3, 4 and 6 were run by the reviewer on decks written by ``tilk
decks`` (some of them edited for the case) with the energies integrated from their waveform files; 5 is by reading.
The reviewer also checked that the leakage does not depend on the order of the states, that the states before and
after each edge are the right ones, and that neither the longest-first order nor the split of large sweeps changes a
result.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - I1
     - An arc point stopped once its output had settled, while a two-stage cell still drew supply current: isobufsrc_16
       A to X falling at 53.1 ps and 5.24 fF stopped at 0.280 ns with 45 uA flowing, 108.45 fJ against 114.79 fJ over
       20 ns (5.5 percent low), and the energy of a row depended on each point's stop.
     - high
     - decks/arc.sp also waits until the mean supply current over the last tenth of the run has fallen to 0.5 percent
       of its peak, a refinement deck takes each point's first tail from the whole runs of its neighbours, and
       measure_grid refuses a point past 1 percent (power::settled); tests/power.rs holds isobufsrc_2 A to X to a
       20 ns second simulation. A first rule of 0.1 percent doubled the ngspice time (2748 s against 1307 s of CPU)
       and lost four cells to tails that outlast 20 ns.
   * - I2
     - The input power deck stopped when the supply current changed little between two tenths, so a slow tail of
       hundreds of nA passed: isobufsrc_16 SLEEP falling with A low gave 31.50 fJ against 33.27 fJ over 64 ns.
     - high
     - The deck and power::input_energy use the level rule of I1 (a_supply_current_still_flowing_fails). The part of
       a tail that outlasts the rule, about 1 fJ of this edge from 66 ns to 1 us, is left to leakage, and the manual
       says so. The transients stay at ngspice's default gmin, which signoff's runs use, because its share over a run
       of tens of ns is below 0.01 fJ.
   * - I3
     - A failed ``op`` in the leakage deck printed the previous state's power.
     - medium
     - Each state destroys the old plots and sets a mark of -1 before its ``op``, and Tilk refuses the mark with
       ngspice's message (missing_or_garbled_leakage_fails).
   * - I4
     - The leakage second simulation was the same DC solution by construction, and its comment quoted an older run.
     - low
     - tests/power.rs starts the transient in the other input state and switches into the measured one.
   * - I5
     - The decks of a split sweep all had the parent's name, so a row of runs.csv or misses.csv named no deck.
     - low
     - A split deck's name ends in ``_partN``.
   * - I6
     - runs.csv counted no doubling of an input power deck, and a log whose lines did not parse counted zero.
     - low
     - The input power deck echoes its doublings, and a deck whose lines do not parse has no run record (its
       measurement fails too).

Review of the changes of issue 4
--------------------------------

One reviewer who had not worked on the code read the plan, issue 4, the manual and the diff of the two new corners,
the kit error histograms, the merged fingers, the new first tail and the step of one twentieth. The reviewer ran
findings 1, 2, 3, 5, 6 and 8 and the checks that held on decks from ``tilk decks`` and on builds of their own in
/tmp, with at most two ngspice runs at a time; 4, 7, 9, 10 and 11 are by reading, and 12 is an estimate. The reviewer
found the merged netlist equal to the kit's to six digits in every case run (clkbufkapwr_8 at ff_n40C_1v95 whole,
isobufsrc_16 at ss_100C_1v60 at single points, including a delay of -176.2 ps), the new first tail right (base deck
reruns of isobufsrc_2 at ff_n40C_1v95 down from 21, 67, 47 and 103 to 3, 4, 3 and 14, delays and transitions within
0.04 percent), the step of one twentieth within 0.25 percent of one fiftieth and one five-hundredth, and the histogram
median equal to signoff's on a run of its own (9.4444 against 9.444594 percent).

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - 1
     - The step of one twentieth moves a refinement point of clkinvkapwr_1 at tt_025C_1v80 (15 index_1 points of
       cell_rise against 16) and two small fall_power entries by 1 to 2 percent, so the committed samples no longer
       equal a fresh build.
     - high
     - The commit that changes the step regenerates the three tt samples, and adds samples of clkinvkapwr_1 at the
       other two corners.
   * - 2
     - The ratio study's least and greatest run to -36.6 and 79.0 where a delay lies near zero (isobufsrc_2 SLEEP to
       X falling, 0.635 ps against the kit's -23.26 ps at ff_n40C_1v95).
     - medium
     - Ratios leave out entries under 5 ps (reference::RATIO_FLOOR_PS), report the count left out, and give the
       median and quartiles only (ratio_spread_by_cell_and_class, with 4.9 ps and 5.0 ps entries).
   * - 3
     - One kit entry interpolated to 0.135 ps makes an error of 18576 percent, so the histogram had 9289 bins and an
       823 KB SVG with its data in the first 0.2 percent of the axis.
     - medium
     - Bins end at 100 percent and the entries past it are one bar with its count
       (errors_past_the_ceiling_are_one_count, with 1e6 percent).
   * - 4
     - Tilk's own second simulations of max_capacitance, capacitance and energy read the tt samples only.
     - medium
     - tests/max_capacitance.rs also simulates clkinvkapwr_1 at ss_100C_1v60 and ff_n40C_1v95, where the transition
       rule binds inside the grid and holds. The capacitance and energy second simulations stay at tt, which the
       issue's closing note lists; signoff compares both at every corner within its factor of 1.35.
   * - 5
     - ``tilk histograms`` fails after ``signoff run --only reference``, which leaves no arcs items.
     - low
     - Kept: a missing report section fails, and the manual says that the command needs a whole signoff run.
   * - 6
     - A multiplier written as ``m = 2`` was not seen, and two such lines became one with ``m = 2 m=2``, half the
       current.
     - low
     - Any word ``m`` or ``mult``, with or without ``=``, keeps its line apart
       (a_multiplier_written_with_spaces_stays_apart).
   * - 7
     - In the mismatch sections one draw would serve all merged fingers, six times the variance of their mean.
     - low
     - Tilk loads only the tt, ss and ff sections, whose mismatch switch is 0; the manual says so.
   * - 8
     - The manual's evidence for the step covers ss_100C_1v60 only; at ff_n40C_1v95 a delay moved 0.25 percent.
     - low
     - The manual quotes the reviewer's ff figure.
   * - 9
     - A corner without a csv wrote nothing and passed, and old SVGs stayed in build/histograms.
     - low
     - The corners come from signoff/tilk.toml: one with a lib and no csv fails, one without a lib is named as not
       compared, and the folder is emptied first.
   * - 10
     - arcs.csv gave an error against the nearer end of ngspice's span where the table lay inside it.
     - low
     - A value inside the span has no error (worst_arc_item_in_both_orders).
   * - 11
     - The pending row own:histograms stood, and the manual had no table of each corner's median.
     - low
     - Both were already in the change under review, after the copy that the reviewer read.
   * - 12
     - CI on two cores might pass 45 minutes with three corners.
     - medium
     - Measured: .ci/run took 49 min 47 s on two cores with the corners one after the other (commit 805e676) and
       37 min 21 s with the corners at once on shared worker slots (commit 5691387), most of the difference being the
       machine's speed (5009 s against 3685 s of ngspice CPU time for the same decks).

Review of the victim nets and the CI sample
-------------------------------------------

The plan gained the configuration of the victim nets and a fixed CI sample after CI of the whole library took
47 min 32 s on two cores. One reviewer worked the changes through a normalised model of a linear driver with an ideal
aggressor and through the plan's own figures. The findings are entered as they held for the plan, with the test or
issue that covers each. Those of parts not built yet stand on signoff/pending under the row named.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - #
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - P1
     - With the last crossing for setup and the first for hold, a dip of 2.5 mV below theta V at x = 0.5 with a
       quarter-speed aggressor moves the setup crossing from 0.69 tau to 2.11 tau, and a 0.04 tau glitch sets the
       hold crossing, though no receiver switches on either.
     - high
     - A return counts as a crossing only past a noise margin of 5 percent of V, and each search records its
       crossings and largest excursion. The CI sample holds an x = 0.5 configuration.
     - not built: the victim issue, a test with a dip inside and one past the margin (own:miller_victim,
       own:setup_last_crossing)
   * - P2
     - A cell's smallest hold k applied to a net with another x gives Cg + k Cc below zero, which breaks the folded
       SPEF and the SDF lookup.
     - high
     - Cell-wide extremes of k are report figures only, and every net of the path design is measured as its own
       configuration.
     - not built: the path design issue, the folded SPEF check and the SDF triple test (own:folded_spef_check,
       own:sdf_triple)
   * - P3
     - The path check placed each aggressor from the driver's input crossing, while the k table's offset is from the
       victim's 50 percent crossing, which moves both extremes toward the uncoupled path.
     - high
     - Aggressors are placed from the victim's own 50 percent crossing, in the run that holds the earlier ones.
     - not built: the path design issue, the path check (own:paths)
   * - P4
     - With only the inverter at ss and ff in CI, Yosys cannot map iso_mux.v there and the path design cannot be read.
     - high
     - CI maps iso_mux.v and the path design at tt and an inverter-only clock_chain.v at ss and ff, and ``make
       signoff`` runs every check at every corner on the whole library.
     - the fixed sample of issue 15 (``make sample``, signoff/ci.toml and signoff/ci_corners.toml). Issue 5 built
       the mapping otherwise: ABC cannot map with the inverter alone (fewer than three cell classes, no buffer), so
       the sample at ss and ff holds the inverter, the buffer and inputiso1n_1 and CI maps iso_mux.v at every corner
       (review of issue 5, finding 6); the path design is not built
   * - P5
     - 24 victim configurations at about 67 runs each did not fit their 5 minutes, and the stage budgets added up to
       exactly the 45-minute mark.
     - medium
     - 14 configurations in one deck each, and a 40-minute budget with the install step. Each issue measures its
       stage on two cores and cuts its own sample if it passes.
     - the CI time on two cores in each closing note; the victim sample is not built (own:miller_victim)
   * - P6
     - Twelve halvings resolve k to (Cg/Cc + 4)/4096, 0.245 at x = 0.001, so that step bench misses its 0.02 bound
       on every run.
     - medium
     - Halve until the bracket is 0.002 wide (19 halvings at x = 0.001), with a step that resolves about 1e-5 tau.
     - not built: the Miller engine issue, the step bench at x = 0.001 (own:miller_step_opposite)
   * - P7
     - ngspice runs of clkinvkapwr_1 and isobufsrc_16 at tt put the setup extreme at x = 0.5 where the victim's
       return passes theta V by 94 to 99 mV, just past the 90 mV margin, so k_setup there depends on the margin.
     - medium
     - The k table records crossings and excursion, and the victim issue reports that k at margins of 3, 5 and 10
       percent of V.
     - not built: the victim issue (margin study) and the path design issue (offset sweep), own:miller_victim and
       own:paths
   * - P8
     - The plan gave 13 halvings at x = 0.25, where its own formula gives 12 with no doubling.
     - low
     - Corrected in the plan and in the Miller engine issue.
     - not built: the Miller engine's bracket tests (own:miller_step_opposite, own:miller_step_same)
   * - P9
     - On a three-stage path at tt with every aggressor at its net's k-table offset, the SDF maximum lay 10.1 percent
       above ngspice, because the per-net extremes are not the path's.
     - high
     - The path check searches the aggressors' offsets in path order for the path's own extremes, and requires the
       SDF maximum at or above the largest total and within 10 percent (the minimum likewise).
     - not built: the path design issue, the path check and its offset sweep (own:paths)

Review of the changes of issue 15
---------------------------------

One reviewer who had not worked on the code read issue 15, the diff from commit 667e7e6, the plan, the manual, the
Makefile and the signoff configurations, and hunted failing cases in copies of the project. The reviewer ran the unit
and integration tests, 14 one-line mutants of the new code (all caught), ``tilk characterize`` of clkinvkapwr_1 at
tt_025C_1v80 alone (its library equals the committed sample line for line after the first, though the sample came from
a run of six cells at three corners), ``signoff run --only rebuilt`` and ``--only liberty`` on hand-made build folders,
and ``tilk pending`` and ``tilk decks`` on made-up inputs. Findings 1 to 3, 7 and 8 were run, the others are by reading.
The main job's first ``make signoff`` added finding 10, and the helpers that wrote the new tests reported 11 and 12.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - 1
     - The sample and the main job shared build/liberty, and Tilk removes only the libraries of the cells it builds.
       After ``make``, ci_corners.toml read five cells of the main job at ss_100C_1v60 and failed liberty ("1 cells of
       the lib are not in library.cells"); after ``make check``, ``make signoff`` could judge libraries of older code.
     - medium
     - The sample is built in build/ci, which ``make sample`` empties first, and signoff/ci.toml and ci_corners.toml
       read it there. The kapwr_floating fault of ci.toml builds into build/ci too (``make fault-kapwr-floating
       BUILD=build/ci``).
   * - 2
     - tests/module_order.rs looked only for ``crate::``, so ``use super::measure::GUARD`` in src/deck.rs closed a
       circle that the test passed.
     - medium
     - The test resolves ``super::`` outside inline modules, names modules in folders of src/ by their path, fails on a
       glob import, and blanks string and character literals. A unit case holds the reviewer's import, and the same
       line planted in src/deck.rs fails the test (deck -> measure -> deck).
   * - 3
     - Rows that nothing judges passed: a misspelt NAME (``ci_corner:``), an accuracy row under it, and an own:arc row
       of a corner that no configuration has.
     - medium
     - ``tilk pending`` reads every configuration beside signoff/pending (not the limits files) and fails a row whose
       NAME matches none, an accuracy row under any of their names, and an own:arc row whose cell and corner none
       judges (rows_that_reach_no_configuration, stale_arc_rows_fail_and_live_ones_pass).
   * - 4
     - A commit of this issue tracked target-tests/, 292 build files of 76 MB.
     - medium
     - The folder was taken out of every commit of the issue before it landed, and .gitignore covers /target*.
   * - 5
     - The manual still described the old CI, with no figures of the main job and no time of the sample.
     - medium
     - Section Run time gives the main job's run and the CI sample's measured stages, and section Comparison with
       the kit names the main job's run.
   * - 6
     - The sample's CI time on two cores was not measured.
     - low
     - Measured on a clean clone, in the manual's section Run time and the issue's closing note.
   * - 7
     - The committed samples named the old six-cell, three-corner command line. signoff's rebuilt check leaves that
       line out.
     - low
     - The samples were copied from the main job's build, and differ from the earlier ones in that line only.
   * - 8
     - ``--at tt=X,X`` and ``--cells X,X`` planned a cell twice, and a second ``--cells`` replaced the first.
     - low
     - A repeated cell, corner or option is refused (garbled_options_fail).
   * - 9
     - src/config.rs did not follow ``include`` or refuse a variable in ``name``, and the Makefile names a
       configuration's signoff folder by its file's name.
     - low
     - Included files add up as signoff reads them, a key set twice fails, and a name with ``$`` is refused. The
       project's configurations set no name, so the file's name is signoff's name.
   * - 10
     - ``make sta`` at ss_100C_1v60, run there for the first time, found isobufsrc_2 met at 1.01 times its written
       max_capacitance (98.24 fF). OpenSTA's ``report_check_types -violators`` leaves out a violation of less than
       about 1 fF (99.2 fF against 98.24 fF is not listed, 142.0 fF against 140.55 fF is), while ``-verbose`` reports
       it as VIOLATED.
     - medium
     - sta/max_capacitance.tcl reads the loaded pin's own ``-verbose`` report and fails where the report names
       another pin or gives no verdict. All six cells pass at the three corners.
   * - 11
     - src/content.rs passes default_max_transition as both the transition limit and the input transition at which
       the tables are read, so a mutant that swaps them survives.
     - low
     - Kept. Tilk writes default_max_transition as every pin's max_transition, so the two arguments are one number by
       construction and the swapped form writes the same library. A pin limit of its own would need a test that
       tells them apart.
   * - 12
     - The .meas comparison of tests/delay_meas.rs runs inside the same transient as Tilk's waveform, so it checks the
       file reading and interpolation and not the simulation, and the kit's thresholds are all 50 percent.
     - low
     - Kept, with the unit tests of the thresholds on a header whose eight thresholds differ, which catch a swapped
       threshold.

Review of the changes of issue 16
---------------------------------

This review was made without earlier work on the code. Issue 16, the diff from commit 1320077 to 84084d3, the plan,
its review and the manual were read. Unit tests, ``tilk decks`` and ``tilk compare`` were run in a copy of the project
at 84084d3, and decks written by ``tilk decks`` were run by hand with ``ngspice -b``, one at a time, most of them cut
down to one section and some edited for the case. Findings 1 to 4, 6 and 8 were run, and 5 and 7 are by reading. These
checks held: an ``option`` set after a ``reset`` does not survive the next one (the capacitance section of SLEEP of
inputiso0p_1 wrote the same file, byte for byte, after the input power section of A as alone, and gmin went back to
its default), the leakage section's ``op`` agrees with one under the input power options within 2e-16 W in every state
of inputiso0p_1, inputiso1n_1 and isobufsrc_2 at the three corners, the model block loads in 0.15 to 0.18 s against
8.4 s for section tt with the same operating point, a base deck runs by hand from another folder without an error, and
between the builds of 0ea1372 and f5d51e5 the 335 moved entries all lie in the input pins' own tables.
``power::tail_settled`` has no floor, but the quarters of a settled run cancel so closely that the entries nearest
zero (inputiso1n_1 SLEEP_B rising, -0.0075 fJ at tt_025C_1v80 and -0.0039 fJ at ss_100C_1v60) passed with their
quarters apart by less than 6e-5 of the edge.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - 1
     - An input pin's energy changes with the length of its run, while the quarter rule accepts every length. For
       inputiso0p_1 A at 10 ps and ff_n40C_1v95 the sum of rise and fall is 0.0464 fJ at 5 ms (the library's figure),
       0.0329 fJ at 20 ms and 0.0474 fJ at 80 ms, and the quarters differ by less than 1e-5 of the edge in each run.
       At tt_025C_1v80 the sums are 0.2434, 0.2471 and 0.2532 fJ. The standing power of the transient's second half
       moves by up to 4.5e-16 W (2e-5 of it) from one run length to another, and the leakage section's figure is taken
       off over the whole run, so the error grows with every doubling. The first half less the second half, which the
       rule already computes, gives 0.0456, 0.0451 and 0.0444 fJ at ff_n40C_1v95. ``tilk pin-energy`` uses the same 5
       ms window and takes the operating point's power off in the same way, so it cannot show this.
     - medium
     - The energy of an edge is now the supplies' energy over the first half of its run less that over the second, which
       stands for the state after the edge, less the leakage of the state before up to the input's crossing
       (``power::input_energy``, unit tests by hand with a standing current that cancels and an edge past half the
       run). The leakage section's figure is taken off over the 20 ps to the crossing alone. The manual's section Decks
       gives the three windows.
   * - 2
     - The window cannot be doubled past 80 ms, and a run that ngspice abandons counts as settled. With the largest
       step at a thousandth of the window, every run of inputiso0p_1 A at 10 ps from 160 ms (the fifth doubling) to
       5.12 s stopped with "Timestep too small" as the input edge began at 20 ps, at tt_025C_1v80 and at ff_n40C_1v95.
       Both quarters of such a run integrate to zero, so the deck ends the doubling and echoes ``tries 0``. The same
       happened with abstol 1e-15 on isobufsrc_16 (five abandoned runs at the three corners, each slew echoed as
       written). Tilk has no check that an input power run reached its stop time, which ``tilk pin-energy`` has, so a
       run cut short after its edge would be measured as a shorter window.
     - medium
     - The largest step stops growing at 50 us, and each edge echoes whether it settled, its stop time and the time at
       which ngspice's run ended. The deck ends an abandoned run unsettled, and Tilk fails an edge whose run ended short
       of its stop, naming the edge and ngspice's complaint (src/power.rs unit tests of the line and of each failure).
   * - 3
     - An input power edge that is still unsettled after its last try leaves no waveform, because the deck destroys
       the run before ``wrdata``, and the log line still says written. Run with the share set to zero and one try, the
       section printed "no such vector a" and "tilk s5 slew 0 written tries 2", so Tilk would report a missing file in
       place of an unsettled edge.
     - low
     - The waveform is written only for a settled edge, and the edge's line carries the settled flag, so an unsettled
       edge fails as unsettled (the same unit tests).
   * - 4
     - ``tilk compare`` judges max_capacitance as another number, which must be identical, although it follows from
       the transition tables. With the written 0.1405495739 of isobufsrc_2 at tt_025C_1v80 moved by 1e-8 of itself,
       the comparison ended "past limit" with status 1, while a transition table moved by 0.1 percent passes.
     - low
     - max_capacitance is judged with the delay and transition tables, against 0.1 percent, with a case just inside and
       past the limit in src/compare.rs.
   * - 5
     - The manual's section Decks gives ``abstol=1e-15`` for ``INPUT_POWER_OPTIONS``, which has been 1e-14 since
       commit f5d51e5. The second simulation (decks/pin_energy.sp) still runs at 1e-15, so the two decks now differ in
       that option as well.
     - low
     - The manual gives abstol 1e-14 A and says that decks/pin_energy.sp keeps 1e-15 A.
   * - 6
     - ``set numdgt=12`` in decks/leakage.sp and decks/pin_energy.sp does not reach ``echo $&power``, which prints six
       significant digits (a one-line deck echoed 1.23457E-12 where ``print`` gave 1.234567890120e-12). Each standing
       power is therefore rounded by up to 5e-6 of itself before it is taken off over milliseconds, about 0.0003 fJ
       over the 10 ms window of inputiso1n_1 SLEEP_B falling at ss_100C_1v60.
     - low
     - ``set numdgt`` is gone from decks/leakage.sp, where it did nothing. The leakage figures keep the six digits that
       ``echo`` prints, and with the first resolution they are taken off only up to the input's crossing, under a
       nanosecond, so the rounding moves an input energy by under 1e-25 J. decks/pin_energy.sp still takes its standing power off
       over 5 ms, so its figure carries the rounding of about 0.0003 fJ that the review found, which stands as a
       weakness of the second simulation.
   * - 7
     - tests/cell_deck.rs accepts delays and transitions within 0.1 percent and energies within 1 percent of the
       single-arc decks, while the manual states agreement to seven digits, so a change of the model block that moves
       results by less than that passes. Its decks also run in one thread each, so the test starts five ngspice
       processes at once whatever ``--test-threads`` says.
     - low
     - tests/cell_deck.rs asserts delays, transitions and supply energies to a millionth, and runs two decks at a time.
   * - 8
     - The manual says that a cell past its share is cut into as many parts as the share goes into its points. Cut by
       whole pieces in order, it can take more (``plan::cell_decks`` gave three parts, not two, for three pieces of 6
       points with a most of 9).
     - low
     - The manual's section Run time says that a cell past its share takes its pieces whole into parts of at most an even
       part, which can take a part or two more.

Review of the changes of issue 5
--------------------------------

This review was made without earlier work on the code. Issue 5, the diff from commit a29a850 to b23a5b0 and the three
commits that followed it on main while the review ran (to 080a686: old plots removed before the views are written, the
judge's timing line and the manual's main-job run), the plan, its review and the manual were read. In a clone at
080a686 these were run: the release build, ``tilk views``, ``tilk specify`` and ``tilk plots`` on copies of the main
job's 18 libraries, ``make map`` at the three corners, ``cargo test --release --test specify --test plot --test
mapping``, ``tilk merge`` and ``make map`` on edited copies and on other sets of cells, Icarus 13.0 and Yosys 0.69 by
hand (including the kit's own Verilog models), OpenSTA on the merged library, one ngspice operating point of the kit's
isobufsrc_2 netlist and two edits of the source in the clone (src/plot.rs and src/specify.rs, each restored). ``signoff run`` and ``make check`` were not run, so
no CI time on two cores was measured here. Findings 1 to 5 and 7 were run, and 6 was found by reading, with one Yosys run for its ABC message. These checks held.
Icarus honours the specify conditions (with ``if (SLEEP)`` in place of ``if (!SLEEP)`` the A to X delays became 0.000
ns). The build with USE_POWER_PINS keeps the path delays (0.101, 0.143 and 0.033 ns) and gives StX with VPWR at 0, x or
z. ``tilk specify`` matched all 60 path edges and 72 supply cases. The written ports follow the kit's blackbox_pp order
for all six cells. ABC refuses fewer than three classes ("Library with only 2 cell classes cannot be used."), its
default script does warn "The network is combinational", and it stops on a refined table under the kit's template (the
libraries of a29a850 fail an assertion in Scl_LibertyScanTable), so the templates of each shape are needed. OpenSTA
reads the merged library without a message, and every corner mapped iso_mux.v to 23 cells equal to the RTL, as the
manual says (5 clkinvkapwr_1 and 18 isobufsrc_2 with the CI sample's three cells at ss and ff). Icarus ignores a path's
polarity (``-=>`` on A to X gave the same delays), so the sense is held by the text check alone, which
tests/specify.rs covers.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - resolution
   * - 1
     - The models of isobufsrc_2 and isobufsrc_16 read x with VPWR off in the isolation state (SLEEP = 1), where the
       kit's model and netlist give 0. A testbench with VPWR = 0 and SLEEP = 1, A at 1 and then 0, gave X = 0 on the
       kit's model (``iverilog -DUSE_POWER_PINS -DFUNCTIONAL`` with primitives.v and sky130_fd_sc_hd.v, whose
       isobufsrc uses the UDP ``pwrgood$l_pp$PG$S`` with the row ``? ? 0 1 : 0``) and X = x on
       build/verilog/tt_025C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_2.v. In ngspice the kit's netlist held X at 12.6
       mV against 100 kOhm to 1.8 V with VPWR at 0 and SLEEP at 1.8 V (X6 and X8 pull X to VGND), and at 0.65 V with
       SLEEP at 0. The power bench (build/specify/CORNER/CELL/power.v) holds SLEEP at 0 in both of its states, so no
       test reaches this case, and the manual says that the kit's models "do this with a user-defined primitive". The
       model follows the power_down_function "(!VPWR+VGND)", which the kit's Liberty also states, so a power-aware
       simulation with these models shows x where the kit's models show the clamped 0.
     - high
     - The cell file gives the isolation output of isobufsrc_2 and isobufsrc_16 ``held_without_power = "SLEEP"``, and
       the model lifts the power_down_function while SLEEP is high and VGND is on, as the kit's model does; the Liberty
       keeps the kit's power_down_function. The power testbench adds a state under the condition, where X must keep 0
       with VPWR off and read x with VGND off. tests/held.rs holds the key to the kit's netlist with VPWR off (12.6 mV
       and 1.6 mV held, 0.672 V for inputiso0p_1, which has no key), and tests/specify.rs fails a model without the
       hold. A condition that names other than inputs, never holds or gives both levels fails the cell file.
   * - 2
     - A wrong function on a cell that ABC does not place passes ``make map``. With the six libraries of tt_025C_1v80
       copied and one function edited (isobufsrc_16 to "(A&SLEEP)" or "(!A)", isobufsrc_2 to "(A)"), ``tilk merge``
       wrote the library and ``make map`` printed "23 cells, equal to the RTL" each time, because the netlist uses only
       clkinvkapwr_1, inputiso0p_1 and inputiso1n_1 at every corner. ``tilk merge`` also takes a function that leaves
       an input out ("(!A)" on a two-input cell). The manual's "A library whose function is valid but wrong therefore
       fails the proof" holds only for the three cells in the netlist, and its list of cells outside the proof names
       clkbufkapwr_8 and isobufsrc_16 but not isobufsrc_2. The issue asks that a broken function never pass the
       mapping silently. signoff's logic group, not the mapping, is what catches such a function.
     - medium
     - ``tilk merge`` holds each library's function to the function of cells/lpflow.toml over every input state and
       to its pins, so a wrong function of any cell fails the mapping step whether ABC places the cell or not (unit
       tests: "(A&SLEEP)", "(!A)", a cell the cell file lacks, other pins). tests/mapping.rs shows the merge failing
       on "(A&SLEEP)" and the proof failing on a merged library edited past the merge. The manual says which cells
       the proof covers.
   * - 3
     - ABC needs an inverter and a buffer in the merged library, and ``tilk merge`` checks only the count of classes.
       For {clkinvkapwr_1, isobufsrc_2, inputiso1n_1}, {clkbufkapwr_8, isobufsrc_2, inputiso1n_1} and {clkinvkapwr_1,
       inputiso0p_1, inputiso1n_1}, copied from build/liberty at each corner, merge wrote "(3 cells in 3 classes)" and
       Yosys stopped with "ERROR: ABC failed with status B", naming no cell. The five cells left at ss_100C_1v60 without
       clkbufkapwr_8, or without clkinvkapwr_1, stopped the same way ("5 cells in 3 classes"), as did the six with
       clkbufkapwr_8's function edited to "(!A)". A lost buffer or inverter, which may stand on the pending list with
       status 3, therefore fails ``make map`` in judge with that message, and in CI the loss of any of the
       three sample cells at ss_100C_1v60 or ff_n40C_1v95 fails it (two classes, or no buffer). The Makefile comment
       and the manual give three classes as the whole reason for the sample at ss and ff, and say that the inverter and
       isobufsrc_2 "implement any logic", while ABC never places clkbufkapwr_8 and the sample needs it to avoid this
       crash. No test has a library without a buffer or without an inverter.
     - medium
     - ``tilk merge`` fails a library without an inverter or a buffer, naming the lack and ABC (unit test with three
       classes and either missing). The Makefile comment and the manual give both rules as the reason for the sample
       at ss and ff, and say that a lost inverter or buffer fails ``make map`` at its corner with that message.
   * - 4
     - The plot check passes wrong plots, since it counts curves, points and labels and never compares values. Plots
       drawn from a copy of isobufsrc_2 at tt_025C_1v80 with cell_rise and rise_transition exchanged (the two
       tables of an edge share a shape, del_1_10_11 for A to X and del_1_10_13 for SLEEP to X) passed ``tilk plots`` against the true library ("2 plots, each with a curve for
       every input transition of its four tables", status 0). A writer that scales both panels of a kind to the fall
       table alone (``span(&[&arc.tables[1]])`` and ``span(&[&arc.tables[3]])`` in src/plot.rs) passed ``cargo test
       --release --lib plot`` and ``--test plot``, because small.lib's fall tables are the larger in both kinds, so the
       shared axis is tested in one order only. On the tt_025C_1v80 libraries the same writer clipped all 10 cell_rise
       curves of isobufsrc_2_SLEEP_X.svg flat at the top of the chart (y = 76 px), and ``tilk plots`` passed them.
     - medium
     - ``tilk plots`` reads each axis's scale off its tick labels, by a fit through at least two, and holds every curve
       point to its own table entry within 1.5 pixels and inside the plotting area (``plot::check``). Plots of a
       library with cell_rise and rise_transition exchanged fail against the true one, tests/cases/plot/crossed.lib
       sets each shared axis by rise in one arc and by fall in the other, a point moved 2 pixels fails and 1 pixel
       passes, and a panel with fewer than two labels on an axis cannot be checked. With the writer scaled to the fall
       tables alone (an edit not committed), 16 of the 18 real libraries fail as clipped.
   * - 5
     - The cost of the larger CI sample is not measured, and the figures given for it cannot be read from the file
       they cite. The manual gives 209 s and 156 s "of ngspice CPU time (build/runs.csv)" for clkbufkapwr_8 and
       isobufsrc_2 at ss_100C_1v60 and ff_n40C_1v95, but build/runs.csv of that run (68 decks, 14154 points, 1954.6 s)
       holds deck seconds only, and its rows of those cells sum to 242.2 s and 228.2 s. That is about 4 minutes on two
       workers beside the sample stage's 4 min 11 s of commit 64407db. The stage table still reads "Liberty sample (six
       cells at tt, the inverter at ss and ff)", "The whole run stays 35 minutes under the 45-minute mark" predates the
       change, and no CI run on two cores after it is recorded. The reason given for isobufsrc_2, that its samples at
       tt_025C_1v80 are committed, does not bear on ss and ff, where only the inverter's samples are rebuilt.
     - low
     - The sample at ss and ff takes inputiso1n_1, the cheapest cell of a third class (91.9 s and 76.7 s of deck time
       in the main job of c659349, against 143.4 s and 109.1 s for isobufsrc_2), and the manual cites deck time, not
       CPU time. The CI stage table gives the clean-clone run after the change, with each stage's time on two cores.
   * - 6
     - The plan and the design review still prescribe what this issue replaced. architecture.md (section CI and run
       time) and doc/design_review.rst row P4 map an inverter-only tests/cases/clock_chain.v at ss_100C_1v60 and
       ff_n40C_1v95, which ABC cannot map, because one cell is one class (Yosys passing the six one-cell libraries
       gave "Library with only 1 cell classes cannot be used." for each). P4's last column still says that the mapping
       is not built (own:yosys_mapping), although that row has left signoff/pending. The change of a reviewed fix
       is not recorded in the review.
     - low
     - Row P4 of this file now says how the mapping was built. The plan is not the project's to edit, so its
       clock_chain.v stands on signoff/pending as own:plan_clock_chain.
   * - 7
     - No test makes Icarus's delay differ from the specify value, so the half of ``tilk specify`` that runs Icarus
       is never shown to fail. With the comparison at src/specify.rs line 395 switched off (``if false && ...``),
       ``cargo test --release --test specify`` and ``--lib specify`` passed (8 and 3 tests). Every failing case of
       tests/specify.rs is caught by the text against the library first, because Icarus takes the edited value. A
       model whose timescale reads ``1ps / 1ps`` is a case only Icarus sees: the unchanged ``tilk specify`` failed it
       ("icarus 0.000 ns, specify 0.101 ns") and the build with the comparison switched off passed it.
     - low
     - tests/specify.rs: a model whose timescale reads 1ps / 1ps keeps values equal to the library's and fails on
       Icarus's delay alone, on every path edge.

Review of the changes of issue 17
---------------------------------

This review was made without earlier work on the code. Issue 17, commits 1734d7d and a414131, the plan's section
Miller coupling factor with its subsection Victim nets, findings P1, P6, P7 and P8 of the plan's review and the
reference's section Definition were read. In a worktree of a414131 with its own target folder these were run: the
release build, ``tilk miller benches`` (26 decks in 2.3 s on two workers), ``tilk miller step --x 0.001 --aggressor
opposite``, ``tilk miller ramps`` at offsets of -25, -12.3456789 and 7.77777777 ps, ``cargo test --release --lib --
coupling:: miller::`` and ``--test coupling``, two ngspice decks by hand (``$&`` expansion against ``alter`` from a
vector, and a ``meas`` that fails), one scratch test of ``coupling::trace`` on two logs, and five edits of the scratch
copy, each restored after the benches and tests had run on it (charge_sign.patch, theta of a falling edge, no
halvings, ``alter cg = $&total`` and a largest time step of 30 ps). ``make check``, ``.ci/run`` and ``signoff`` were
not run. These checks held. The benches gave the manual's table and deviations on both edges (5.05e-5, 1.40e-4,
1.1e-15 and 0). With charge_sign.patch the unequal ramps read -1 on both edges, the bench printed "ramps_unequal:
misses its closed form" with status 1, and charge_factor_by_hand failed. Mirroring leaves k_charge unchanged, since it
is the ratio of two mirrored differences, so a falling victim is measured as the reference defines it. ``meas`` keeps
seven digits (found = 6.941462e-10 at x = 0.001, 4.8e-7 tau below tau ln(2(1 + x)), as the manual says), ``$&`` keeps
six even with numdgt=15 (1.23457E-12), and ``alter`` from a vector keeps all of them. A failed ``meas`` leaves
``delay`` at the previous run's value, but ngspice prints an Error line, which fails the trace, so it never becomes a
value. No path gave a value where the rules ask for a miss or a pin. The deck and ``coupling::bisect`` make the same
comparisons on the same seven-digit delays, and the replay rejects any other order of runs. ``charge_factor`` takes
t0 and t_theta from its caller, which fits the victim issue's 1 percent point of the uncoupled run and its crossing
past the margin.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 36 12

   * - #
     - failing case
     - severity
     - fix
     - status
   * - M1
     - The step benches and tests/coupling.rs cannot see the resolution that P6 asks of them. The grounded delay of an
       RC is linear in k, and the final k is interpolated between the last bracket's two runs, so the interpolation
       alone finds k. With every halving count set to 0 (two runs, the zero-load end and k = 4) all four benches
       passed with a largest deviation of 5.8e-5, x = 0.001 included, and tests/coupling.rs passed too. Only the unit
       tests with fixed counts failed. With ``alter cg = $&total``, the six-digit hazard that the manual names, k at x
       = 0.001 moved by 3.1e-3 and every test and bench passed. With the largest time step at 30 ps (tau/33) in place
       of 1 ps the benches passed with 5.4e-4, so the manual's account that the 1 ps step and its error estimates
       resolve 1e-5 tau is not what the runs show. A cell-driven victim, whose delay is not linear in its load, does
       depend on the bracket, and no end-to-end check would notice issue 10's 12 halvings coming back.
     - medium
     - Each step point is also judged on its last bracket, at most 0.002 wide and holding the closed form within the
       simulation's tolerance, and on a bound of Tilk's own near the measured deviation (1e-3 catches the ``$&``
       rounding). tests/coupling.rs asserts the bracket and gives one bisection a grounded delay that is not linear
       in k (a level-1 MOSFET inverter as driver), so that interpolation alone misses it. The manual says what sets
       the step bench's precision, with the figure of a run at a coarser step.
     - resolved: the step benches are held to 0.001 (half the last bracket), which the six-digit capacitance fails
       at x = 0.001 (3.09e-3, run by hand); tests/coupling.rs bisects a load that is not linear in k, where no
       halving fails the doubling test; the manual now gives the step study (1 to 100 ps) and says that the two
       runs' errors nearly cancel
   * - M2
     - decks/miller_ramps.sp sets each aggressor start with ``alterparam start = $&value``, which keeps six
       significant digits. The bench's offsets lie on a 5 ps grid, so its starts survive, but a hand run off the grid
       does not. ``tilk miller ramps --victim-ramp 100p --aggressor-ramp 40p --aggressor opposite`` gave 2.617285
       against the closed form 2.617284 at ``--offset -12.3456789p`` and 1.611110 against 1.611111 at
       ``7.77777777p`` (the start of 47.777777 ps ran as 47.7778 ps), about 1.1e-6 apart and past the 1e-6 bound that
       the manual puts down to the nine digits of the waveform files. The victim issue will move its aggressor by
       offsets from a golden-section search, and through the same expansion the offset written to the k table would
       not be the one simulated.
     - low
     - Tilk writes each start into the deck as a literal, one ``alterparam`` line for each run, or computes the
       closed form from the start as ngspice takes it. A test holds a point off the grid to the 1e-6 bound, and the
       manual names the expansion among the limits of that bound.
     - resolved: decks/miller_ramps.sp sets the aggressor with ``alter @vaggressor[pwl]`` from a vector; the two
       offsets off the grid now come out 5.6e-10 and 3.9e-10 from their closed forms
   * - M3
     - The engine does not yet hold what the victim issue puts in one deck (the uncoupled run, two searches and two
       bisections). ``coupling::trace`` accepts exactly one coupled delay and one bisection, and no other line that
       begins "tilk " anywhere in the log. On the log of the x = 0.001 step bench, a copy with two bisections failed
       with "log line 494 follows the end of the bisection: tilk coupled", and one search line put ahead of it failed
       as "out of order or garbled". decks/bisection.sp keeps its state in deck-wide vectors (low, high, delay, runs,
       phase), which a search in the same deck would share. The bisection also reads ``coupled`` inside ngspice, while
       ``meas`` gives the first or last crossing without the 5 percent noise margin of P1 and P7, and the replay takes
       ``coupled`` from the log unchecked. The setup crossing with its margin would thus have to be written in the
       control language with no Rust twin to hold it to, or the configuration needs a second deck and model load.
     - medium
     - Each bisection section takes a name, used in its echo lines and its vector names, and ``trace`` reads the
       section of that name among other lines. The search writes the waveform of its extreme with ``wrdata``, Tilk
       measures the crossings with the margin from that file (waveform::crossings with a margin, tested on the dip
       cases of P1), and the replay fails when the deck's coupled delay differs from Tilk's by more than a stated
       tolerance. If the margin is left to Tilk alone, the bisection runs in a second deck with the coupled delay
       written in, as tests/cases/coupling/rc.sp does, and the victim stage's budget counts the second model load.
     - resolved in part: each bisection section takes a label and ``trace`` reads its own lines among others
       (unit test of two bisections in one log); the step bench's coupled delay is measured again on its waveform
       file and must agree to 1e-6. The crossing past the noise margin and its check against the deck's own are the
       victim issue's (issue 18)
   * - M4
     - No test or bench has an output threshold other than 50 percent, so theta of a falling edge in the mirrored
       frame is never checked. With ``Levels::theta`` returning output_threshold_pct_fall / 100 for a falling edge in
       place of 1 minus it, the unit tests, tests/coupling.rs and all four benches passed. sky130_fd_sc_hd gives 50
       percent at all three corners, so no figure changes now, but a library with other thresholds would give the
       ramp benches a wrong closed form on falling edges (at 40 percent a window of 0.4 tr in place of 0.6 tr).
     - low
     - A unit test of ``Levels::theta`` and ``ramp_closed_form`` with output_threshold_pct_fall = 40 against a hand
       value for a falling ramp (window 0.6 tr), and ``ramp_factor`` on such a ramp file.
     - resolved: a unit test of a falling victim with a 40 percent threshold, by hand 1 + 1/0.6, fails with theta
       of a falling edge taken as the fall threshold itself

Review of the changes of issue 18
---------------------------------

This review was made without earlier work on the code. Issue 18, commits 6e26ab5 and cec38b9, the plan's subsection
Victim nets, findings P1, P2, P5 and P7 of the plan's review, the reference's section Definition and the review of
issue 17 were read. With the release build of cec38b9 these were run on cores 6 and 7 with two workers: ``tilk
victims`` on clkinvkapwr_1 at tt_025C_1v80 for all 24 configurations (21 s), for ``--pick 0.5:2:0.25`` at margins of
0.03, 0.05 and 0.10, for ``0.5:5:0.25`` alone, and the CI sample of the Makefile with ``--pending signoff/pending``
(14 configurations, 36 s, status 0). The waveform files of the x = 0.5 setup extreme were read with a short script. In
a worktree of cec38b9 with its own target folder, ``cargo test --release --lib -- victim:: coupling::`` and ``--test
victim`` were run against eleven edits, each restored afterwards: the hold aggressor in the setup direction, both
aggressors of a falling victim in the rising victim's directions, the deck's crossing kinds swapped, the deck's margin
halved, one waveform name changed (with a pending file of two rows), START_SHARE = 0.1, Cg and Cc swapped, LOAD_INDEX
= 3, the input shift switched off, and in plot.rs the scale 1e9 and each curve drawn less its uncoupled delay. ``make
check``, ``.ci/run`` and ``signoff`` were not run. These checks held. The aggressor's 50 percent crossing lies at t50
plus the offset to the printed digits (522.197 ps for the falling x = 0.5 setup extreme), and its time between the
slew thresholds is the quarter of the victim's 182.5 ps that the table gives (45.62 ps). The range is Tv + Ta from the
20 to 80 percent times, t0 is taken at 1 percent of V, and a falling victim is mirrored with its thresholds. The deck's
search and ``coupling::search`` take the same coarse offsets, golden-section steps and first of equal delays, and any
other offset or run count fails the replay. The ``$&`` rounding of ``td`` in the crossing loop is harmless, since
each crossing is held to Tilk's own within 1e-6, and the deck's delays are differences of seven-digit ``meas`` values
that the replay reads as printed. The coupled runs at the far end of the range give the uncoupled delay within 0.05
ps, so the two time steps agree. The halved margin in the deck was caught at run time (status 1 on x = 0.5), and the
swapped Cg and Cc were caught by a miss at x = 0.75. The setup extreme at x = 0.5 sits on the margin as P7 says
(excursions of 54 and 58 mV at 3 percent, 97 and 99 mV at 5, 186 and 192 mV at 10), with k_delay 3.423, 3.359 and
3.250 rising and 3.214, 3.187 and 3.143 falling. Note that every setup k_charge with the quarter-speed aggressor reads
3.041, which is 1 + 1/(0.5 - 0.01), the ceiling that the 1 percent window gives when the whole aggressor swing lies
inside it, so that factor tells nothing about the cell there.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 36 12

   * - #
     - failing case
     - severity
     - fix
     - status
   * - V1
     - Tilk never reads the aggressor from its waveform, so its direction, offset and ramp are the deck's word. With the
       hold aggressor in the setup direction on both edges, and again with a falling victim's two aggressors swapped,
       the unit tests and tests/victim.rs passed, and ``tilk victims`` wrote k_delay = k_charge = 1.000 with status 0.
       The search takes the first of the equal delays on the flat tail (run 6 of 11), which is not an end of the range,
       and the hand k_charge agrees because that aggressor lies outside the window, where its sign does not count.
       With the input shift switched off, so that early aggressors start before time zero, ngspice gave no error and
       the slow-aggressor hold k moved from -0.152 to -0.305 (rise_x0.25_s2_a1) and from -0.213 to -0.384 (fall), again
       unseen. tests/victim.rs runs a rising victim alone.
     - high
     - For every run Tilk measures v(aggressor) on the waveform file: its rails at the start and the end against the
       search's direction, its 50 percent crossing against t50 plus the offset, and its time between the slew
       thresholds against the share of the uncoupled transition, each to SAME_TIME. It also checks the earliest start
       against the guard and each run's input crossing against the uncoupled one. tests/victim.rs also runs a falling
       configuration, asserts that the setup delay lies above and the hold delay below the uncoupled one, and asserts
       that the hand k_charge window holds part of the aggressor ramp.
     - resolved: each run's aggressor is read from its waveform (at its rail at time zero, one 50 percent crossing in
       the search's direction at t50 plus the offset, its transition); tests/victim.rs runs both edges at x = 0.5,
       and the swapped hold direction now fails both victim tests (run by hand, the edit then undone)
   * - V2
     - The delay that each run prints, which the search ranks and the bisection matches, is never held to Tilk's
       crossing of the search's kind. Only first, last, the count and the excursion are compared. With the deck's setup
       measured to the first crossing and the hold to the last, every test passed, and x = 0.5 ran with status 0. The
       setup k_delay fell from 3.359 to 3.108 (rise) and from 3.187 to 3.060 (fall), and the line said "0 searches with
       a noise event", because the search had moved to an offset with one crossing. The table's coupled delay is
       Tilk's, and k_delay comes from the deck's, so the two can describe different crossings.
     - high
     - search_result compares each printed delay with Tilk's last crossing (setup) or first crossing (hold) minus the
       input crossing, to SAME_TIME, and a unit test feeds measure a two-crossing run whose printed delay uses the
       other crossing.
     - resolved: each run's printed delay is held to Tilk's own crossing of the search (last or first); the setup
       search given the first crossing now fails both victim tests (run by hand, the edit then undone)
   * - V3
     - A run error whose text does not begin with the deck's name loses its configuration. This covers a missing or
       garbled waveform, a missing column and a waveform without its crossings. The key then becomes
       own:victim:CELL/CORNER/deck/SEARCH and the reason names a worker folder. With one waveform name changed, both
       x = 0.5 configurations missed under .../deck/setup and .../deck/hold. Two rows under those keys made the run
       pass with status 0, and the same rows were also printed as "not judged", so they can never go stale. A
       disagreement between the deck and Tilk (a replay or a crossing) is a fault of the code, yet it becomes a miss
       that a row can list. A cell whose every configuration fails gets no k table, no plot and no summary line, and an
       earlier table in the same build folder stays. Nothing tests the pending logic of ``tilk victims``.
     - medium
     - The pool returns each job's configuration with its result, so that every miss carries its own key. A missing or
       garbled waveform and any disagreement between deck and Tilk fail the run, and a row cannot list them. The
       cell's earlier table and plot are removed before its configurations run. A test covers a listed miss, an
       unlisted miss, a stale row and a row of a configuration that did not run.
     - resolved: a job carries its configuration; a deck that ngspice cannot run is a miss of that configuration, a
       disagreement between deck and Tilk fails the run and cannot be listed, a failed configuration keeps its miss rows
       in the table; victim::listing holds the pending logic with a unit test
   * - V4
     - Tests that the issue lists are missing or do not bite. No test gives measure a missing or garbled waveform
       (only read_log is tested). START_SHARE = 0.1 (t0 at 10 percent, setup k_charge 3.5 in place of 3.041) and
       LOAD_INDEX = 3 passed every test, since the hand k_charge takes t0 and the window from the engine and nothing
       compares a configuration with the kit grid. In cargo test the deck's crossing loop never meets a second
       crossing, because the tested configuration has one crossing in both searches, so the deck with the halved
       margin passed cargo test and was caught only by a run at x = 0.5.
     - medium
     - Tests of measure on a run folder with one waveform removed, one truncated and one without v(aggressor), each
       failing with the file's name. tests/victim.rs finds t0 itself on the uncoupled waveform, and checks cg, cc and
       the input transition in the deck against the kit's fifth load and second slew read by hand. It also runs the
       x = 0.5 setup, which has two crossings (97 mV), so that the deck's loop and margin_crossings meet on a real dip.
     - resolved: tests/victim.rs checks the kit's fifth load and second transition by their values read off the
       Liberty, t0 at 1 percent of V on the uncoupled waveform, two crossings at the x = 0.5 setup extreme, and fails a
       missing, garbled or swapped waveform and a garbled log
   * - V5
     - The margin guards returns only. A hold search takes the first crossing however little the victim rises past
       theta V, so a poke of a few millivolts above it, followed by a return past the margin, sets the hold delay.
       This is the glitch of P1 in the other direction. Every hold search of clkinvkapwr_1 at tt (24 configurations)
       and of the CI sample had one crossing, so no figure moves now.
     - low
     - The hold crossing counts only when the victim goes on to theta V plus the margin before any return, or the
       manual states that the rule guards returns only and gives the number of hold searches with more than one
       crossing in the main job's run.
     - kept: the margin applies to returns, as the plan defines it; the manual states the property and that no hold
       search of the main job's run had more than one crossing
   * - V6
     - The coupled transition of a two-crossing setup spans the noise event. For fall_x0.5_s2_a0.25 it runs from the
       lower crossing at 343.3 ps to the upper crossing at 673.9 ps, 330.6 ps against 182.5 ps uncoupled, while the
       victim's last rise starts from the dip at 0.80 V (mirrored) at 560.2 ps. The path design will look up the next
       stage with this value (R3), where it reads as a slow input.
     - low
     - The manual defines the coupled transition of a run with several crossings. The table also gives the transition
       at the crossing used (the swing between the slew thresholds over the slope at t_theta), and the path check
       decides which of the two the SDF takes.
     - kept: the definition stands and the manual states it with the 330.6 ps case; the path design issue decides
       which transition its next stage takes
   * - V7
     - The left end of the range is not quiet with the fifth input transition. For rise_x0.5_s5_a0.25 the hold run at
       -(Tv + Ta) gives 167 ps against 254 ps uncoupled (fall 159 against 253), because the input's 282 ps ramp begins
       before the victim's transition and the charge that the aggressor injects while the driver is weak decays
       slowly. Here the extreme lies inside the range (run 2 of 11), but a slower corner can put it at run 0, a miss.
     - low
     - The manual gives the delay at both ends of the range for the fifth slew. If the main job's run shows hold misses
       at the left end, the left end follows the start of the input ramp, as a change to the plan after a review.
     - kept: the range is the plan's; the manual states the case, and an extreme at the end stays a miss
   * - V8
     - The coupling plot's values are never read back. With the scale set to 1e9 (offsets and delays drawn in
       nanoseconds under axes in ps), and again with each curve drawn less its uncoupled delay, the plot tests passed.
       They count the points of each panel and look for the labels.
     - low
     - A test reads the coupling plot's scales off its tick labels, as ``tilk plots`` does, and holds every point and
       each dashed uncoupled line to its value within 1.5 pixels.
     - resolved: plot::check_coupling reads every coupling plot back after it is written (each point within 1.5
       pixels on the tick-label scales, each uncoupled delay); tests fail a plot in ns, one minus its uncoupled delay,
       a missing curve, a moved uncoupled delay
   * - V9
     - ``--margin`` changes neither the output paths nor the pending keys. The margin study that the issue asks for, run
       into the default build, overwrites build/miller/CORNER/CELL.csv and misses.csv, and its misses are judged against
       rows written for 5 percent.
     - low
     - A margin other than the default writes under its own folder (miller/margin_0.03) and skips the pending check,
       or needs a build folder of its own.
     - resolved: a margin other than 0.05 writes to build/miller/margin_SHARE and build/plots/margin_SHARE, and
       --pending is refused with it

Review of the changes of issue 23
---------------------------------

This review was made without earlier work on the code. Issue 23, commits 4f93061 to 5a4ad85, the plan's section Small
design, SDF and paths, findings P2, P3, P9 and Q1 to Q6 of the plan's review, the reviews of issues 17 and 18 and the
manual's section Path design were read, with src/design/, the ``design`` function of src/main.rs, the victim.rs changes,
tests/design.rs, the three case files, sta/path_design.tcl and .ok, the Makefile targets design and design-reads and the
sdf_swap fault. On cores 4 to 7 OpenSTA was run by hand on the main job's tt_025C_1v80 files (report_net and
report_checks with capacitance and slew of each view, the SDF from clk_in to d_out with each launch edge, and copies of
the min SPEF with n_d1 set to 0.5 fF under ``-pin_cap_included`` and to -0.4 fF without it). u_iso1n's IOPATH was looked
up again by a short script from the written library, the nets.csv rows and the pin capacitance, and agrees to 0.01 ps
on both edges and columns. In a worktree of 5a4ad85 with its own target folder, ``cargo test --release --test design``
and ``--lib design::`` were run on one batch of four edits, and a release ``tilk design --corners tt_025C_1v80 --workers
2`` was run with n_ck's rising setup forced to a miss and a pending file that lists it. Each edit was undone afterwards
and the worktree removed. ``make check``, ``.ci/run`` and ``signoff`` were not run. These checks held. Each stage's input
transition follows its sense: n_ckb's rising decks take n_ck's falling coupled transitions and n_d1's take n_ckb's
rising ones, in nets.csv and in the SDF. OpenSTA takes the SDF's min and max columns (a rising launch from clk_in gives
0.48120 ns at min and 0.70683 ns at max, the columns summed), and the typical column agrees with
OpenSTA's arc delays on the coupled SPEF within 0.5 ps on every stage of the longest path. The coupled SPEF gives
OpenSTA Cg + Cc + Cpin on every net, and the fold choice is the one that the issue names.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 36 12

   * - #
     - failing case
     - severity
     - fix
     - status
   * - D1
     - A miss anywhere but on the last net of a branch stops Tilk instead of standing on the pending list. With n_ck's
       rising setup forced to a miss and a row listing own:design:tt_025C_1v80/n_ck/rise/setup, ``tilk design`` ended
       with status 2 after the first level ("the net n_ck upstream missed, so its transitions are not known"). No
       nets.csv was written, nothing was judged against the row, and under ``make`` the later corners never run. The
       ``?`` on ``victims::slews`` in ``measure`` turns the upstream miss into a run error. A listed miss on a last
       net does not pass either: ``views::write`` is skipped as a whole, so the coupled SPEF goes too, and ``make
       design-reads`` then fails on the missing files.
     - high
     - A net whose upstream missed becomes a miss of its own ("upstream n_ck missed") with what was measured, nets.csv
       is written, and the rows are judged. The coupled SPEF is written whatever misses, since it takes no k.
       design-reads reads the SDF and folded views only of a corner that has them, and fails when one is missing
       without a listed miss. A test forces a miss on the first net and on a last net.
     - resolved: a net downstream of a miss is a miss of its own and the run goes on; nets.csv, misses.csv and the
       coupled SPEF are written whatever misses, and design-reads skips only the views that misses.csv explains; a
       unit test takes a missed upstream edge
   * - D2
     - Q3's case is still wrong in OpenSTA and is only documented. With ``-pin_cap_included`` OpenSTA floors the wire at
       zero, and it does so without the option too: n_d1 written as 0.5 fF, or as -0.4 fF without the option, read
       as 0.91 to 1.01 fF, the pins alone. A min fold below the receivers' pins, which is exactly a hold k below
       -Cg/Cc, so gives a hold total that is too slow, as Q3 said. Tilk neither refuses nor lists such a net. The
       folded test's n_ckb case (0.7 fF against 2.2 fF of pins) checks the text, which OpenSTA reads as 2.2 fF. No
       net of the main job's run reaches the case (n_d1's hold k of -0.93 against -1 comes closest).
     - medium
     - ``tilk design`` compares each min fold with the larger of the receivers' rise_capacitance and fall_capacitance
       and writes such a net as a miss of the min SPEF (own:design:CORNER/NET/min_fold), which leaves the SDF, where
       the lookup takes the load down to zero, as the only view that holds it. A test reads a folded file with such a
       net in OpenSTA and asserts the load that report_net gives.
     - resolved as a miss: a net whose min fold lies below its pins stands as own:design:CORNER/NET/min_fold and the
       min SPEF is not written; no net of the main job's run reaches it
   * - D3
     - The tests pass with a broken measurement or a broken pinned triple. With four edits at once (the setup deck at
       the upstream hold transition and the hold deck at the setup one, Cpin left out of the victim's load,
       ``pin_capacitance`` also counting the driver's output pin, and the setup and hold measured delays swapped in
       the pinned triple), the five tests of tests/design.rs and the 18 unit tests of design:: passed. No test builds
       the victim jobs or calls ``pin_capacitance``, and every search of the triple test has pinned = false.
     - medium
     - The jobs of ``measure`` are built by a function of their own, and a test holds each net's three decks to the
       upstream transitions of the causing edge and to ground = Cg + Cpin. ``pin_capacitance`` is held to the
       committed library's A pin by hand (clkinvkapwr_1 for n_ck). The triple test gets a net with a pinned hold k on
       one edge and asserts that its measured delay stands in the min column alone.
     - resolved: tests of the decks' loads and transitions (deck_configurations), of the receivers' pin capacitance
       against the committed library, and of a pinned column
   * - D4
     - A triple can come out unordered. u_isobig A to X fall reads (0.13814:0.13682:0.13778) at tt_025C_1v80,
       (0.20776:0.20546:0.20696) at ss_100C_1v60 and (0.10764:0.10675:0.10728) at ff_n40C_1v95, so the min lies above
       the max. The load is the port's own at every column, and the min column takes n_iso's falling hold transition
       (81.1 ps at tt), which is slower than the setup one (80.3 ps) and, by the typical column, than the uncoupled
       one. A hold alignment does not give the fastest input edge, and nothing checks the order.
     - medium
     - Every triple is checked for min <= typ <= max before the SDF is written, and a triple that fails is reported
       with the stage and the transitions. The manual states which transition the min and max columns take when the
       hold run's transition is the slower one, for example the smaller and the larger of the three measured
       transitions, as a change to the plan.
     - kept: the triple follows the issue's construction; tilk design prints each triple out of order (u_isobig A to X
       fall at every corner) and the manual states why
   * - D5
     - The checked path and the aggressors are not checked, though the path check of issue 24 builds on them.
       ``check_inputs`` asks only that start and end are ports. A reversed [path] (start = "d_out", end = "clk_in"), a
       path that does not connect, one of fewer than three stages or two coupled nets, or one through isobufsrc_16
       is accepted. An aggressor may be any input port, so clk_in, sleep or another net's aggressor passes, although
       the path check launches, holds or searches that port on its own.
     - medium
     - ``check_inputs`` requires an input start and an output end joined by a chain of instances through nets of the
       file, with at least three stages, two coupled nets and no isobufsrc_16. Each aggressor must be an input port
       that nothing else in the netlist uses, one a net. Each rule has a case in
       inputs_that_disagree_stop_with_the_file_and_line.
     - resolved: check_design refuses a checked path that does not run from its start to its end through data pins,
       one shorter than three stages or two coupled nets (the limit tested both ways) or through isobufsrc_16, and an
       aggressor that an instance reads or that two nets share
   * - D6
     - Other inputs are accepted that should stop with the file and line. The SDC's set_case_analysis rows are read
       into ``Constraints::cases`` and used nowhere, so an SDC that isolates u_iso1n (sleep_b at 0) or leaves iso_sleep
       without a case is accepted, while the victim decks hold the side states of the cell file. A wire with two
       driving outputs is accepted, and the first driver is measured while the second is left out of the SPEF's
       ``*CONN``. A pin that the cell lacks is accepted on a port net. The SDC's units are fixed at ns and pF, not taken
       from the library's header.
     - low
     - ``check_inputs`` holds each side input of the netlist to a case of the SDC equal to the state of the cell file's
       data arc, and refuses a net with two drivers and a pin that the cell file lacks. The SDC values are scaled by
       the header's time and capacitance units. Each rule gets a case in the test.
     - resolved in part: pins the cell lacks or leaves open, a net with two drivers, and a side input whose case
       analysis differs from the data arc's side state are refused; the SDC's units stay ns and pF, the kit's
   * - D7
     - What issue 24 reads is not all written. nets.csv has no row for the typical decks, so the uncoupled transition
       that feeds the next stage's typical column and the typical decks' input transitions are printed only on stdout.
       The SDC has no clock and no output delay, so ``report_checks -rise_from clk_in -to d_out`` prints "No paths
       found" unless ``-unconstrained`` is given, as design-reads does. A create_clock on clk_in would make u_ckbuf
       and u_ckinv an ideal clock network of zero delay.
     - low
     - nets.csv takes a row for each typical deck (search "typ", with its input and uncoupled transitions). The
       manual's section Path design says that the path check reports with ``-unconstrained`` and that the design has
       no clock.
     - resolved in part: nets.csv holds a typ row for each net and edge; the clock question is the path check's
   * - D8
     - The SPEF's pin capacitance does not mean what OpenSTA takes. The folded files say ``*DESIGN_FLOW "PIN_CAP
       INCLUDED"``, which is not one of IEEE 1481's values (NONE, INPUT_OUTPUT, INPUT_ONLY). Tilk's Cpin is the pins'
       ``capacitance``, while OpenSTA subtracts rise_capacitance or fall_capacitance by edge. n_d1's min fold, written
       as 1.395 fF, is read as 1.30 to 1.49 fF, about 7 percent either way, and the coupled view's pin load differs by
       up to 0.05 fF from the one that k was measured with.
     - low
     - The folded files say ``PIN_CAP INPUT_ONLY``. The manual gives OpenSTA's reading of n_d1 in the min view and the
       spread of rise and fall pin capacitance on the checked path's nets, or the victim decks take the larger of the
       two pin capacitances.
     - resolved in part: the folded files say PIN_CAP INPUT_ONLY; Cpin stays the pins' capacitance, which the manual
       states
   * - D9
     - The side inputs' IOPATHs (SLEEP, SLEEP_B) carry the factors of the A arc, whose output edge comes through other
       devices (isobufsrc's SLEEP pull-up against A through the inner inverter). Every OpenSTA run disables these arcs
       by case analysis, and no test looks at them, so a wrong triple there is never seen.
     - low
     - The manual states that these triples are written for other readers and are not checked. Alternatively they
       take k = 1 in all three columns (the coupled SPEF's delay), which claims nothing that was not measured.
     - kept: the side inputs' arcs take the data arc's factors, as the manual states; case analysis turns them off in
       every OpenSTA run
