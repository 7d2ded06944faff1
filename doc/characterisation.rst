Characterisation
================

The Liberty of the library (lib/plaid_CORNER.lib) and its Verilog models (verilog/plaid.v)
are written from ngspice runs on the netlists that ``signoff extract`` writes, with the
kit's models, by ``make lib``. plaid/characterise.py runs the cells, plaid/liberty.py writes
one Liberty a corner and plaid/verilog.py writes the models from the typical Liberty.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15

   * - corner
     - process
     - VDD
     - temperature
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - -40 C

Arcs
----

Each run is one ngspice process, held to one thread, that sweeps its whole table with
``alterparam`` in a control loop. A run starts from its stated input levels, and each event
moves one input. The events that the run tables ramp at the table's slew, and the others
ramp in 50 ps. Every event is followed by 1.5 ns, and one that moves the output by a further
20 ns per pF of load. At the end of a tabled event's time the output must lie within 10 % of its rail, and the charge still to come (the
supply current then, over a tenth of the window) must be under 1 % of the charge drawn or
under 1 fC, or the run fails. The input is a straight ramp whose
20 % to 80 % time is the index slew. Delay is taken at 50 % and slew from 20 % to 80 %, as in
the kit's Liberty, and the indices are the kit's (slew 18.6 ps to 2.51 ns, load 1 fF to
300 fF). INV_X1 and BUF_X4 have 7 by 7 tables. C2R has 5 by 5, on the first, second, fourth,
sixth and last index values.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - cell
     - arc
     - when
     - runs
   * - INV_X1, BUF_X4
     - A to Y
     -
     - A rises, then falls, in one transient
   * - C2R
     - A to Y, rise
     - B
     - the input walk, event 5: A rises with B high
   * - C2R
     - A to Y, fall
     - !B
     - the input walk, event 3: A falls with B low
   * - C2R
     - B to Y, rise and fall
     - A, !A
     - the input walk, events 1 and 7
   * - C2R
     - RESET_B to Y, clear
     -
     - the reset walk, events 1, 4 and 8: RESET_B falls from each state that holds Y at 1
       (A and B high, A alone, B alone); the table takes the slowest
   * - C2R
     - RESET_B to Y, rise
     - A&B
     - the reset walk, event 0: RESET_B rises with A and B high

Events are counted from 0, as in the characteriser's output. C2R is tabled from two walks a
table point, each one transient that starts in reset. The input walk starts with A high and
B low, releases reset, and then moves the inputs through every edge that moves Y: B rises,
B falls, A falls, B rises, A rises, A falls and B falls. B's rise thus follows a release from a
settled reset, as it did when each arc had its own run. The reset walk starts with A and B
high, releases reset, and then clears Y from each of the three states that hold it at 1. Its
release comes first because a release 1.5 ns after a clear was measured 15 ps faster than
one from a settled reset, and a cell in use is released from a long reset. The reset arcs
keep a walk of their own for that reason, and so that the two walks of a corner run side by
side.

A walk gives the figures of the separate runs that it replaced within 1 % at the second
point of the table (96.6 ps, 23.4 fF) for every figure
(``test_walk_gives_the_separate_run_figures_within_one_percent``). At the fastest point
(18.6 ps, 1 fF) five figures are 1.0 % to 1.4 % apart, and they stay in the test as expected
failures: A's rise delay and charge, A's fall charge and the clear's charge, whose events
follow a different history in the walk, and B's rise charge, whose events are the same and
whose charge is integrated over a 31 ps ramp. Pin capacitance is taken at that point.

Events that leave Y where it is settle for 1.5 ns without the load's share. At typ_1p20V_25C
this moved no table entry by more than 0.1 % in delay, 0.02 % in slew, 0.13 % in energy and
1.4 % in input charge, against the same walks with every event settled in full, and it saved
20 % and 9 % of the two walks' time (single-core runs side by side, 2026-12-20).

C2R is a statetable whose internal node IQ is Y. TIE has no arcs, and its HI and LO carry
the functions 1 and 0. TAP and FILL are in Liberty with their area only.

Pin capacitance is the charge that the input source gives over one swing divided by VDD, at
the first table point, rising and falling apart. Leakage is the power from every source,
inputs included, at the DC operating point of each state. C2R has eight states: reset with A
and B both low and both high, and every input pair with RESET_B high, with Y at 0 and at 1
where the pair holds. A held state is found from node sets on S0 to S3, Y and YK, and a
point fails when Y is not at the level that its ``when`` names. The internal energy of an
edge is the energy from VDD between that edge and the next, less the cell's mean leakage
over the same time and, where the output rises, less the load's C VDD squared.

