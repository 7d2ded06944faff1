Hardening study
===============

C2R keeps its state in four interlocked nodes, S0 to S3, and drives Y from S0 and S2
through a guard stage that switches only when both agree. A particle strike that upsets one
node leaves the other even node holding, so Y stays and the upset node is pulled back. The
study measures how much charge each net of the cell takes before Y glitches or the state is
lost, beside the same measurement on the kit latch sg13g2_dlhq_1, and measures how far apart
the nodes of each state-holding pair are drawn. Every figure is a simulation result on the
netlists that ``signoff extract`` writes, at typ_1p20V_25C.

Strike
------

The strike is a current between the struck net and a rail, placed inside the cell's
subcircuit:

.. math::

   I(t) = \frac{Q}{t_f - t_r}\left(e^{-t/t_f} - e^{-t/t_r}\right),
   \quad t_r = 10\ \text{ps},\ t_f = 150\ \text{ps}

It is also run with t_f of 50 ps and 300 ps for the tables below. The source is a PWL of
this formula, with vertices 10 % apart in time from 1 ps to 30 t_f, scaled so that its
integral is exactly Q. Every vertex is a breakpoint, so the 50 ps transient step does not
blur the pulse. Each run measures the charge that went in and fails when it is more than
1 % from Q.

The direction of the strike comes from the diffusions that the extracted netlist puts on
the net, so that no strike does what no particle can:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - net before the strike
     - diffusion on the net
     - strike
   * - above VDD/2
     - n+ drain or source
     - discharged, current to VSS
   * - below VDD/2
     - p+ drain or source
     - charged, current from VDD
   * - any other case
     -
     - not struck in that state

Every net with a drain or source diffusion is a candidate, the output included. Supplies
are not struck.

States and load
---------------

Each state is reached from reset by input steps 2 ns apart, so that the second cell has
finished its write at the slow corner too. The node voltages at the end of that run start
every strike run of the state, with the inputs held at their last levels.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - state
     - A, B
     - Y
     - reached by
   * - hold0_a1b0
     - 1, 0
     - 0
     - reset with the inputs apart
   * - hold0_a0b1
     - 0, 1
     - 0
     - reset with the inputs apart
   * - hold1_a1b0
     - 1, 0
     - 1
     - reset, A = B = 1, then B falls
   * - hold1_a0b1
     - 0, 1
     - 1
     - reset, A = B = 1, then A falls
   * - driven0
     - 0, 0
     - 0
     - reset with both inputs low
   * - driven1
     - 1, 1
     - 1
     - reset, then A = B = 1

Y carries 5 fF and input A of a second C2R, whose other input is the inverse of Y. The second
cell therefore stores the value of Y, and a glitch on Y that reaches its threshold writes the
opposite value into it (second review of the plan, case 3). C3 and C2P are loaded in the
same way by a second copy of themselves. The kit latch is struck in hold (GATE = 0) storing 0
(store0) and 1 (store1), with D at the opposite level and 5 fF on Q. It has no second latch,
because a latch in hold ignores D.

Failure and search
------------------

A strike glitches the cell when its output crosses VDD/2 within 5 ns of the start of the
pulse, because in a self-timed datapath a glitch is a transition. It flips the cell when,
5 ns after the start of the pulse, any watched node is more than 10 % of VDD from its rail.
For C2R the watched nodes are S0 to S3 and Y of both cells, so that a half-flipped cell whose
Y still reads right counts (second review, case 4). For the latch they are qint, qint_b and Q.

The charge is found by bisection on log Q between 0.1 fC and 1000 fC, to 1 %, in at most 24
steps. The figure is the largest charge seen to pass, and the least failing charge lies
within 1 % above it. A net that does not fail at 1000 fC gets 1000 fC with a flag, and the
figure is a lower bound. One ngspice process per state and net runs its bisection with
``alterparam`` and ``reset``, and the glitch and flip searches share their runs.

