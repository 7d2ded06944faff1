Design review
=============

This is the list of every finding against the PLAID plan, with its state in the
repository. R1 to R9 are the findings of the first review of the plan (three reviewers,
schematic-level runs and the kit's full DRC on planned rings, before any layout). L1 onward
were found while the cells were built, A1 to A9 by the review of the generator and C2R,
B1 to B8 by the review of the row cells and the routed row, H1 to H4 in the hardening
study, K1 to K4 in characterisation with K5 to K11 by its review, Z1 to Z7 in the C2R
sizing study and its review, G1 onward in the rework of the generator, and D1 onward while
release 1 was completed with its datasheet and set-up, E1 onward while the characterisation
was cut by count, with E2 to E9 by its review, and F1 onward while the release 2 cells were
drawn, with F7 to F14 by its review. C1 to C6 are the cases of the second
review of the plan, and T1 to T5 those of the review of its release 3 part, both made by
reading only.

A finding is closed when the test or run named in its row passes in CI. An open finding
has its item on signoff/pending where the locked list has a row for it, and is marked open
here otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - R1
     - high
     - Y fed both majority gates of the first C2R. A discharge of Y in hold flipped the
       cell near 65 fC, and the study never struck Y.
     - C2R holds its state in S0 to S3. Y is driven from S0 and S2 through the guard stage
       and feeds nothing but its own keeper inverter, whose output YK drives only Y.
     - ``tests/test_c2r_schematic.py`` holds the schematic to this, and signoff lvs holds
       the layout to the schematic. The bench qcrit_c2r strikes Y in all six states
       (``test_every_state_strikes_y_and_never_a_net_its_diffusion_cannot_move``), and the
       row c2r_output_flip holds its flip charge to 100 fC. Closed: 146 fC at tt on the
       41-site cell (``make hardening``, 2026-12-20), 161 fC on the 53-site one.
   * - R2
     - high
     - Uncontacted inner ring sides failed LU.d from 18 sites in the kit's maximal deck.
     - The generator measures, along the tap Activ, the distance from every point of the
       rings and ribs to a contact, and refuses to draw a cell past 5.0 um. C2R has three
       contacted ribs, with a VSS and a VDD strap each, and its farthest ring point lies
       at most 4.32 um from a contact.
     - signoff drc (the maximal deck with LU.a to LU.d1) and abutment pass on INV_X1 and
       C2R. ``test_ring_contact_reach`` measures every generated cell from its GDS,
       ``test_reach_just_past_limit_fails`` holds the measure to strips whose far end lies
       4.98 and 5.005 um from the contact, and
       ``test_cell_without_ribs_is_refused`` builds C2R without ribs. signoff routed runs
       the kit's DRC on the routed row of every row cell.
   * - R3
     - high
     - Characterisation of release 2 and 3 cells did not fit a 60-minute CI on two cores,
       and OMP_NUM_THREADS did not hold ngspice to one thread.
     - Budget by count per cell, table sizes by cell, one transient per rise and fall
       pair, ``set num_threads=1``.
     - plaid/characterise.py: 7 by 7 tables for INV_X1 and BUF_X4, 5 by 5 for C2R, one
       ngspice process a run sweeping its table (K9), recovery and removal on a 3 by 3
       grid.
       ``make lib`` took 8 min 16 s on 8 workers for the three corners.
       ``test_every_deck_holds_ngspice_to_one_thread``. Closed for release 1; release 2
       and 3 set their own counts.
   * - R4
     - medium
     - A cut keeper changed delay by 3 % and nothing caught it.
     - Locked row c2r_keeper_hold, and the planted keeper cut as a patch to
       cells/C2R.cdl.
     - The row c2r_keeper_hold (bench hold_c2r, plaid/hold.py) at every corner, which the
       fault c2r_keeper_cut fails with a droop of 46.0 % to 48.2 % over the corners.
       Closed; the measure is settled in H2.
   * - R5
     - medium
     - Strike polarity by logic level charged an n+-only net, which no particle can do.
     - Polarity from the extracted diffusions; no failure reported as a lower bound.
     - ``test_polarity_follows_the_diffusions`` (a net with only n+ diffusion at 0 is not
       struck) and ``test_search_with_no_failure_reports_the_bound``. Closed: every
       internal net of C2R reports the 1000 fC bound, flagged by least_fc_bound.
   * - R6
     - medium
     - The inner ptap1 side's pSD was 0.21 um wide, under pSD.a.
     - tech/template.toml derives the inner pSD as 1.63 to 1.94 um, and the vertical
       sides' pSD is 0.31 um wide, centred on the cell edge. INV_X1 is 4 sites.
     - signoff drc on both cells; ``test_ptap_sides_carry_psd_a`` on the stack and
       ``test_ptap_psd_at_least_psd_a`` on every generated GDS.
   * - R7
     - medium
     - The textbook Muller ring is dead after reset.
     - The row's ring is C1 = C(!Y3, !Y2), C2 = C(Y1, !Y3), C3 = C(Y2, Y1), in flow/ring.v
       and in the ring bench.
     - The project's own row ring_row_toggles (bench ring_row on the extracted BUF_X4, C2R
       and INV_X1, at every corner) needs four edges on every stage in the 20 ns after
       reset, and the planted fault ring_dead_start (the first stage fed Y3 in place of
       !Y3) must fail it. ``test_routed_ring_runs_in_order_and_keeps_the_ngspice_period``
       runs the routed netlist on the Verilog models in Icarus at each corner's Liberty
       delays until every stage has toggled 100 times, and holds every transition to the
       cycle Y1 rise, Y2 rise, Y3 rise, Y1 fall, Y2 fall, Y3 fall. That cycle enables one
       stage at a time, so no other firing order can arise and none is drawn at random.
   * - R8
     - medium
     - C2R's Liberty lacked the rise arc on the release of reset.
     - RESET_B gets a clear arc and a positive-unate rise arc with ``when`` A and B.
     - signoff liberty and arcs pass on C2R at every corner, with the clear arc and the rise
       arc ``when`` A&B. Closed. C6 overturns the plan's claim that C2R needs no recovery
       or removal check.
   * - R9
     - medium
     - The locked limits hold release 2 rows, so a release 1 cannot pass ``--release``.
     - Releases are milestones, and signoff/pending holds every unbuilt part.
     - signoff/pending; no change.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - L1
     - medium
     - With the PMOS pSD drawn 0.03 um inside the ntap1 vertical sides (pSD.d1), two
       abutted cells had PMOS pSD 0.21 um apart, under pSD.b. signoff abutment reported
       it on the first run of INV_X1 and C2R.
     - The PMOS pSD stops half of pSD.b from each cell edge. PMOS diffusions keep
       pSD.c and PMOS gates pSD.i from it, which sets the same 0.485 um edge margin as the
       NMOS side.
     - signoff abutment passes (every pair and flip of INV_X1 and C2R).
   * - L2
     - low
     - The plan puts ribs in cells wider than 16 sites. With contacts on the outer ring
       sides only, the 5.0 um reach of the template is passed from 12 sites (ntap1 ring,
       5.005 um at 12 sites, 5.245 um at 13 and 5.96 um at 16, which is where the kit's
       6.0 um bites).
     - The generator decides by the measured reach, not by a site count. A cell source
       may place ribs of its own, and the generator adds one between two groups, where it
       brings the reach down most, until the reach holds (G3). A cell with no such place is
       refused. The measure is an upper bound within one raster step (0.02 um, in
       tech/template.toml).
     - ``test_plain_ring_needs_a_rib_from_twelve_sites``,
       ``test_ribs_are_added_where_the_reach_needs_them``,
       ``test_cell_with_no_room_for_a_rib_is_refused`` and ``test_reach_is_an_upper_bound``;
       the figures come from rings.reach on plain rings at a 0.005 um step.
   * - L3
     - medium
     - The plan routes inside a cell on GatPoly and Metal1 trunks in the channel, with
       Metal2 only where that fails. Every gate and every contacted diffusion needs its
       own vertical Metal1 lane through the channel, so a Metal1 trunk would cross the
       lanes, and the channel holds two poly tracks.
     - The router first put trunks on the two poly tracks and then on Metal2 tracks 2 to
       10, which are OBS in the LEF, and C2R used Metal2 for 25 of its 33 trunk segments.
       It now routes on GatPoly and Metal1 (G1), and a lane jumps a Metal1 trunk on a
       vertical piece of Metal2. Nets dogleg at their own pin columns only, so a vertical
       constraint cycle with no pin of either net between its two columns does not route.
       INV_X1, BUF_X4 and TIE use no Metal2. C2R still needs horizontal Metal2 (G1).
     - signoff routed passes on the row of flow/ring.v (three C2R among 93 instances in
       five rows, at about a third of the core's area), which the detailed router closed
       after five iterations (4, 1, 1, 1 and 0 violations). A dense block is not shown yet.
   * - L4
     - low
     - C2R was 53 sites wide (25.44 um, 128.2 um2); the first review had estimated about 20
       sites. The column pitch was a fixed 0.40 um, set by a Via1 landing beside a lane
       (V1.c and M1.b), a diffusion break took a whole column, and three ribs took nine.
     - The columns are now packed from the shapes on them (G2), so a gate and a contact
       sit 0.34 um apart where both lanes cross the channel and a break takes Act.b. C2R
       is 41 sites (99.2 um2). The goal c2r_area_ratio, at most 3.0 (38 sites), is not met.
     - signoff lvs reports C2R.area_um2, and the goal c2r_area_ratio reads it. Open, on
       signoff/pending with its figure.
   * - L5
     - low
     - The guard stage of the plan has two series devices of double width each side.
       Drawn as two fingers, the inner node of the pair would need a wire across the
       stack.
     - The schematic has parallel stacks each side (MPGA0 and MPGA2, MPGB0 and MPGB2, and
       so on), whose inner nodes are uncontacted shared diffusion. C3 below set their
       number to three.
     - signoff lvs on C2R.
   * - L6
     - medium
     - The first TIE failed M1.a in signoff drc. Its HI pad met the end of its lane at a
       corner with an overlap of 0.025 by 0.045 um, which the pin search took as joined
       because the two shapes touched, and the union had a 0.05 um neck.
     - A pad counts as joined to its own metal only where the diagonal of the overlap is
       at least M1.a, and a pad that touches its own metal at a corner with a shorter
       diagonal is refused. INV_X1 and C2R come out unchanged, because their corner pads
       overlap by 0.145 by 0.095 um (0.173 um).
     - ``test_pad_joins_its_lane_without_a_neck`` with edge contacts of 0.16 and 0.155 um and
       both corner overlaps; signoff drc on TIE.
   * - L7
     - medium
     - In a plain transient, a TIE output that nothing drives keeps the level it starts
       at, so a TIE whose LO driver lost its gate passed a check of LO against 0 V.
     - The function bench of BUF_X4 and TIE pulls HI toward VSS and LO toward VDD through
       100 kOhm each, so that an undriven output reads the wrong rail. The driven outputs
       stay within 17 mV (LO) and 27 mV (HI) of their rails at every corner in the run
       that wrote this row (``signoff sim signoff/plaid.toml function_rowcells``).
     - The project's own row rowcells_function, and the planted fault tie_lo_undriven
       (MN2 gated by TL in place of TH), which must fail it.
   * - L8
     - low
     - The plan asks the block for a TAP every 20 um or closer, but C2R is 25.44 um wide, so
       no row that holds a C2R can have taps 20 um apart. With ``tapcell -distance 20``, the
       taps stand 19.68 um apart in the first and last rows and 39.84 um apart in the
       inner rows, offset from row to row, and the three C2R sit in the inner rows.
     - The block is held to the checkerboard reading: no site lies farther than 20 um
       (``tap_reach`` in tech/template.toml, which also sets tapcell's distance) along its
       row from a TAP in its own row or a neighbouring one. Every cell is tapped by its own
       rings within 5.0 um of a contact, so TAP carries no latch-up duty. The plan's
       reading within one row is not met, and can only be once C2R is 40 sites or fewer.
     - ``test_routed_row_keeps_every_site_near_a_tap`` on the routed DEF (19.68 um), with
       rows of 42 and 43 sites (19.68 and 20.16 um), the farthest of two rows in both
       orders, a TAP in the next row, and blocks without taps, rows or units.

Review of the generator and C2R
-------------------------------

The layout architecture above (L3 to L5, the C2R sizes of C4 and the guard of C3) was
reviewed by one reviewer who had no part in it and was given the requirements and the
change. The reviewer ran the kit's maximal DRC on abutted and flipped arrays, OpenROAD on a
one-C2R block and on the three-C2R ring of the routed row, and ngspice on the extracted
C2R, and read the rest. The review found no high-severity failure.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - A1
     - medium
     - Pin access: Metal2 OBS covered y 1.16 to 3.88 across nearly all of C2R, and no
       on-track Via1 site of pin A kept M1.b and M2.b from the obstructions. The labels
       of A and B sat on illegal Via1 sites. OpenROAD still routed the blocks by reaching
       A off the track grid.
     - After routing, the generator looks for a Via1_YX site on a Metal2 track for every
       signal pin whose Metal1 pad keeps M1.b from other Metal1 and whose Metal2 landing
       keeps M2.b from all Metal2 of the cell, and draws a tab where the pad does not
       reach a lane. Where none exists, it moves a column of the pin onto a Metal2 track
       and keeps Metal2 off that site and the two tracks beside it, trying the pin's
       shared columns and tracks 5, 6, 4 and 7 in turn. The label sits on the site.
     - ``test_every_signal_pin_has_a_clear_on_track_via1_site`` reads lef/plaid.lef, with
       cases just inside and just past M1.b and M2.b; ``test_snapped_pins_keep_their_sites``
       and the pin search tests in tests/test_placer.py. Vertical Metal2 over C2R stays
       lost (L3). signoff routed passes on the row, whose router reached every pin.
   * - A2
     - medium
     - With two guard stacks, C2R's rise at ss was 1.20 to 2.34 times slower than
       INV_X1's from 300 down to 20 fF, mostly from the keeper feedback pair fighting the
       rising edge.
     - The third guard stack of C3: rise 0.96 and 0.79, fall 0.77 and 0.66 of INV_X1 at
       100 and 300 fF (ss).
     - The reviewer's run on the three-stack C2R. Arcs against INV_X1 come with Liberty
       (plaid:arcs).
   * - A3
     - medium
     - The ring test passed C2R with a ring side cut, because its ribs gave holes and the
       bounding-box hull hid the gap.
     - Every NMOS Activ must lie in a hole of the ptap1 region and every PMOS Activ in a
       hole of the ntap1 region.
     - ``test_rings_closed_around_devices``, and ``test_ring_cut_is_found`` with four
       planted cuts.
   * - A4
     - medium
     - Nothing checked C2R's function: the gate of MN0F moved from S1 to S2 passed every
       test and LVS, and held a half-flipped state in ngspice.
     - A switch-level check of every pull network of C2R against the planned terms, over
       all values of the inputs, S0 to S3, Y and YK.
     - ``test_every_pull_network_is_the_planned_term`` and
       ``test_mutated_feedback_gate_is_found``; the project's own row c2r_function (bench
       function_c2r, 21 steps through reset and every input change, Y and S0 to S3 checked
       at the end of each, at every corner), which the planted fault c2r_feedback_gate
       must fail. signoff's logic check holds the cell to its Verilog once that exists
       (plaid:logic).
   * - A5
     - low
     - S1 and S3 rise through 0.30 um PMOS and lag Y by about 250 ps at ss. An input
       withdrawn 6 ps after Y crosses VDD/2 dips Y to 0.49 V at ss. The fastest loop tried
       (Y through INV_X1 to B) withdraws 218 ps after and shows no dip.
     - None yet. Liberty must carry a minimum time from Y to an input withdrawal, or MP1
       and MP3 grow with the contention checks run again.
     - Open and not characterised. signoff's arcs check now passes without it, so the
       locked list has no row that can hold it.
   * - A6
     - low
     - S1, S2 and S3 run 16 to 17 um on Metal2 under the block's Metal3 tracks, so block
       nets can couple into the storage nodes, which the study of the cell alone does not
       see. Not simulated.
     - The bench aggressor_c2r measures each storage net's Metal2 from the GDS, bounds the
       coupling of a minimum Metal3 wire along it from the kit's Magic rules (123.7 aF/um,
       2.2 to 2.4 fF a trunk), and switches one such wire against every storage node at
       once from every state.
     - The project's row c2r_aggressor (at least 1 times the bound) and
       ``test_trunks_from_the_gds_equal_the_router_spans``; ``test_kit_coupling_by_hand``.
       Closed: the 53-site C2R held to 10.1 times the bound, and the 41-site one, with its
       Metal1 counted too (G7), holds to 27.4 (doc/hardening.rst).
   * - A7
     - low
     - The reach raster rounded the 12-site plain ring (5.005 um) to 5.00 um and passed it.
     - See L2: the measure is an upper bound.
     - ``test_plain_ring_needs_a_rib_from_twelve_sites``.
   * - A8
     - low
     - A rib-only cell builds at 4 sites, but the plan makes TAP one site.
     - A cell without devices takes its width from ``sites`` in its source, with no gaps
       around its rib, and a rib closer than Act.b to a ring side is merged with it. TAP is
       one site of solid ptap1 and ntap1 Activ, contacted down its middle and strapped to
       both rails. Where the hole between the vertical pSD strips would be under pSD.b (one
       site), the pSD is drawn across.
     - signoff drc, abutment and lvs on TAP and FILL_X1; ``test_cell_without_devices_takes_its_sites``.
   * - A9
     - low
     - The LEF had no antenna areas, so a router could not see the gates on a pin.
     - ANTENNAGATEAREA (the W L sum of the gates a pin drives) and ANTENNADIFFAREA (its
       contacted diffusion) for every signal pin.
     - ``test_gate_area_is_the_sum_of_the_driven_gates`` and
       ``test_inverter_diffusion_area_by_hand``; INV_X1's A gives 0.2418 um2, the kit
       inverter's figure.