Recovery and removal
--------------------

From reset with A and B high, the final level of Y depends on the order of RESET_B rising
and A falling (or B falling with A high). For each pair of slews, the first, middle and last
index values of both pins, plaid/characterise.py searches the time from the 50 % point of
RESET_B to that of A. Recovery is the least time by which RESET_B must lead A for Y to end at
1. Removal is the negative of the greatest lead with which Y stays at 0 and never rises above
10 % of VDD.

Both searches halve the same bracket 8 times. Its lower end is a quarter of the clear arc's
delay into 1 fF at the constrained slew, and its upper end twice that delay plus a quarter
of the related pin's ramp. The clear arc is tabled first, so the constraint runs follow the
arc runs of their corner. Because the two searches share the bracket, they share their first
steps, and a point takes 12 to 17 transients. The resolution is the bracket's width over 256,
from 1.1 ps at the fastest slews to 13.1 ps at the slowest (slow corner). Each limit is the
simulated gap on its passing side of the last interval, so it errs by at most one resolution,
and always towards the safe side: at most 1.46 % of a removal figure (fast, against A) and
less of a recovery figure. A search whose two ends give the same outcome fails and names the
cell, the pins and the slews, and so does a point whose recovery and removal lie in the same
interval or in neighbouring ones.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - against
     - recovery ps
     - removal ps
   * - typ_1p20V_25C
     - A
     - 238 to 1138
     - -165 to -1062
   * - typ_1p20V_25C
     - B
     - 238 to 1116
     - -168 to -1040
   * - slow_1p08V_125C
     - A
     - 394 to 1604
     - -267 to -1486
   * - slow_1p08V_125C
     - B
     - 397 to 1591
     - -273 to -1486
   * - fast_1p32V_m40C
     - A
     - 165 to 834
     - -114 to -770
   * - fast_1p32V_m40C
     - B
     - 166 to 797
     - -116 to -734

The first figure of each range is at the fastest slews. Between the two limits Y can end at
either level, or return to 0 after a runt, and the window is at least 31 ps wide (fast,
against B). Removal is negative because a release up to that long before A falls still
leaves Y at 0. The figures are from the ``make lib`` that wrote the committed Liberty. The
bracketed search agrees within 1 % with the search that it replaced, which started 2.5 ns
either side and is here halved 13 times, to 0.6 ps
(``test_bracketed_search_gives_the_fine_search_figures_within_one_percent``).

Verilog models
--------------

Each combinational cell is an ``assign`` of its Liberty function. C2R is a user primitive
made from its statetable, instantiated in a module whose specify block has one conditional
path for each timing group and a ``$recrem`` check for each pair of recovery and removal
groups. A path takes the table entry at the second slew and the second load (96.6 ps, 23.4 fF),
and a ``$recrem`` the middle entry of its 3 by 3 table (329.4 ps on both pins). The clear
path takes its rise delay from the release arc, and any other arc with one edge gives that
delay to both. Icarus does not evaluate timing checks, so the ``$recrem`` lines serve STA.

The primitive changes state at the order of events alone. A release of reset that leads A
falling by less than minus the removal therefore gives Y = 1 in the model where the
transistors keep 0 (design review K2), and the ``$recrem`` checks do not flag it.

Kit cells
---------

``make lib`` also runs the characteriser at the typical corner on the kit cells that the
datasheet sets beside PLAID's. sg13g2_inv_1 and sg13g2_buf_4 get the arcs and tables of INV_X1
and BUF_X4. sg13g2_tiehi, sg13g2_tielo, sg13g2_and2_1, sg13g2_or2_1 and sg13g2_a21o_1 are run for
their leakage only, in every input state. plaid/liberty.py writes them into
build/lib/kit_typ_1p20V_25C.lib, which is not a view of the library and is not committed. The
leakage of the kit C-element in each of its six held states is the sum of the leakage of its
three cells in the input states that the C-element gives them.

Checks
------