The bench prints these figures, which the specification's rows read:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - least_fc
     - least glitch or flip charge over every state of every net but the output
   * - least_fc_bound
     - 1 when least_fc is the 1000 fC bound
   * - output_flip_fc
     - least charge on the output that flips the struck cell or the second one
   * - strikes, runs
     - struck state and net pairs, and transient runs

Results
-------

No internal net of C2R glitches Y or loses the state at 1000 fC, at any of the three pulse
widths, so its least internal figure is a lower bound of 1000 fC. The latch loses its state
above 13.6 fC when qint is discharged while it stores 1. The node net9, between the two
NMOS of qint's feedback, shares that figure. The gain of C2R over the latch is at least
73.6.

Y itself is the weak point. A discharge of Y in driven1 crosses VDD/2 above 92.2 fC, which
the datapath would take as a transition, and above 146 fC the glitch is stored by the
second C2R, whose four nodes and Y are then out of band. The struck cell itself recovers.
The figure falls to 112 fC for the 50 ps pulse. These are the figures of the 41-site cell
from ``make hardening`` on 2026-12-20. The 53-site cell of commit 86a98fe held 99.1 fC,
161 fC and 132 fC.

Twelve nets of C2R are never struck. The inner nodes of the guard stacks carry only one kind
of diffusion and sit at the rail that diffusion cannot pull further: the NMOS inner nodes
are at 0 V, or at -0.2 V in the states with Y = 1, where the falling S0 and S2 coupled them
below VSS, and the PMOS inner nodes are at or near VDD. The same holds for the stack nodes
s0m, s0q, s0r, s2m, s2q and s2r.

.. include:: hardening_figures.rst

The tables were written by ``make hardening`` from its own ``signoff sim`` runs. The three
pulse widths ran at once, so their wall times are not those of one run alone. In CI, the
rows c2r_qcrit, c2r_output_flip and latch_qcrit come from ``signoff run`` at tf = 150 ps.

State-pair spacing
------------------

The spacing of a pair is the least edge-to-edge distance between a source or drain
diffusion of one node and one of the same type of the other, over n+ and p+. It is measured
by plaid/pairs.py from the GDS with KLayout: the cell's transistors and wiring are extracted,
the nets are named by matching the result against the netlist from ``signoff extract``, and
the diffusion shapes of each named net are compared. The kit latch is read from the kit's
library GDS. The pairs are (S0, S2) and (S1, S3) in C2R and (qint, qint_b) in the latch.

C2R puts each pair on opposite sides of a contacted rib, so its least spacing is 5.405 um
(the n+ drains of S1 and S3), against 0.795 um between the p+ drains of qint and qint_b in
the latch. The placement gives the same C2R distance by hand: the n+ drain of S1 spans
x = 12.265 to 12.715 um and that of S3 spans 18.120 to 18.570 um.

Keeper hold
-----------

The weak keeper on Y holds it whenever the guard stage is open, which happens while one
even node is upset. The hold bench (plaid/hold.py) holds Y at 0 and at 1 with the inputs
apart (A = 1, B = 0 and A = 0, B = 1) and pulls each of S0 to S3 in turn to its other rail
through a 100 Ohm switch for 10 ns, then watches 5 ns more. The bench fails when a node
does not start on its own rail or does not reach the other, because such a case tests
nothing.

A floating Y keeps its level for far longer than the bench runs, so a load must move it.
A 1 MOhm resistor pulls Y toward its other rail throughout. Its 1.2 uA for 10 ns moves
the charge that a leak of 1.2 nA would move in a 10 us stall of the datapath. Without it
the bench cannot see the keeper: with the keeper cut and no pull, Y drooped only 6.7 % at
typ in a probe.

The bench prints three figures over its 16 cases, in percent of VDD:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - droop_pct
     - the largest excursion of Y toward the other rail while the node is held over,
       which the row c2r_keeper_hold holds to 10 %
   * - overshoot_pct
     - the largest excursion of Y past its own rail in the same window
   * - release_dip_pct
     - the largest excursion of Y toward the other rail in the 5 ns after the pull lets
       go