Second review
-------------

The second review read the plan and the specification and simulated nothing. Each case
was run here in the shortest simulation that shows it, on the netlist that ``signoff
extract`` writes, with the decks in benches/review2 (their README says how they are run).
The figures are from those runs, made on the C2R of the row it names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - C1
     - high
     - C3, C2P and DRCD2 have no reset, so in a handshake stage held at A = 1, P = 0 (or
       one operand valid) during reset, a C-element keeps its power-up value, which may
       be 1: a token that was never sent.
     - Every C-element and every adder cell that holds state gets RESET_B, built as in
       C2R, and is benched from a stored 1 with its inputs in a hold state.
     - Not built yet: the rule stands in the reasons of release2:cell:C3, C2P and DRCD2
       on signoff/pending.
   * - C2
     - high
     - No row limits the critical charge of the adder cells, so DRFA_DCVS or DRFA_MARTIN
       could be built with single-node keepers that a few fC flip.
     - The hardening study runs on the adder cells in spacer, partly valid and valid
       states, and their internal nets are held to 100 fC in the project's own rows.
     - Not built yet: the rule stands in the reasons of the release3:cell rows.
   * - C3
     - high
     - A strike on Y of one C2R that drives A of a second C2R holding 1 with B = 0: the
       glitch on Y writes 0 into the second cell, which then holds it. With two guard
       stacks per side and no wire load, the second cell stored 0 from 107 fC at tt,
       between 80 and 90 fC at ss and between 140 and 150 fC at ff
       (case3_output_strike.sp).
     - A third guard stack per side, which also makes Y about 1.5 times as strong as
       INV_X1 by the first review's stack figures. The second cell now keeps its 1 up to 140 fC and
       stores 0 at 200 fC at tt, keeps it at 120 fC and loses it at 130 fC at ss, and keeps
       it at 200 fC and loses it at 300 fC at ff. The output_flip figure of the hardening
       bench must count a flip of a second C2R that Y drives, in its hold state.
     - The hardening bench loads Y with a second C2R that stores Y, and output_flip_fc
       counts its flip. Closed: a discharge of Y in driven1 is stored by the second cell
       above 146 fC at tt on the 41-site cell, 161 fC on the 53-site one (row
       c2r_output_flip, at least 100 fC). Case 3 deck at tt, ss and
       ff. The C2R sizing study measured two stacks again on extracted cells, 82.8 fC at the
       slow corner, and kept three (Z1).
   * - C4
     - medium
     - A strike lifts S0 in hold (Y = 1), S3's NMOS beats its PMOS, and S0 = 1 with S3 = 0
       could hold each other while S1 and S2 float and only the keeper holds Y.
     - Sizes in which NMOS wins every contention: odd nodes 0.74 um NMOS against 0.30 um
       PMOS, even nodes three series 0.74 um NMOS against two series 0.60 um PMOS. All 72
       runs of the case 4 deck on the three-stack C2R (eight half-flipped starts and
       strikes of 100 and 1000 fC on S0 or S2, at tt, ss and ff) came back within 10 % of
       the rails, the slowest 1.68 ns after its start (ss).
     - Fixed. The project's own row c2r_half_flip (bench half_flip_c2r) counts nodes not
       back within 10 % of their rail 5 ns after each half-flipped start, at every
       corner, and must be 0. Two skewed variants (odd PMOS 1.12 um against NMOS 0.30 um,
       and odd NMOS 0.30/0.50 um) also came back, so no planted fault yet shows the row
       failing.
   * - C5
     - medium
     - After reset every C-element output is 0, so all three latch stages of the release 3
       adder ring hold the spacer and the ring never starts.
     - One stage of the adder ring starts with a valid code, from a C2R variant that
       resets to 1 or from a C2R with inverted data, acknowledge and output.
     - Not built yet: the rule stands in the reasons of the release3:block rows.
   * - C6
     - medium
     - The plan says that C2R needs no recovery or removal check. From RESET_B = 0 with
       A = B = 1, the final Y depends on the order of RESET_B rising and A falling. On the
       three-stack C2R at tt (B = 1, 20 ps edges, 5 fF) Y ends at 1 when A falls 320 ps or
       more after RESET_B starts to rise and at 0 for 310 ps or less, and for gaps of 200
       to 310 ps Y makes a runt pulse of 0.25 to 1.20 V before it returns to 0
       (case6_reset_release.sp, with the gaps above 300 ps run in 10 ps steps). Every
       final state was clean. On the two-stack C2R the boundary lay at 270.7 ps.
     - Liberty and the Verilog models carry recovery and removal of RESET_B rising against
       A falling with B = 1 and B falling with A = 1, set where Y is free of runt pulses.
     - plaid/characterise.py finds both by bisection on the final level of Y and on a runt
       above 10 % of VDD (K6), over the first, middle and last index slews of both pins. Liberty
       carries recovery_falling and removal_falling on RESET_B ``when`` B (against A) and
       ``when`` A (against B), and the Verilog models ``$recrem``. At the fastest slews
       the recovery against A is 315, 520 and 212 ps at typ, slow and fast, and the removal
       -175, -290 and -121 ps, negative because a release up to that long before A falls
       still leaves Y at 0. signoff's arcs check runs the cell at each and 30 % short of
       it at every corner. Closed.

