C2R
===

C2R is the library's Muller C-element with reset. Y rises when A and B are both 1, falls
when both are 0, and holds otherwise. RESET_B = 0 forces Y to 0 from any inputs. The cell
is 41 sites wide (19.68 um) and holds 44 devices.

Design
------

The state is held in four interlocked nodes. S0 and S2 hold the inverse of Y, and S1 and
S3 hold Y. Each even node is a static majority gate of A, B and its neighbours, so a write
never fights a keeper. Each odd node is an inverter-like pair whose PMOS is gated by the
previous even node and whose NMOS by the next. A guard stage drives Y from S0 and S2 and
lets go of Y while they disagree, and a weak keeper holds Y for that time. Y feeds nothing
but the keeper.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - devices
     - function
     - PMOS w um
     - NMOS w um
   * - MP0R, MN0R
     - reset, a pull-up and a series pull-down
     - 0.60
     - 0.74
   * - MP0A, MP0B, MN0A, MN0B
     - input stacks of S0, the NMOS pair in series with MN0R
     - 0.60
     - 0.74
   * - MP0F, MP0FA, MP0FB, MN0F, MN0FA, MN0FB
     - feedback of S0 through S3 (pull-up) and S1 (pull-down)
     - 0.60
     - 0.74
   * - MP1, MN1, MP3, MN3
     - odd nodes S1 and S3
     - 0.30
     - 0.74
   * - MPGA0 to MPGC2, MNGA0 to MNGC2
     - guard stage, three two-high stacks each side
     - 1.12
     - 0.74
   * - MPK, MNK
     - keeper input stage, Y to YK
     - 0.30
     - 0.30
   * - MPKF, MNKF
     - keeper feedback, YK to Y, l = 0.5 um
     - 0.30
     - 0.30

S2's devices (MP2R to MN2FB) are sized as S0's. Every device is 0.13 um long but the keeper
feedback. Every pull-down path of S0 and S2 runs through its reset NMOS, so reset wins from
any inputs without a ratioed fight. The hardening figures of the cell are in the hardening
study.

Against the kit C-element
-------------------------

The kit has no C-element, so C2R is compared with one made of kit cells: Y = A B + Y (A + B),
with sg13g2_and2_1 and sg13g2_or2_1 on A and B, and sg13g2_a21o_1 taking the or on A1, Y on
A2 and the and on B1 (30.84 um2). It has no reset and no hardening.

The bench (plaid/celem.py, benches celem_c2r and celem_kit) drives A and B with straight
ramps of 50 ps from 20 % to 80 % and loads Y with 5 fF, at typ_1p20V_25C. C2R starts from
reset. Two cycles are run, with every input change 1.5 ns after the end of the one before.
In the first cycle A moves first and B moves Y, and in the second B moves first and A moves
Y.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - taken as
   * - delay
     - B at 50 % to Y at 50 %, for Y rising and Y falling
   * - slew
     - Y from 20 % to 80 %
   * - input capacitance
     - charge drawn by the pin's source over the edge's window, over VDD, the mean of the
       pin's two edges that move Y (as Liberty takes it), and separately of its two edges
       that leave Y as it is
   * - energy
     - charge drawn from VDD over both cycles, times VDD, over two

Y must end every window within 10 % of its rail, and the supply current at the end of the
run must carry less than 1 % of the charge, or the bench fails. The kit's and2 and or2
netlists come from ``signoff extract`` inside the bench, because a bench holds one cell.