signoff's liberty, logic and arcs checks pass on every row cell at all three corners. The
project's own checks, in pytest, are these:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - figure
     - test
   * - the characteriser on the kit's sg13g2_inv_1 against the kit's typical tables, over
       196 delay and slew entries
     - median error 5.2 %, worst 18.7 %
     - ``test_kit_inverter_tables_within_ten_percent``
   * - the characteriser's leakage of the seven kit cells above against the kit's own
       typical Liberty, from ``make lib`` of 2026-12-20
     - 6.2 % to 10.2 % below the kit's figures; the test allows 15 %
     - ``test_kit_leakage_within_fifteen_percent_of_the_kit``
   * - INV_X1's input capacitance by charge against the capacitor that gives the same
       delay behind 20 kOhm
     - 3.922 fF against 2.647 fF, 32 % apart (pytest of 2026-12-20); the test is an expected failure (K3)
     - ``test_input_capacitance_against_the_delay_it_causes``
   * - INV_X1's leakage with A high, operating point against the average of a 100 ns
       transient
     - 78.51 pW against 78.51 pW
     - ``test_leakage_against_a_long_transient``
   * - INV_X1's energy over one output cycle into 23.4 fF at 96.6 ps slew, from the supply,
       against C VDD squared plus the table's internal energy
     - 38.32 fJ against 38.31 fJ (pytest of 2026-12-20)
     - ``test_switching_energy_into_the_second_load_index``
   * - C2R's model against a C-element with reset, over every sequence of up to six input
       changes from each reset state, and reset released on both sides of A falling
     - 508 sequences
     - ``test_c2r_model_against_the_c_element``
   * - the routed ring on the models at each corner's Liberty delays, 100 toggles a stage,
       every transition in the cycle's order, its period beside the ring bench's in ngspice
     - typ 2.605 against 2.583 ns, slow 4.026 against 4.137 ns, fast 1.772 against 1.676 ns
       (pytest of 2026-12-20)
     - ``test_routed_ring_runs_in_order_and_keeps_the_ngspice_period``

   * - C2R's walks against the separate runs that they replaced: delay, slew, energy and
       input charge of A and B rising and falling, the clear and the release, at typ, at the
       second table point and at the fastest
     - within 1 % at the second point; five figures at the fastest point 1.0 % to 1.4 %
       apart, expected failures (E2)
     - ``test_walk_gives_the_separate_run_figures_within_one_percent``
   * - the bracketed recovery and removal search against a search that starts 2.5 ns either
       side and is halved 13 times, at typ, slews of 18.6 ps and 0.33 ns
     - recovery 321.5 against 320.7 ps, removal -281.8 against -282.3 ps, 14 runs in the
       bracket (pytest of 2026-12-20)
     - ``test_bracketed_search_gives_the_fine_search_figures_within_one_percent``
   * - C2R withdrawing A 6 ps after Y crosses VDD/2 at slow, which Liberty does not forbid
     - Y falls back to 0 V
     - ``test_withdrawal_just_after_y_rises_leaves_y_high``, an expected failure (A5)

The capacitance by charge counts the Miller charge that flows after the output has crossed
50 %, which the delay behind a resistor does not feel, so the two differ by more than the
10 % that the cross-check allows. signoff's arcs check, which measures charge over swing,
agrees with the Liberty figure.

Cost
----

``make lib`` prints the runs of every cell at every corner. A run is one transient or one
operating point, and a process sweeps one walk's whole table, one cell's leakage states or
one constraint's nine points.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 18 18

   * - corner
     - INV_X1
     - BUF_X4
     - TIE
     - C2R
     - processes
   * - every corner, before the walks (725 runs)
     - 51
     - 51
     - 1
     - 622 (200 arc, 8 leakage, 414 constraint)
     - 16
   * - typ_1p20V_25C (423 runs)
     - 51
     - 51
     - 1
     - 320 (50 arc, 8 leakage, 262 constraint)
     - 10
   * - slow_1p08V_125C (434 runs)
     - 51
     - 51
     - 1
     - 331 (50, 8, 273)
     - 10
   * - fast_1p32V_m40C (418 runs)
     - 51
     - 51
     - 1
     - 315 (50, 8, 257)
     - 10

The count does not set the time. A constraint run is a few nanoseconds long, but a walk point
runs 13 to 84 ns at a step of at most 5 ps, so C2R's two walk processes take 123 to 155 s each
a corner on one core, and the two constraint processes 30 to 34 s each (``make lib`` of
2026-12-20 on 8 workers). The three corners took the times below, each in a clean clone run
by ``bash .ci/run`` under ``taskset`` on 2026-12-20, before the walks (0248838) and after them
(c88955a).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - cores
     - characterisation before
     - characterisation after
     - CI before
     - CI after
   * - 2
     - 973 s
     - 549 s
     - 1704 s
     - 1349 s
   * - 6
     - 377 s
     - 238 s
     - 929 s
     - 790 s

CI on 2 cores stays over the 20 minutes that release 1 aims at (design review E10).