Review of the row cells and the routed row
------------------------------------------

BUF_X4, TIE, TAP, FILL, the ring benches and the OpenROAD flow were reviewed by one
reviewer who had no part in them and was given the requirements and the change. The
reviewer routed planted netlists through ``make row`` and signoff routed, ran ngspice on
BUF_X4 beside the kit's buf_4 and on TIE from power-up at tt, ss and ff, measured the tap
spacing from the DEF, and read the rest. TIE held at every corner: from a 20 ps supply
ramp HI reached 90 % within 0.22 ns and LO peaked at 71 mV before it settled.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - B1
     - high
     - A misspelled pin in flow/ring.v (``.RESETB`` on c2) only warned at link. The row
       routed with c2's RESET_B floating, and signoff routed passed, because the netlist it
       compares with floats the same gate.
     - route.tcl stops when a signal pin has no net or its net reaches no other pin.
     - ``test_route_refuses_a_floating_pin`` with the misspelled pin and a misspelled net.
   * - B2
     - medium
     - The ring bench was wired by hand, so a dead ring in flow/ring.v routed and passed
       while the bench still toggled.
     - benches/ring_row.py writes the bench's netlist from flow/ring.v. The planted fault
       ring_dead_start patches flow/ring.v and rebuilds the deck.
     - ``test_ring_deck_is_written_from_the_routed_netlist`` and the refusals of a missing
       netlist, an unknown cell, an unknown pin, an unconnected pin and a missing reset;
       the fault ring_dead_start in signoff's faults check.
   * - B3
     - medium
     - The tap spacing was neither met as the plan words it nor measured.
     - See L8.
     - See L8.
   * - B4
     - low
     - BUF_X4's input PMOS is one 1.12 um finger, where the kit's buf_4 has 1.68 um in two.
       Beside the kit's schematic, the fall of Y is 22 % slower into 10 fF at tt (97.4
       against 79.9 ps), 24 % at ss and 12 % into 200 fF at tt. The rise is within 1 %.
     - None. A second input finger breaks the shared diffusion, and the cell would grow
       to 12 or 13 sites, where buf_area_ratio is 2.00 or more against its limit of 2.0.
       The input capacitance is 23 % lower in exchange.
     - Open. The arcs of BUF_X4 come with Liberty (plaid:arcs).
   * - B5
     - low
     - The function bench of BUF_X4 and TIE printed a constant count of checked levels,
       which could not fail.
     - The count and its row are removed. A measure that fails leaves levels_wrong without
       a value, which fails the row.
     - rowcells_function.
   * - B6
     - low
     - The supply bench of TAP and FILL is 0 nA by construction, and nothing checked that
       the straps of TAP join its contacts to the rails.
     - Every contact on ptap1 Activ must lie under Metal1 that reaches VSS, and every one on
       ntap1 under Metal1 that reaches VDD, in every cell.
     - ``test_tap_contacts_strapped_to_their_rail`` and ``test_cut_tap_strap_is_found``.
   * - B7
     - low
     - A ring that stopped after two cycles still met four edges in 20 ns at ss.
     - The bench also counts the edges of every stage in the last 10 ns, held by the row
       ring_row_late_toggles to at least 2.
     - ``test_ring_bench_counts_late_edges_of_the_least_stage`` with the early stage in each
       of the three places.
   * - B8
     - low
     - A route that failed on violations had written its database and DEF, and left the
       previous GDS beside them.
     - route.tcl writes the database and DEF only after its checks, and ``make row``
       deletes the old results first.
     - Read in flow/route.tcl and the Makefile; no test plants a failing route.