.. list-table:: Typical corner, the 41-site cell, from the ``signoff run`` of 2026-12-20 at 17:00
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - C2R
     - kit C-element
     - ratio
   * - B to Y delay, Y rising
     - 258.7 ps
     - 155.8 ps
     -
   * - B to Y delay, Y falling
     - 393.2 ps
     - 205.6 ps
     - 1.80 (mean of both)
   * - Y slew, rising and falling
     - 106.1 and 99.6 ps
     - 40.3 and 40.0 ps
     - 2.6
   * - input capacitance, A and B, edges that move Y
     - 14.06 and 11.69 fF
     - 4.55 and 4.54 fF
     - 3.07 (largest pin and edge of each)
   * - input capacitance, A and B, edges that leave Y
     - 12.03 and 11.80 fF
     - 4.58 and 4.47 fF
     -
   * - energy per cycle
     - 139.2 fJ
     - 57.73 fJ
     - 2.41

The three ratios are the goals c2r_delay_ratio (at most 1.2), c2r_input_cap_ratio (at most
2.0) and c2r_energy_ratio (at most 2.0) in signoff/plaid.toml, and none is met. Most of the
difference lies in wiring. In the 53-site cell of commit 86a98fe, whose ratios were 1.86,
3.73 and 3.06, Magic found 11.0 to 11.3 fF of wiring on A and B, of which 5.1 to 6.7 fF
coupled them to S1 and S3, and 7.2 to 9.8 fF on each storage node, because the trunks of A,
B, S1 and S3 ran along most of its 25 um. The 41-site cell is 19.7 um wide, and its wiring
has not been taken apart in the same way.

Sizing study
------------

The study runs variants of C2R's schematic and placement hints, each in study/c2r/NAME as a
C2R.cdl whose first line says how it differs and a C2R.toml. ``make study`` builds each with
the generator, and ``signoff sim`` extracts it and runs the hardening, hold, half-flip,
function, spacing and C-element benches at typ_1p20V_25C, beside the kit C-element in the
same run. The variants weighed for adoption are then run at every corner.

A variant was to replace the released cell only if it met three conditions:

- every limit of the specification at every corner, the output flip at the slow corner
  included, because design review case C3 added the third guard stack for that corner
- a margin on the keeper droop and the output flip wider than the spread that the study saw
  among placements of the same devices, because the next change of the placer or router
  moves it
- a better figure than the released cell in all three ratios

Two variants met the first and the last. fb80g3 (0.3 um feedback devices, 0.8 um input PMOS,
three guard stacks) reached 1.76, 3.67 and 2.52 in 56 sites, and p3n2k2 (three PMOS and two
NMOS guard stacks, 1.12 um input PMOS) reached 1.57, 3.61 and 2.47 in 58 sites. Their keeper
droop at the slow corner, 8.5 % and 7.0 %, lies inside the spread of 3.4 % to 10.3 % that the
eight placements of the p3n2 devices gave, two of which missed the 10 % limit, and p3n2k2
keeps only 102.7 fC at the slow corner. The released cell therefore stays, and the goals
stay open on signoff/pending with its figures. The study found the following.

- The router, not the sizes, sets which trunks run side by side, and with them much of the
  input capacitance, the energy and the keeper droop. A width change that breaks a shared
  diffusion moves the cell from 53 to 56 sites or more. The eight placements of the p3n2
  devices gave a largest input capacitance from 16.5 fF to 24.1 fF. In the wider
  placements B ran beside S2, which moves against it, and S3 beside Y, whose kick on Y
  raised the keeper droop.
- The output-flip charge follows the strength of the guard PMOS and the speed of the
  second cell's write. Three PMOS stacks give 133 fC to 163 fC at typ and two give 100 fC
  to 113 fC. Two stacks with 0.8 um input PMOS (fb80) reached 1.49, 3.36 and 2.59 on the
  three ratios in 53 sites with 106.5 fC at typ, but the second cell stores a strike on Y
  from 82.8 fC at the slow corner, where the released cell holds 126.3 fC.
- A keeper feedback 0.13 um long in place of 0.5 um lets a strike on YK glitch Y from
  38.5 fC (kshort). A conditional keeper, whose half that opposes the guard stage is cut off
  once S0 and S2 agree on the new level (ckeep), drew within 1 % of the energy of its parent
  without it (speed2), in 5 more sites.
