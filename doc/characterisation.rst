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
300 fF). INV_X1 and BUF_X4 have 7 by 7 tables. C2R, C3 and C2P have 5 by 5, on the first,
second, fourth, sixth and last index values.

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
   * - C3
     - A, B, C to Y, rise
     - B&C, A&C, A&B
     - the input walk, events 13, 7 and 1: the pin rises with the other two high
   * - C3
     - A, B, C to Y, fall
     - !B&!C, !A&!C, !A&!B
     - the input walk, events 16, 10 and 4: the pin falls with the other two low
   * - C3
     - RESET_B to Y, clear
     -
     - the reset walk, events 1 and 4: RESET_B falls with A, B and C high, and with C alone low
   * - C3
     - RESET_B to Y, rise
     - A&B&C
     - the reset walk, event 0
   * - C2P
     - A to Y, rise and fall
     - P
     - the input walk, events 5 and 6
   * - C2P
     - A to Y, fall
     - !P
     - the input walk, event 3
   * - C2P
     - P to Y, rise
     - A
     - the input walk, event 1
   * - C2P
     - RESET_B to Y, clear
     -
     - the reset walk, events 1 and 4: RESET_B falls with A and P high, and with A alone
   * - C2P
     - RESET_B to Y, rise
     - A&P
     - the reset walk, event 0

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

C3 and C2P are tabled from two walks each in the same way. Their events are written as pin
moves only, and the edge of each measured event and the set of quiet events are derived from
the cell's function in plaid/logic.py, so a walk whose measured event would leave Y where it is
fails when the module loads. C3's input walk starts with A and B high and C low, releases
reset, and then makes each input in turn the last of the three to agree, once rising and once
falling, with two quiet moves before each measured one: 17 events, 6 of them measured. Its
reset walk releases from A, B and C high, clears, releases again, takes C low and clears.