Hardening study
---------------

Found while the hardening study, the spacing measurement and the hold bench were built and
run (doc/hardening.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - H1
     - medium
     - A discharge of Y in driven1 crosses VDD/2 above 92.2 fC on the 41-site cell (99.1 fC
       on the 53-site one), under the 100 fC that every internal net holds. In a self-timed
       datapath that glitch is a false transition, although no row limits it, because
       c2r_output_flip counts only a stored flip (146 fC).
     - None yet. Y's strength comes from the guard stage, which the C2R sizing study kept at
       three stacks (Z1).
     - Open; the figure is in the table of doc/hardening.rst (make hardening).
   * - H2
     - low
     - The hold bench first took Y's worst excursion over the whole run, and its 8.67 % at
       typ and 9.47 % at slow (limit 10 %) came from the kick of the pull letting go of S0,
       coupled into Y through the guard gates, not from the keeper. The pull's onset
       couples Y 21 % past its rail. Without the 1 MOhm pull on Y a cut keeper drooped only
       6.7 %, and with 500 kOhm the intact cell reached 12.3 % at slow, so the verdict
       rested on the kicks and the load.
     - droop_pct is taken while the node is held over, where the keeper alone holds Y:
       1.9 % to 3.0 % intact and 46 % to 48 % with the keeper cut. The kicks are printed
       beside it (overshoot_pct, release_dip_pct) and tabled. The pull is stated as a leak
       of 1.2 nA over a 10 us stall, compressed into 10 ns.
     - Closed for the measure; ``test_droop_is_toward_the_other_rail``,
       ``test_hold_pulls_every_node_toward_its_other_rail`` and the fault c2r_keeper_cut.
       The C2R sizing study kept the keeper (w = 0.3 um, l = 0.5 um), because a stronger one
       lets a strike on YK glitch Y (Z3).
   * - H3
     - low
     - In a probe with ngspice's EXP source on a lone 10 fF node, a 50 ps transient step
       put 3.1 % too much charge into it (0.8 % at a 20 ps step), because the step skipped
       the 10 ps rise.
     - The strike is a PWL of the formula whose vertices are breakpoints, scaled to Q, and
       every run measures the injected charge and fails beyond 1 %.
     - ``test_pulse_points_carry_the_charge_and_peak_where_the_formula_does`` and
       ``test_injected_charge_and_the_undriven_node_by_hand``; the check in every strike
       run of qcrit_c2r and qcrit_latch.
   * - H4
     - low
     - The first check of the fixed C2R found that a discharge of the guard stage's inner
       NMOS node glitches Y when Y = 1. In the extracted cell that node sits at -0.2 V
       once Y has risen, because S0 and S2 falling coupled it below VSS, so no particle
       can discharge it and the study never strikes it. Eleven nets of C2R are never
       struck for the same reason.
     - None needed; the polarity rule of R5 applies.
     - Listed with the never-struck nets in doc/hardening.rst.

Characterisation
----------------

Found while the characteriser, the Liberty and the Verilog models were built and run
(doc/characterisation.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - K1
     - medium
     - The first leakage figures were the supply current averaged from 6 to 8 ns after the
       inputs had ramped up from reset. C2R read 14.6 to 21.1 nW in states with A high,
       where the DC operating point gives 0.6 to 2.7 nW, and signoff's arcs check failed
       one leakage state of C2R at each corner.
     - Leakage is the power from every source, inputs included, at the DC operating point;
       a held state is found from node sets on S0 to S3, Y and YK.
     - signoff arcs (three leakage states a cell, every corner) and
       ``test_leakage_against_a_long_transient``. Closed.
   * - K2
     - low
     - The Verilog primitive of C2R changes state at the order of events alone. A release
       of reset that leads A falling by less than minus the removal (175 ps at typ and the
       fastest slews) gives Y = 1 in the model and Y = 0 in the transistors, and
       ``$recrem`` does not flag it.
     - None yet.
     - ``test_c2r_model_releases_inside_the_removal_as_the_transistors_do``, an expected
       failure. Open.
   * - K3
     - low
     - INV_X1's input capacitance by charge over the swing (3.640 fF) and by the delay it
       causes behind 20 kOhm (2.523 fF) differ by 31 %, outside the 10 % of the
       cross-check, because the charge counts Miller charge after the 50 % point. On the
       present INV_X1 they are 3.922 and 2.647 fF (pytest of 2026-12-20).
     - None. signoff's arcs check, which measures charge over swing, agrees with Liberty.
     - ``test_input_capacitance_against_the_delay_it_causes``, kept as an expected failure.
   * - K4
     - low
     - Comparisons of femtofarads, femtojoules and femtocoulombs with ``pytest.approx``
       passed whatever the values, because its default absolute tolerance is 1e-12.
     - Every such comparison sets ``abs=0``.
     - The tests of doc/characterisation.rst and doc/hardening.rst. Closed.

The characteriser, the Liberty, the Verilog models and the gate-level tests were then given
to one reviewer who had no part in them, with the requirements and the change. The reviewer
read the code and the run folders and probed ngspice and Icarus.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - K5
     - high
     - Internal energy took the supply current at the end of each window as leakage over the
       whole window, while the edge was still drawing current. INV_X1's rise_power at slow
       into 300 fF read -36.4 fJ, and C2R lost 13 to 21 % of its energy at slow.
     - The energy is the supply's less the load's C VDD squared on a rise, and Liberty takes
       off the cell's DC leakage over the window. Each edge gets 1.5 ns plus 20 ns per pF,
       and a point fails when the charge still to come, from the current at the end of the
       window, exceeds 1 % of the charge drawn or 1 fC.
     - ``test_an_edge_still_drawing_current_fails`` and signoff's arcs (energy of every pin,
       every corner). Closed.
   * - K6
     - high
     - A runt counted only above VDD/2, so at a related slew of 2.5 ns the removal limit
       fell on the recovery limit and the window where Y can end either way shrank to the
       5 ps resolution, or below it.
     - A runt counts from 10 % of VDD, and a point whose window is under 10 ps fails.
     - ``make lib``; signoff's arcs runs the cell at each limit and 30 % short of it.
       Closed.
   * - K7
     - medium
     - The Verilog clear path ``(RESET_B => Y)`` copied its fall delay into its rise, so a
       release with A and B high rose after the clear delay (0.345 ns) instead of the
       release delay (0.381 ns).
     - An unconditional arc with one edge takes its other edge from the arc of the same
       pin that has it.
     - ``test_clear_path_takes_the_release_delay``. Closed.
   * - K8
     - medium
     - The gate-level test of the release ran far from the limits and not against B, and
       Icarus prints that it does not support timing checks, so ``$recrem`` is never
       evaluated there.
     - The test releases 50 ps past the recovery against A and against B, and with the
       withdrawal first; the K2 case is an expected failure.
     - ``test_c2r_model_against_the_c_element`` and
       ``test_c2r_model_releases_inside_the_removal_as_the_transistors_do``. Closed; the
       timing checks are for STA.
   * - K9
     - medium
     - Each arc of INV_X1 and BUF_X4 ran its rise and its fall in two processes, against
       the plan's one transient.
     - A run tables every edge it names. INV_X1 and BUF_X4 measure both edges in one
       transient. C2R's timing groups each have one edge and their own ``when``, so each is
       a run, and the clear arc has one run for each of its three side states.
     - ``test_points_are_read_with_the_load_energy_taken_off_a_rise``. Closed.
   * - K10
     - medium
     - When plaid:arcs left signoff/pending, nothing listed A5 any more.
     - An expected failure holds the case: with A withdrawn 6 ps after Y crosses VDD/2 at
       slow, Y falls back to 0 V.
     - ``test_withdrawal_just_after_y_rises_leaves_y_high``. Open, with A5.
   * - K11
     - low
     - No check held each leakage operating point to its state, the states with A low and
       B high were missing, and the reset state was run with A and B low only. The
       capacitance and energy cross-checks measure as the characteriser does, at a point
       where nothing goes wrong, so they would not have caught K5.
     - Eight states for C2R, and a point fails when Y is not at the level its ``when``
       names. The cross-checks stand as the issue asks; signoff's arcs is the independent
       measure of energy.
     - ``make lib``. Closed for the states; the cross-checks' limit stays.


C2R sizing study
----------------

Found while the C-element bench and the sizing study were built and run (doc/c2r.rst), and
by the review of the proposal to adopt a two-stack variant, made by a reviewer who had no
part in it and was given the plan, the issue, the change and its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - Z1
     - high
     - The first proposal (fb80) had two guard stacks, 0.3 um feedback and odd-node NMOS and
       0.8 um input PMOS. It met every limit at the corners its rows name, with 106.5 fC
       for the output flip at typ, but a strike on Y was stored by the second cell from
       82.8 fC at the slow corner, where the released cell holds 126.3 fC. That is the
       case for which C3 added the third stack. Its margin at typ was also smaller than the
       spread of 100 fC to 111 fC among the two-stack variants, so a placement change could
       fail the locked row.
     - Not adopted. A variant must now meet every limit at every corner, the output flip at
       the slow corner included, with a margin wider than the placement spread, and improve
       all three ratios. None did (doc/c2r.rst), so the released cell stays.
     - The candidates' corner table in doc/c2r_variants.rst (``make study``). Closed.
   * - Z2
     - medium
     - The router, not the sizes, sets which trunks run side by side. The eight placements
       of the p3n2 devices gave a largest input capacitance from 16.5 fF to 24.1 fF and a
       keeper droop from 3.4 % to 10.3 % at typ, and two of them missed the 10 % limit. The
       placements of 56 sites or more put B beside S2, which moves against it, and S3
       beside Y.
     - None in this study, which keeps the generator. The placement and the channel router
       are the work of the next issue.
     - The variant table. Open, with the goals c2r_delay_ratio, c2r_input_cap_ratio and
       c2r_energy_ratio on signoff/pending.
   * - Z3
     - medium
     - A keeper feedback 0.13 um long (kshort) let a strike on YK glitch Y from 38.5 fC.
     - The keeper feedback stays 0.5 um long.
     - The kshort row of the variant table, which misses c2r_qcrit. Closed.
   * - Z4
     - medium
     - The C-element bench first took the input capacitance only on the edges that move Y,
       as Liberty does (12.9 and 11.4 fF for C2R). An edge that leaves Y draws more,
       16.8 and 17.1 fF, because S1 and S3 then stand still under A and B.
     - The bench prints both, and c2r_input_cap_ratio takes the largest of either pin on
       either edge.
     - ``test_input_capacitance_takes_the_largest_pin_and_edge_wherever_it_is`` and
       ``test_bench_against_the_c2r_liberty_at_its_first_grid_point``. Closed.
   * - Z5
     - low
     - C2R's energy per cycle rises by 33.4 fJ from 5 fF to 25 fF of load, 16 % above
       20 fF times VDD squared, because the keeper fights the guard stage for as long as Y
       takes to cross. Without the keeper feedback it rises by 30.1 fJ, and the kit
       C-element's by 29.2 fJ.
     - None. The keeper is needed for the hold, and one twice as long (klong) drew 1 % more.
     - ``test_c2r_energy_rises_by_the_load_charge`` as an expected failure, and the two
       cases beside it. Open.
   * - Z6
     - medium
     - The hardening bench reached its states in input steps 1 ns apart. At the slow corner
       a faster variant's second cell had not finished its write when its other input
       moved, and xsecond.s0 settled at 0.943 V, so the bench stopped. The released cell ran,
       and read 156.8 fC for the output flip at the slow corner with 1 ns steps against
       126.3 fC with 2 ns steps, so the short steps changed the levels a strike starts from.
     - Steps 2 ns apart. At typ the released cell reads 161.1 fC with either step.
     - The candidates at the slow corner in ``make study``, and qcrit_c2r in CI. Closed.
   * - Z7
     - low
     - The review noted that the 0.3 um devices of the first proposal are the most exposed
       to dose at the trench edges, and that odd-node NMOS of 0.3 um win their contentions
       only by mobility (C4).
     - The released widths stay, with the odd nodes' NMOS at 0.74 um.
     - None needed while the released cell stays. Closed.

Generator rework
----------------

Found while the router, the placer and the compactor were rebuilt to leave Metal2 to the block
router and to pack C2R tighter. The figures of C2R are from ``python -m plaid`` on this
generator, and those of the blocks from ``make routing`` (doc/routing.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - G1
     - high
     - C2R ran its trunks on horizontal Metal2 across most of its width (23.9 um2 of
       Metal2), against the vertical Metal2 of the kit's technology LEF, so a block router
       could not cross a C2R on Metal2. About six nets (A, B, RESET_B, S1, S3 and S0 or
       S2) run from one majority network to the other, and the S0 network adds its own
       s0r, s0m and s0q, so nine nets cross one column there. The channel holds two poly
       tracks and three Metal1 tracks, and two more Metal1 tracks lie above the PMOS gate
       pads where the PMOS diffusions are 0.6 um wide. A poly landing's contact pad and a
       jumping lane's Via1 pad each close the Metal1 tracks beside them in their column.
     - Trunks run on GatPoly and Metal1, and a lane jumps another net's Metal1 trunk on a
       vertical piece of Metal2 with a Via1 at each stop (a Via1 may sit on a poly
       landing's contact). Horizontal Metal2 is used only when GatPoly and Metal1 cannot
       close the cell. INV_X1, BUF_X4 and TIE use none. C2R does not route without it, and
       the router still gives it to long nets: 12.7 um2 of merged Metal2, against 23.9 um2
       before (the Metal2 OBS of the LEF of 86a98fe).
     - ``test_metal2_held`` holds the figures of INV_X1 and C2R, counted from the GDS, and
       the router cases in ``tests/test_router.py``. ``make routing`` (doc/routing.rst) routed
       the 4 by 8 pipeline at 50 % on both LEFs: 9 % less wirelength, 6 % less Metal4 and
       2 % fewer vias after, but the first detailed-route pass left 107 violations (Metal2
       spacing and shorts) against 36 before, and closed after seven passes against four.
       On the way, a Metal2 budget raised one segment at a time, a most-constrained-first
       search, rip-up and reroute, negotiated congestion and a greedy most-constrained-first
       order were tried on C2R, some with a wider Metal1 track plan, and none gave much less
       Metal2, so none is kept. Open: the remaining Metal2 of C2R, and a search that gives
       Metal2 only to short local nets.
   * - G2
     - medium
     - Every column sat on a 0.40 um grid, and a diffusion break or the space beside a rib
       took whole columns, so C2R was 53 sites.
     - The compactor places each column as close to the columns before it as their Metal1,
       poly, Activ and Metal2 allow, with Cnt.f between a gate and a contacted diffusion,
       and then centres the columns in whole sites. C2R is 41 sites, BUF_X4 9 and TIE 8.
     - ``tests/test_compact.py`` and signoff drc, abutment and lvs on every cell. The goal
       c2r_area_ratio (3.22 against 3.0) is open on signoff/pending.
   * - G3
     - low
     - The cell source placed every rib, three in C2R, whether the reach needed it or not.
     - The source of C2R keeps the rib that separates the state pairs, and the generator
       adds ribs between groups until the reach holds.
     - ``test_ribs_are_added_where_the_reach_needs_them`` and
       ``test_cell_with_no_room_for_a_rib_is_refused``. Closed.
   * - G4
     - medium
     - A jumping lane's Metal1 at a pin was first grown to the least Metal1 area away from
       the channel, into the VDD rail, so signoff lvs found s0q and s2q of C2R on VDD.
     - A span grows away from the channel only to M1.b from the rail, and the other way for
       the rest.
     - ``test_short_span_stops_short_of_the_rails`` and signoff lvs. Closed.
   * - G5
     - medium
     - The compactor first let the lanes of one net in neighbouring columns come together,
       so TIE had poly landing contacts of TD under Cnt.b and Metal1 under M1.b.
     - Metal1 in two columns keeps M1.b whatever its net.
     - ``test_lanes_of_one_net_in_two_columns_keep_apart`` and signoff drc. Closed.
   * - G6
     - low
     - The placer can order the groups between two ribs, each either way round, for the
       shortest trunks in columns. On C2R that order gave 46 sites and 15.8 um2 of
       horizontal Metal2, against 42 sites and 18.4 um2 for the order of the first source
       (S0 network, odd1 and guard, then keeper, odd3 and S2 network). All 168 orders that
       keep each state pair across the rib were then built once by a script that is not kept
       in the repository: the least was 41 sites, reached by five, and the least Metal2 among
       those 12.2 um2 (rectangles summed), with the guard and keeper first.
     - A cell source asks for the search with ``order = "search"``. C2R does not, and lists
       the order that the sweep found.
     - ``test_order_search_shortens_the_trunks``. Closed; the C2R figures are from
       ``python -m plaid`` on each source.
   * - G7
     - medium
     - The aggressor bench (A6) bounded the coupling of block wires on Metal3 along the
       storage nodes' Metal2 trunks only. Parts of S0 to S3 now run on Metal1, which block
       Metal3 can run over with Metal2 free between.
     - The bench adds, for each storage node, the widths of its merged Metal1 shapes times
       the bound of a minimum Metal3 wire over Metal1 from the kit's Magic rules
       (0.20 x 25.434 + 2 x 40.688 = 86.5 aF/um). The least factor fell from 38.5 to 27.4.
     - The row c2r_aggressor, ``test_metal1_across_from_the_gds_equals_the_generator_shapes``
       and ``test_kit_coupling_by_hand``. Closed.
   * - G8
     - medium
     - The 4 by 8 C2R pipeline does not place at 80 % utilisation on either LEF. tapcell
       leaves gaps of at most 41 sites in the first and last rows and no inner gap holds two
       C2R, so too few C2R fit (53 sites before, 41 after).
     - None in the cells yet. The pipeline is also routed at a lower utilisation where both
       LEFs place.
     - ``make routing`` (doc/routing.rst). Open.

The change to the generator (up to commit 43ea34b) was then given to one reviewer who had no
part in it, with only the issue, the plan's parts on the row template, the generator and
C2R, the diff and the generator's report. The reviewer checked rules with the klayout module
from the kit deck's rule text, shorts and opens against the generator's nets, determinism
over hash seeds, and about 400 random cells, and ran no ``signoff``. Every shipped cell was
clean in those checks. The random cells below are in tests/cases/review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - G9
     - high
     - The compactor kept no space between the Via1 or the Metal2 of one net in
       neighbouring columns, and did not model Via1 at all. R23 had two Via1 of one net
       0.20 um apart (V1.b is 0.22 um), and R225 vertical Metal2 pieces 0.14 um apart
       (M2.b 0.21 um). V1.b failed in 76 of 400 random cells and M2.b in 18.
     - Via1 is a piece layer of the compactor, kept V1.b from any other Via1. Vertical
       Metal2 keeps M2.b whatever its net, and only the two ends of one Metal2 trunk are
       one shape.
     - ``test_vias_and_metal2_of_one_net_keep_apart`` (R23, R225). Closed.
   * - G10
     - high
     - A jumping lane's cluster that held only a poly landing was never grown, so its
       Metal1 was the Via1 pad alone, 0.061 um2 against M1.d (0.09 um2), in R3.
     - Every cluster that no Metal1 trunk continues is grown to the least area.
     - ``test_every_metal1_island_has_the_least_area`` (R3). Closed.
   * - G11
     - medium
     - A lane grown to 0.5625 um was snapped to 0.56 um on the 0.005 um grid, 0.0896 um2,
       in R127.
     - A grown span is rounded out to the grid.
     - ``test_every_metal1_island_has_the_least_area`` (R127). Closed.
   * - G12
     - medium
     - Two Via1 pads of one net in one lane, on Metal2 tracks 0.42 um apart, left notches
       0.025 um wide in the lane (M1.b is a space or notch rule), in R134.
     - Pads of one lane closer than M1.b are drawn as one pad.
     - ``test_via_pads_of_one_lane_leave_no_notch`` (R134). Closed.
   * - G13
     - medium
     - The rib search stopped at the first rib position whose cell did not route, so R308
       was refused, although two other positions gave 29 sites and a reach of 3.62 um.
     - A position that does not route is passed over.
     - ``test_rib_search_passes_over_positions_that_do_not_route`` (R308). Closed.
   * - G14
     - medium
     - The rib search was greedy on the reach, and the reach was not searched again after
       the pins had moved the columns. SYM18 (18 inverters) got four ribs in 47 sites, then
       50 sites and a reach of 5.14 um after the pins, and was refused; two ribs give
       45 sites. SYM14 got three ribs in 37 sites, against 36 with two.
     - Among the positions whose cell holds the reach the narrowest is taken, else the one
       that brings the reach down most, and a reach lost to the pins gets another rib.
       SYM18 builds in 48 sites and SYM14 in 38. Rib sets are not searched whole.
     - ``test_rib_search_passes_over_positions_that_do_not_route`` (SYM14, SYM18). Open:
       SYM14 and SYM18 are wider than their best rib sets.
   * - G15
     - high
     - The issue's aim is not met. 39 of C2R's 41 Metal2 tracks are closed by its own
       Metal2 (51 of 53 before), 12 nets have Metal2 trunks, and the cell is 41 sites
       against the 38 of c2r_area_ratio.
     - None yet (G1).
     - ``test_free_metal2_tracks_held`` and ``test_metal2_held``; the goal
       c2r_area_ratio on signoff/pending. Open.
   * - G16
     - medium
     - The group order search ignored routability and had no fallback: C2R with
       ``order = "search"`` shortened its trunks from 271 to 240 columns but did not route.
       It was also cut at 5,040 options taken in permutation order, silently.
     - A searched order that does not route falls back to the source's order. Beyond the
       budget the source's order and a sample drawn with a fixed seed are tried, and the
       generator's report says how many.
     - ``test_searched_order_that_does_not_route_falls_back`` (C2R_search) and
       ``test_order_search_beyond_its_budget_is_sampled``. Closed.
   * - G17
     - low
     - When poly and Metal1 did not close a cell, every net could take Metal2, even where
       the first search had only run out of steps (R67).
     - The generator's report names the nets that have Metal2 trunks. Metal2 is not yet
       given net by net, which gave C2R more Metal2 when tried on the way (G1).
     - The report of ``python -m plaid``. Open.
   * - G18
     - low
     - The pin search offered a column that another port's Via1 pad already held, and
       spent attempts on it (R27, 3 of 16).
     - A port passes over a column that an earlier port holds.
     - ``test_two_ports_never_snap_one_column`` (SHARED). Closed.
   * - G19
     - low
     - The Metal2 area added rectangles, so overlaps counted twice, and the held figure
       came from the generator's shapes.
     - Areas are of merged shapes, and the test counts them from the GDS.
     - ``test_metal2_counted_from_the_gds``, ``test_metal2_split_by_hand``. Closed.
   * - G20
     - low
     - Suspected: a lane's stops were taken from a set, whose order follows string
       hashing, and the compactor keeps ribs clear of the diffusions' implants only while
       pSD.c1 + pSD.d and pSD.d1 + pSD.c do not exceed Act.b.
     - The stops are sorted, and the template refuses rule values that break the sums.
     - ``test_builds_are_byte_equal`` and the template's refusal. Closed.


Release 1 completion
--------------------

Found while the datasheet, the two-command set-up and the reading of the row template in
full were built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - D1
     - low
     - The template said that every number in it was read, but w_min, l_min, the pair
       spacing, the kit rules Act.c, Gat.a, M2.c, LU.d and LU.d1 and the layers nSD and
       Metal2_pin were read by no module or test, and the row's track count only by a
       method that nothing called. The router kept its own step limit of 200,000 beside
       the template's 20,000, and the router tests ran on it.
     - Device sizes are checked against [devices] when a cell source is read, and the
       template refuses a track count that does not make the row height and kit rule
       values under which Act.c, M2.c, LU.d and LU.d1 would no longer be met by
       construction. The pair spacing, nSD and Metal2_pin are removed, because the
       spacing limit is the specification's and neither layer is drawn. The router takes
       its limit from the template only. No router test needs more than 32 steps.
     - ``test_every_template_key_is_read``, ``test_made_up_key_is_unread``,
       ``test_limits_against_the_kit``, ``test_device_sizes_held_to_the_template`` and
       ``test_step_limit_comes_from_the_template``. Closed.
   * - D2
     - low
     - A cell source could ask for a finger wider than wn_max or wp_max, narrower than
       w_min or shorter than l_min, and nothing refused it before the layout was drawn.
     - The generator refuses such a device and names it (D1).
     - ``test_build_refuses_a_device_past_the_template``. Closed.
   * - D3
     - low
     - Extraction, characterisation and the routed row were phony make targets, so
       ``make test`` after ``make`` ran them all again.
     - They are file targets, and ``make test`` after ``make`` runs only pytest,
       ``signoff run`` and the datasheet.
     - The timed ``make`` and ``make test`` in a clean clone. Closed.
   * - D4
     - low
     - A committed datasheet falls behind the library without notice when a cell or the
       characteriser changes.
     - ``make test`` writes the datasheet of its own run and fails if doc/datasheet.rst
       differs from it.
     - ``make test``. Closed.


Characterisation by count
-------------------------

Found while C2R's arcs were moved into walks and its recovery and removal searches into a
bracket from the clear arc (doc/characterisation.rst), and by one reviewer who had no part in
the change and was given the requirements and the diff. The reviewer ran single points in
ngspice at typ and read the Liberty before and after.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - E1
     - low
     - A release of RESET_B 1.5 ns after a clear, in one walk, was 15 ps (4 % to 6 %)
       faster than a release from a settled reset, at every point of the table.
     - The reset walk starts in reset with A and B high and releases it first.
     - The release cases of ``test_walk_gives_the_separate_run_figures_within_one_percent``.
       Closed.
   * - E2
     - medium
     - The walk's figures were up to 1.2 % faster in delay and 2.6 % lower in B's rise
       charge than the separate runs' at the fastest point, where pin capacitance is taken,
       and the test compared one point with 0.04 % to spare and no charge.
     - The input walk starts with A high, so that B's rise follows a settled release as
       before. The test takes both points and the charge. Five figures at the fastest point
       stay 1.0 % to 1.4 % apart.
     - ``test_walk_gives_the_separate_run_figures_within_one_percent``, with the five as
       expected failures. Open.
   * - E3
     - medium
     - Nothing tested that the Liberty writer takes each arc's table and each pin's charge
       from its own event now that one run serves several arcs. Without the event filter,
       B's fall arc would have taken A's 379 ps in place of its own 367 ps.
     - A test with two events of each edge and unequal figures, in both orders.
     - ``test_liberty_takes_each_arc_from_its_own_events_in_either_order``. Closed.
   * - E4
     - low
     - Recovery and removal were the midpoint of the last interval, so both erred by up to
       half a resolution (6.6 ps at slow) on the unsafe side.
     - Each limit is the simulated gap on its passing side.
     - ``test_limits_just_inside_the_bracket_are_found_on_their_safe_side``. Closed.
   * - E5
     - low
     - The window check compared a difference of whole steps with one step in floating
       point, so a window of exactly one step passed or failed by rounding.
     - The window is counted in steps, and one step fails.
     - ``test_recovery_window_of_one_step_fails_and_two_pass`` and
       ``test_limits_within_one_step_fail``. Closed.
   * - E6
     - low
     - The tests of the bracket's limits ran the bisection on a made-up bracket and never
       the bracket from the clear delay, nor the message that names the arc.
     - The search of one point is a function of the outcome and the clear delay, tested with
       a cell whose limits lie just inside and just outside each end of the bracket.
     - ``test_limits_just_outside_the_bracket_fail_naming_the_arc``. Closed.
   * - E7
     - low
     - The resolution was said to be under 1 % of every figure (it is up to 1.46 % of a
       removal figure), the replaced search was said to reach 5 ps where the test halves to
       0.6 ps, a walk was said to run up to 70 ns (84 ns), and the arcs were numbered from 1
       where the output counts from 0.
     - doc/characterisation.rst corrected.
     - Closed.
   * - E8
     - low
     - C2R takes two transients a table point, where one walk could hold every arc.
     - None. The reset arcs keep their own walk so that the release comes from a settled
       reset (E1), and so that a corner's two walks run side by side.
     - doc/characterisation.rst. Closed as designed.
   * - E9
     - low
     - A failing arc or leakage run was reported only after every queued run of every corner
       had finished.
     - The pool cancels what is queued at the first failure.
     - Read, not tested. Closed.
   * - E10
     - medium
     - The run count does not set the time. The constraint searches were 414 of 725 runs a
       corner but are cheap, short transients, and C2R's arc transients take most of the
       time, at a step of at most 5 ps over 13 to 84 ns a point.
     - The walks cut C2R's arc runs from 200 to 50 a corner and its simulated time, and
       events that leave Y where it is settle without the load's share.
     - The clean-clone CI times in doc/characterisation.rst: 1704 s before and 1349 s after
       on 2 cores. Open while CI on 2 cores stays over the 20 minutes that release 1 aims at.
   * - E11
     - low
     - The C2R candidate p3n2k2, and two other placements of its devices, are not laid out
       by the packing generator within its 20,000 routing steps (doc/c2r.rst).
     - None yet. The released cell is kept.
     - ``python3 -m plaid.study`` of 2026-12-20. Open.

Release 2 cells
---------------

Found while C3 and C2P were drawn on C2R's four-node scheme.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - F1
     - medium
     - C2P had one M1.b notch on net P. A Via1 pad, 0.21 um wide on a 0.16 um lane,
       overhung the lane by 0.025 um just 0.125 um above the net's own trunk, and the
       kit's deck flags the merged shape.
     - The generator fills the gap between two Metal1 shapes of one net that face each
       other closer than M1.b over at least M1.a. The released cells' GDS and LEF do not
       change.
     - ``test_notch_of_one_net_just_under_m1b_is_filled`` and its neighbours, and
       ``signoff run --only drc,lvs`` on C2P. Closed.
   * - F2
     - high
     - C3 does not route. None of 384 group orders routes within 20,000 steps, with
       900 nm or 600 nm series PMOS, nor 600 sampled orders with its input and feedback
       stacks as separate groups, nor its source order within 400,000 steps. The furthest
       net is B in most of them: three inputs that each gate eight devices across the
       cell do not fit the channel beside the storage nets.
     - The source listed each stack's PMOS in another order than its NMOS, so the gates of
       one input sat a column apart across the channel and every column held a gate of one
       net facing a diffusion of another. The trunks then had to cross in both senses, which
       the router could not resolve within its steps, though no column carried more than
       eight trunks. The series PMOS were also 900 nm against 600 nm for the rest, which broke
       the diffusion. Each stack now lists its PMOS in its NMOS order and every PMOS of the
       pull networks is 600 nm, so each input's gates face each other and C3 routes in 217
       steps, 50 sites wide.
     - ``python3 -m plaid C3`` and ``signoff run --only drc,lvs,lef,abutment``, both passing
       on 2026-12-20. Closed.
   * - F3
     - medium
     - C2P's output flips at 77.7 fC when it is struck with tf = 50 ps, in driven1_a1p1,
       against 121.9 fC at 150 ps and C2R's 112.4 fC at 50 ps. The locked c2p_output_flip
       row is judged at signoff's pulse of 150 ps and passes, so only the table of
       ``make hardening`` shows the miss.
     - None yet. C2P has the guard stage and keeper of C2R but less capacitance on Y. The
       flip is taken in the second C2P, whose A is on Y and writes S0 and S2 through a
       single PMOS each, where C2R's second cell needs two inputs low in series.
     - ``make hardening`` (doc/hardening_figures.rst). Open.
   * - F4
     - low
     - C3's and C2P's energy per cycle rises by 32.7 and 34.3 fJ from 5 fF to 25 fF of
       load, 14 % and 19 % over 20 fF times VDD squared, because the keeper fights the guard
       stage as in C2R (Z5). Without the keeper feedback both are within 10 %.
     - None, as for Z5.
     - ``test_new_cell_energy_rises_by_the_load_charge`` for C3 and C2P, as expected
       failures. Open.
   * - F5
     - medium
     - C3's Y falls 575 ps after C in the C-element bench, 2.4 times its kit form, because
       S0 rises through three 600 nm PMOS in series. Its rise takes 330 ps.
     - None in this release. Wider series PMOS break the diffusion of each stack and C3
       no longer routes (F2).
     - The stretch rows c3_c_to_y_fall and kitc3_c_to_y_fall. Open.
   * - F6
     - low
     - The walks of C3 and C2P are not compared with separate runs, as C2R's are (E2), and
       the model's release inside the removal window (K2) has no expected-failure test for
       the new cells.
     - None yet.
     - None. Open.
   * - F7
     - medium
     - The coarse walk step was weighed at typ only. At fast_1p32V_m40C the review ran the
       twelve coarse points of C3's and C2P's walks at 20 ps and at 5 ps: output slew moved
       by up to 1.60 % (C3's event 10, a fall at 329 ps slew into 64.8 fF) and 1.43 % (C2P),
       C2P's input charge by up to 2.0 %, delay by 0.11 % and energy by 0.22 %.
     - The figures are given in the characterisation document beside those at typ.
     - None at the fast corner. Open.
   * - F8
     - low
     - C2P's primitive has rows ``0 0 1`` and ``0 1 1`` where ``0 ? 1`` would do, so in
       Icarus A = 0 with P at x gives Y = x, where the cell gives 0. The statetable rows
       could likewise read ``L - H``.
     - None yet. The statetable and the primitive are written one row per input code.
     - None. Open.
   * - F9
     - low
     - A release of RESET_B just before A falls, with P high, lets C2P's Y rise and fall
       again, a runt that a later cell can take. No recovery or removal check in the
       Liberty covers A, because Y ends at 0 in either order.
     - None yet. The characterisation document names the runt.
     - None. Open.
   * - F10
     - low
     - The expected failures of C3's and C2P's energy against the load passed when their
       netlists were missing, because the missing file raised the same AssertionError.
     - A missing netlist raises FileNotFoundError, and the expected failures accept only
       AssertionError.
     - ``test_new_cell_energy_rises_by_the_load_charge``. Closed.
   * - F11
     - low
     - The hand tables that hold plaid/logic.py covered 8 of the 16 cases of C3 and 6 of
       the 8 of C2P, while the statetables, benches, hardening states and gate-level
       reference all derive from that module.
     - Both tables are complete, and the test checks their size.
     - ``test_function_follows_the_hand_table``. Closed.
   * - F12
     - low
     - The hardening state lists leave out the reset state, in which RESET_B holds Y at 0.
       C2R's list does the same.
     - None. A block resets every cell from one net, so a glitch on Y during reset is not
       taken by the next stage. Release 3's first latch stage starts at 1 (T1) and must
       weigh this again.
     - None. Open.
   * - F13
     - high
     - At the head that was read, signoff/pending still held the rows of C3, C2P and the
       fault, and doc/datasheet.rst had no C3 or C2P, so the README test and the datasheet
       comparison of ``make test`` would fail.
     - The rows were dropped after ``signoff run`` passed their items, and the datasheet
       was rebuilt from that run.
     - ``test_readme_release_table_follows_pending`` and ``make test``. Closed.
   * - F14
     - high
     - CI time with C3 and C2P was not measured, and the timing table in the
       characterisation document predated the coarse walk step. Measured on a clean clone
       under ``taskset -c 0,1`` (a9f6d68, 2026-12-21), CI took 3879 s, against the 45 minutes
       that release 2 may take: characterisation 1891 s, pytest 624 s and ``signoff run``
       1178 s, of which its arcs and logic checks took 759 s and 636 s. Other runs held the
       other six cores for part of that time. A clean clone of 9f2eead on a quiet machine
       took 3110 s: characterisation 1451 s, pytest 383 s and ``signoff run`` 1089 s.
     - The walks of C3 and C2P step coarsely at the larger loads, and the test session
       builds the library once. Neither closes the gap. The characterisation of C3 and C2P
       and signoff's arc and logic checks on them grow with their arcs, and the remaining
       levers (C2R's walks on the coarse step, shorter settling of quiet events, fewer table
       points) change released tables or the method, so they are left for a decision.
     - The CI times in the characterisation document. Open.
   * - F15
     - low
     - The datasheet and the hardening study named a second C2R on Y for C3 and C2P, whose
       bench loads each with a second copy of itself.
     - Both documents name the second copy.
     - ``test_second_copy_in_the_text_is_the_hardening_bench_wiring``. Closed.

Release 3 review
----------------

The release 3 part of the plan (adder cells, rings, their sign-off and their cost in CI) was
read by one reviewer who had no part in it and worked the cases by hand, so the charges and
times are estimates. The plan was changed for each, and no requirement was eased. Only T3 has
work in the repository so far.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and state
   * - T1
     - high
     - Reset forced every completion cell to 0 while the first latch stage held the start
       token. After release the second stage copied the token in about 0.2 ns, but the
       first stage's completion took about 0.6 ns to rise, so the third stage saw it low
       and took a second copy, and the ring deadlocked in its first cycle.
     - The first stage's completion starts at 1, from set variants of its completion
       cells (DRCD2S, C2S, C3S).
     - A gate-level test with Liberty delays and an ngspice run from reset, in which the
       third stage is never valid before the first has returned to spacer. Open until
       release 3. release3:cell:C2S is on the locked open list but not yet back on
       signoff/pending.
   * - T2
     - high
     - A DIMS sum rail from a NOR4 and an inverter held its NOR4 node at 1 through four
       series PMOS, and a strike glitched the rail from about 20 fC while the latch stage
       waited for data. A DCVS output that rose once both copies evaluated was pulled back
       by a strike on one copy from about 25 fC.
     - Every output rail is driven from two independent copies through a guard stage with
       a keeper, sized as C2R's (OR4G for DIMS, and for DCVS a guard that rises when both
       copies evaluated and falls when both precharged).
     - The hardening bench of each adder cell with its outputs struck and judged by the
       latch stage that they feed, and a schematic test that no output rail has a single
       combinational driver. Open until release 3.
   * - T3
     - high
     - CI had no room for release 3. A 3 by 3 table of 24 arcs at three corners costs
       about 5 CPU hours for a DIMS-sized netlist, a full hardening study of every state
       costs hours, and three rings of 5,000 devices cost about 40 CPU minutes in ngspice,
       OpenROAD, drc, lvs and pex. Release 1 alone took 31.9 minutes on 2 cores.
     - Each item is held by count: one transient a table point that walks every arc, DIMS
       timing from its cells, a fixed state list in CI with the full list in
       ``make hardening``, and rings at typ for ten tokens. The first release 3 issue
       measures the unit costs on 2 cores, and no release 3 item lands while the counted
       total passes 60 minutes. Release 1's recovery and removal searches are cut by count
       before release 2 adds cells.
     - The first step is done: C2R's arcs are tabled from two walks a table point, and its
       recovery and removal searches halve a bracket taken from the clear arc a fixed
       count of times (doc/characterisation.rst, with the counts and times before and
       after). CI on 2 cores is given in every release 2 and 3 closing note. Open for
       release 3.
   * - T4
     - medium
     - Martin's CO rises on A_T and B_T alone, so its delay from the last input depends on
       when the bench sends CI, and the gate-level rule that no output leaves spacer before
       every input is valid fails by design on the first token. DCVS outputs return on
       ACK, not on their inputs, so their return to spacer had no definition.
     - Evaluation delay is taken from the input that decides the output, DCVS return to
       spacer from ACK's precharge edge, and the protocol is judged per output, with CO
       allowed to leave spacer once its valid inputs decide it.
     - The skew bench's judge tested on set waveforms, and the cocotb protocol checker
       with an early-CO case. Open until release 3.
   * - T5
     - medium
     - The routed check reads one block and needs every row cell in it, but C2S and the
       other new row cells appeared only in the rings, which are not row cells, so the
       routed check would fail at release 3. A free-running ring never settles for the
       logic check.
     - Every new row cell joins the release 1 row. Each ring cell has a bench and a
       reason, and its bench has binding rows for tokens wrong and tokens counted.
     - signoff's routed check and the ring bench's rows. Open until release 3.