- Wider input PMOS alone (even84) cut the mean delay ratio to 1.66, but raised the input
  capacitance and energy ratios.

The figures point at the placement and the channel router as the next step. The study ran
on the generator of commit 86a98fe, which drew the released cell in 53 sites. The generator
now packs the columns from their shapes and routes on Metal1 too, so the widths in the
variant table are those of that generator, not of the cell as it is drawn now.

.. list-table:: The 53-site cell of commit 86a98fe at every corner, from ``make study``
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - B to Y rise
     - B to Y fall
     - output flip
   * - typ_1p20V_25C
     - 271 ps
     - 402 ps
     - 161.1 fC
   * - slow_1p08V_125C
     - 431 ps
     - 638 ps
     - 126.3 fC
   * - fast_1p32V_m40C
     - 188 ps
     - 255 ps
     - 212.9 fC

Weighed again on the packing generator
--------------------------------------

The two variants that had improved all three ratios, fb80g3 and p3n2k2, were built again on
the generator that packs the columns and routes on Metal1, beside the released cell, and the
eight placements of the p3n2 devices with them. Each was run at every corner by
``python3 -m plaid.study`` on 2026-12-20 (output in build/study17, which is not committed).
The ratios are against the kit C-element at typ, the output flip is the least over the
corners (at the slow corner in every case), and the droop is the largest (also at the slow
corner).

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 10 10 14 12 22

   * - variant
     - sites
     - delay ratio
     - input cap ratio
     - energy ratio
     - output flip fC
     - droop %
     - limits
   * - base (released)
     - 41
     - 1.804
     - 3.071
     - 2.411
     - 112.4
     - 2.99
     - every limit met
   * - fb80g3
     - 44
     - 1.721
     - 3.455
     - 2.503
     - 109.4
     - 7.90
     - every limit met
   * - p3n2k2
     - not laid out
     - not run
     - not run
     - not run
     - not run
     - not run
     - the router found no routing within 20,000 steps (YK)
   * - p3n2
     - 44
     - 1.431
     - 3.507
     - 2.642
     - 102.7
     - 2.95
     - every limit met
   * - p3n2g1
     - 44
     - 1.451
     - 3.544
     - 2.671
     - 103.7
     - 3.90
     - every limit met
   * - p3n2g2
     - not laid out
     - not run
     - not run
     - not run
     - not run
     - not run
     - the router found no routing within 20,000 steps (S2)
   * - p3n2k1
     - not laid out
     - not run
     - not run
     - not run
     - not run
     - not run
     - the router found no routing within 20,000 steps (S2)
   * - p3n2s1
     - 47
     - 1.529
     - 3.841
     - 2.461
     - 98.2
     - 5.14
     - output flip under 100 fC at slow
   * - p3n2s1g1
     - 47
     - 1.529
     - 3.791
     - 2.467
     - 99.1
     - 6.90
     - output flip under 100 fC at slow
   * - p3n2s2
     - 47
     - 1.429
     - 4.405
     - 2.366
     - 100.9
     - 3.43
     - every limit met
   * - p3n2s2g1
     - 47
     - 1.449
     - 4.361
     - 2.396
     - 101.8
     - 3.77
     - every limit met

Neither candidate is adopted. fb80g3 meets every limit, but only its delay ratio is better
than the released cell's, and its droop of 7.9 % leaves 2.1 % to the limit, less than the
spread of 2.95 % to 6.90 % that the six placements of the p3n2 devices now give. p3n2k2
is not laid out by this generator, nor are two other placements of the same devices. The
placements that are laid out keep the same devices in 44 to 47 sites, move the largest
input capacitance ratio from 3.51 to 4.41, and two of them keep less than 100 fC at the
slow corner. The released cell keeps the best input capacitance ratio, the best droop and
the widest output flip margin, so C2R is unchanged and the three goals stay open with their
figures.

.. include:: c2r_variants.rst