C3 can hold Y at 1 in seven states, and the walk clears from two of them. A walk that cleared
from all seven was run at typ_1p20V_25C at six table points (a scratch run of the
characteriser's decks, 2026-12-20). The clear with A, B and C high was the slowest at every
point, 2.7 % to 8.3 % over the next. C alone low came next, and the other held states were
0.4 % to 6.3 % faster than that, with one input high the fastest, because each input that is
high joins more of the internal nodes of the S0 and S2 pull-downs to the node that the clear
must charge.
``test_c3_reset_walk_clears_from_the_slowest_states`` repeats the comparison at the fastest and
slowest input slew into 1 fF.

C3's and C2P's walks take their time steps of at most 5 ps, as C2R's do, only at the fastest
slew and at the two least loads, where the output edges are fastest and pin capacitance is
taken. At the other table points ngspice may step up to 20 ps. Against the same four walks
stepped at 5 ps everywhere at typ_1p20V_25C (single runs of the characteriser's decks,
2026-12-20), no delay moved by more than 0.1 %, no energy by more than 0.2 %, no output
transition by more than 0.8 % and no input charge by more than 1.24 %. The walks then take
0.56 to 0.63 of their time (table below). A 20 ps step at every point moved output transitions at 1 fF and
23.4 fF by up to 3.9 %, and input charges at the fastest slew by up to 4.2 %, so those points
keep the fine step. At fast_1p32V_m40C the twelve coarse points of the four walks, run at
20 ps and at 5 ps by the review of this work (2026-12-21), moved output transitions by up to
1.60 % (C3) and 1.43 % (C2P), C2P's input charge by up to 2.0 %, delay by 0.11 % and energy by
0.22 % (design review F7). A 10 ps step everywhere failed on one point of C3's input walk with a time
step too small. C2R keeps 5 ps at every point, so that its released tables do not move.

C2P's P never moves Y down, so it has a rising arc only. Its fall is still needed for the
pin's fall capacitance, and the input walk ramps it at the table's slew (event 2, with A high
and Y held at 1) and reads only the charge that the P source gives. The walk starts with A
high and P low, releases reset, and moves P up, P down, A down, P up, A up and A down. A's fall
is tabled with P at each level, in two timing groups. The reset walk is that of C2R without
its third state, since C2P holds Y at 1 only with A and P high and with A alone.

C2R, C3 and C2P are statetables whose internal node IQ is Y. The rows of C3 and C2P are
derived from plaid/logic.py: reset, then each input code in binary order, which sets Y to H or L
where it drives Y and N where it holds. TIE has no arcs, and its HI and LO carry
the functions 1 and 0. TAP and FILL are in Liberty with their area only.

Pin capacitance is the charge that the input source gives over one swing divided by VDD, at
the first table point, rising and falling apart. Leakage is the power from every source,
inputs included, at the DC operating point of each state. C2R has eight states: reset with A
and B both low and both high, and every input pair with RESET_B high, with Y at 0 and at 1
where the pair holds. C3 has sixteen states and C2P seven: reset with every input low and with
every input high, then every state that plaid/logic.py finds the cell can hold or be driven in
from reset. A held state is found from node sets on S0 to S3, Y and YK, and a point fails when Y is not at the level that its ``when`` names. The internal energy of an
edge is the energy from VDD between that edge and the next, less the cell's mean leakage
over the same time and, where the output rises, less the load's C VDD squared.

Recovery and removal
--------------------

Recovery and removal are tabled against every input whose fall, set against the release of
reset from every input high, decides the final state. For C2R these are A (with B high) and B
(with A high), for C3 each of A, B and C with the other two high, and for C2P only P, with A
high. A's fall takes C2P's Y to 0 whether it comes before the release or after it, so A decides
nothing and has no constraint. A release just before A falls with P high still lets Y rise and
fall again, and a later cell can take that runt, which no check in the Liberty covers (design
review F9). The search is described for C2R below and runs the same way for
the other two.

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

C3 and C2P, from ``python3 -m plaid.characterise C3 C2P --corner typ_1p20V_25C --workers 3``
and the same command at the other two corners together, both of 2026-12-20:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - cell
     - against
     - recovery ps
     - removal ps
   * - C3
     - A
     - 316 to 1305
     - -233 to -1227
   * - C3
     - B
     - 326 to 1283
     - -232 to -1204
   * - C3
     - C
     - 322 to 1238
     - -232 to -1160
   * - C2P
     - P
     - 205 to 989
     - -138 to -896
   * - C3 at slow_1p08V_125C
     - A, B, C
     - 527 to 1818
     - -378 to -1696
   * - C2P at slow_1p08V_125C
     - P
     - 338 to 1412
     - -225 to -1275
   * - C3 at fast_1p32V_m40C
     - A, B, C
     - 223 to 953
     - -159 to -888
   * - C2P at fast_1p32V_m40C
     - P
     - 142 to 748
     - -96 to -679

The rows without a corner are at typ_1p20V_25C. The least window is 36 ps for C3 (fast,
against B) and 31 ps for C2P (fast).

The first figure of each range is at the fastest slews. Between the two limits Y can end at
either level, or return to 0 after a runt, and the window is at least 31 ps wide (fast,
against B). Removal is negative because a release up to that long before A falls still
leaves Y at 0. The figures are from the ``make lib`` that wrote the committed Liberty. The
bracketed search agrees within 1 % with the search that it replaced, which started 2.5 ns
either side and is here halved 13 times, to 0.6 ps
(``test_bracketed_search_gives_the_fine_search_figures_within_one_percent``).

Verilog models
--------------

Each combinational cell is an ``assign`` of its Liberty function. C2R, C3 and C2P are user
primitives made from their statetables, each instantiated in a module whose specify block has
one conditional path for each timing group and a ``$recrem`` check for each pair of recovery and removal
groups. A path takes the table entry at the second slew and the second load (96.6 ps, 23.4 fF),
and a ``$recrem`` the middle entry of its 3 by 3 table (329.4 ps on both pins). The clear
path takes its rise delay from the release arc, and any other arc with one edge gives that
delay to both. Icarus does not evaluate timing checks, so the ``$recrem`` lines serve STA.

The primitive changes state at the order of events alone. A release of reset that leads A
falling by less than minus the removal therefore gives Y = 1 in the model where the
transistors keep 0 (design review K2), and the ``$recrem`` checks do not flag it. The same
holds for C3 against each input and for C2P against P.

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

signoff's liberty, logic and arcs checks pass on every row cell at all three corners. For C3
and C2P this was run on the Liberty and models written from the runs above, with C2R and the
other cells from the committed ``make lib`` figures, through a copy of the configuration whose
``lib`` and ``verilog`` point at them (``signoff run --only liberty,logic,arcs``, 2026-12-20):
all 152, 48 and 353 items passed.
The project's own checks, in pytest, are these:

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
   * - C3's and C2P's models against plaid/logic.py: reset with each input code, release, two
       further codes reached one pin at a time in port order with Y checked after every move,
       then a clear. Two codes reach every state the cell can hold and leave it by every code
     - 512 sequences (C3) and 64 (C2P), on models written from the typical Liberty of the run
       above (pytest of 2026-12-20)
     - ``test_model_against_plaid_logic``
   * - C2P's model with A and P swapped at its primitive, against plaid/logic.py
     - fails, as it must
     - ``test_c2p_model_with_a_and_p_swapped_fails_the_reference``
   * - C3's clear from each of the seven states that hold Y at 1, at typ, at 18.6 ps and
       2.51 ns into 1 fF
     - A, B and C high slowest, 271.0 and 1044.5 ps, against 263.9 and 1013.0 ps with C low
       (pytest of 2026-12-20)
     - ``test_c3_reset_walk_clears_from_the_slowest_states``
   * - the routed ring on the models at each corner's Liberty delays, 100 toggles a stage,
       every transition in the cycle's order, its period beside the ring bench's in ngspice
     - typ 2.605 against 2.941 ns, slow 4.026 against 4.704 ns, fast 1.772 against 1.911 ns
       (pytest of 2026-12-21). The ngspice ring is 7 % to 14 % slower than the models since
       C3 and C2P watch it, because the models' delays are fixed at one table point and do
       not grow with the watchers' input capacitance on Y1, Y2 and Y3. The test allows 20 %.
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

With C3 and C2P, a clean clone of a9f6d68 run by ``bash .ci/run`` under ``taskset -c 0,1`` on
2026-12-21 took 3879 s, over the 45 minutes that release 2 may take (design review F14). Its
parts, from the times of the files that each step wrote, were the cells and their extraction
55 s, characterisation 1891 s, the kit cells 27 s, the routed row 76 s, pytest 624 s and
``signoff run`` 1178 s. Other runs held the other six cores for part of that time. A clean
clone of b66b591 on all 8 cores, with nothing else running, took 1281 s: characterisation
378 s, pytest 405 s and ``signoff run`` 362 s. A last clean clone of 9f2eead on 2 cores, with
nothing else running, took 3110 s: characterisation 1451 s, pytest 383 s and ``signoff run``
1089 s, of which its arcs and logic checks took 718 s and 600 s.

C3 and C2P were run at typ_1p20V_25C each alone on 3 workers
(``python3 -m plaid.characterise C3 --corner typ_1p20V_25C --workers 3``, and the same for C2P,
2026-12-20, on a machine shared with other runs). Their figures equal those of the run of both
cells together, above. At slow_1p08V_125C C3 took 479 runs and C2P 193, at fast_1p32V_m40C
471 and 187, and the two corners took 503 s together on 3 workers, 595 s and 456 s of CPU time
for C3 and 249 s and 206 s for C2P.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 14 14 14

   * - cell
     - runs at typ_1p20V_25C
     - processes
     - wall time
     - longest process
     - CPU time
   * - C3
     - 462 (50 arc, 16 leakage, 396 constraint)
     - 6
     - 361 s
     - 320 s, the input walk
     - 590 s
   * - C2P
     - 190 (50 arc, 7 leakage, 133 constraint)
     - 4
     - 161 s
     - 128 s, the input walk
     - 260 s

These runs stepped the walks at 5 ps everywhere. C3's input walk is the longest process of the
library. It simulates 1451 ns over its 25 points against 830 ns for C2R's, and C3's netlist is
slower to simulate for each nanosecond. With the coarser step at the larger loads, the four
walks took the times below at typ_1p20V_25C, each a single run of the characteriser's deck on
one core (2026-12-21). The runs at 5 ps were made seven at once on 8 cores, C3's input walk
alone, and those with the coarse step four at once on 6 cores while a CI run held the other two.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - walk
     - 5 ps everywhere
     - coarse step
     - ratio
   * - C3 inputs
     - 273 s
     - 171 s
     - 0.63
   * - C3 reset
     - 128 s
     - 72 s
     - 0.56
   * - C2P inputs
     - 115 s
     - 66 s
     - 0.57
   * - C2P reset
     - 89 s
     - 53 s
     - 0.60