The two edges of the pull couple into Y through the gates of the guard stage. When S0 is
pulled up with Y = 1, Y rises 21 % past VDD, and when the pull lets go and S0 falls back,
Y dips 6.8 % with no load (a probe at typ) and 8.7 % with the 1 MOhm pull. These kicks come
from a 100 Ohm switch that moves a storage node rail to rail in tens of picoseconds, which
the strikes of the study above cover with their own glitch criterion. They are printed and
tabled but not held to the limit, and the recovery of every node after an upset is held by
the row c2r_half_flip. While the node is held over, Y droops 1.9 % to 3.0 % over the three
corners.

The planted fault c2r_keeper_cut (tests/faults/c2r_keeper_cut.patch) cuts the keeper loop
at its output node: the feedback pair drives a net of its own instead of Y. The generator
rebuilds C2R from the patched schematic, and Y then droops 46.0 % to 48.2 % over the
corners while the node is held over (the faults check of ``signoff run``).

Cross-checks
------------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - check
     - by hand
     - simulated
   * - charge injected by a 3 fC strike into a 10 fF node, and the node's drop
     - 3 fC, 0.300 V
     - within 1 % (``test_injected_charge_and_the_undriven_node_by_hand``)
   * - critical charge of an undriven 10 fF node at 1.2 V, glitch at VDD/2
     - C VDD / 2 = 6.0 fC
     - 5.99 fC (``test_undriven_node_critical_charge_is_c_vdd_over_two``)
   * - the same node, flip at 10 % of VDD
     - 1.2 fC
     - 1.20 fC (same test)
   * - C2R spacing of S1 and S3
     - 5.405 um from the placement
     - 5.405 um (pairs_c2r)

Metal3 aggressors
-----------------

Block nets on Metal3 run along the Metal2 trunks that carry storage nodes across the cell,
so a switching block net couples into a storage node (design review A6). The bench
aggressor_c2r (plaid/aggressor.py) bounds that coupling and simulates it. The Metal2 length
of each storage net is measured from the GDS with the same extraction and net naming as the
spacing measurement. The coupling of a minimum-width (0.20 um) Metal3 wire lying along a
trunk is bounded by its overlap and the fringe of both its edges, from the kit's Magic
extraction rules in the high-capacitance variant: 0.20 x 73.947 + 2 x 54.480 = 123.7 aF per
um. In the 41-site cell S0 and S2 have no Metal2, and S1 and S3 carry 6.38 and 9.83 um,
which the router's trunk spans give too. A Metal3 wire can also run over a storage node's
Metal1 for the width of each of its merged Metal1 shapes, 0.63 to 1.12 um a node, at
0.20 x 25.434 + 2 x 40.688 = 86.5 aF per um, which the bench adds.

Each storage node with a trunk gets its own aggressor, a wire that switches rail to rail in
20 ps against the node, all at once, from every state of the study. The coupling is scaled
by a factor found by the same bisection as the charge, and the bench's figure is the least
factor that glitches Y or flips the cell. The project's row c2r_aggressor holds it to at
least 1, so that C2R survives the bound coupling on all its trunks at once.

The least factor is 27.4 on the 41-site cell (``signoff sim`` of aggressor_c2r,
2026-12-20), in hold1_a0b1, where Y glitches and the cell flips at the same coupling (the
table of the Metal3 aggressors above). The 53-site cell of commit 86a98fe, with its longer
Metal2 trunks and its Metal1 not counted, gave 10.1 in the same state. The bound assumes the worst track and
the worst edge on every trunk at once, so a routed block stays further from it.

Not covered
-----------

The cell is struck alone, one net at a time. Strikes that reach two nodes at once are not
run, and nor are aggressors on Y or on the inputs.
