# PLAID

PLAID is a standard-cell library for self-timed datapaths on IHP SG13G2 at 1.2 V. Its cells
are hardened against single-event transients: every C-element keeps its state in four
interlocked nodes that its output does not feed, and every cell sits on a 5.04 um row with a
ptap1 guard ring around its NMOS devices and an ntap1 guard ring around its PMOS devices. Only
sg13_lv_nmos and sg13_lv_pmos are used.

Cells are generated in Python with gdstk from their schematics (cells/NAME.cdl) and placement
sources (cells/NAME.toml), on the row template in tech/template.toml. The devices of each cell
are ordered into diffusion chains, the channel between the NMOS and PMOS rows is routed on
GatPoly and Metal1, and the columns are then packed as close as the drawn shapes allow. A lane
that must cross another net's Metal1 trunk jumps it on a short vertical piece of Metal2, and
horizontal Metal2 trunks are used only when a cell cannot be routed without them. Ribs are
added between groups of devices until no point of the rings lies more than 5.0 um from a
contact. `python -m plaid` prints each cell's width, ring reach, Metal2 area, the block's Metal2
tracks that cross it clear of its own Metal2, and the nets that have Metal2 trunks.

## Cells

| cell | function | width (sites) |
|---|---|---|
| INV_X1 | Y = !A | 4 |
| BUF_X4 | Y = A, four output fingers each side | 9 |
| TIE | HI = 1 and LO = 0, each driven through a gate | 8 |
| C2R | Muller C-element: Y rises when A = B = 1, falls when A = B = 0, else holds; RESET_B = 0 forces Y = 0 | 41 |
| C3 | 3-input C-element: Y rises when A = B = C = 1, falls when A = B = C = 0, else holds; RESET_B = 0 forces Y = 0 | 50 |
| C2P | asymmetric C-element, Y = A (P + Y): rises when A = P = 1, falls when A = 0, holds when A = 1 and P = 0; RESET_B = 0 forces Y = 0 | 37 |
| TAP | a contacted rib joining both rings to the rails | 1 |
| FILL_X1, FILL_X2, FILL_X4, FILL_X8 | rings only | 1, 2, 4, 8 |

doc/datasheet.rst gives each cell's area, input capacitance, delay, slew, energy and leakage at the
typical corner, and the critical charges and state-pair spacing of C2R, C3 and C2P, beside the
kit cell or kit-cell form that it replaces. A site is 0.48 um by 5.04 um. Every cell is tapped by its own rings. A block also places TAP
cells, so that no site lies more than 20 um along its row from a TAP in its own row or a
neighbouring one.

## Release 1

Release 1 holds the cells above and their views. The state of each is taken from signoff/pending,
which lists every open item of every release with its reason and figure.

| item | state | rows on signoff/pending |
|---|---|---|
| release1:cell:INV_X1 | done | none |
| release1:cell:BUF_X4 | done | none |
| release1:cell:TIE | done | none |
| release1:cell:TAP | done | none |
| release1:cell:FILL | done | none |
| release1:cell:C2R | built; over its goals against the kit C-element | plaid:goals:c2r_delay_ratio, plaid:goals:c2r_input_cap_ratio, plaid:goals:c2r_energy_ratio, plaid:goals:c2r_area_ratio |
| release1:view:lef | done | none |
| release1:view:cdl | done | none |
| release1:view:liberty_typ | done | none |
| release1:view:liberty_slow | done | none |
| release1:view:liberty_fast | done | none |
| release1:view:verilog | done | none |
| release1:view:datasheet | done (doc/datasheet.rst) | none |

## Release 2

Release 2 adds the C-elements of the completion trees and latch controls, on C2R's four-node
scheme. C3 and C2P are in every view above and in the datasheet, and both watch the ring of the
routed row.

| item | state | rows on signoff/pending |
|---|---|---|
| release2:cell:C3 | done | none |
| release2:cell:C2P | done | none |
| release2:fault:c2p_swapped_inputs | done | none |
| release2:cell:DRCD2 | not built | release2:cell:DRCD2, plaid:spec:drcd2_qcrit*, plaid:spec:drcd2_output_flip*, plaid:spec:drcd2_spacing* |

## Building

The project needs the tools of this machine's image: ngspice, Magic, Netgen, KLayout, OpenROAD,
Icarus Verilog and the sign-off command `signoff`, with the IHP SG13G2 kit under $PDK_ROOT, and
python3 with its venv module. Two commands build and test the library:

    make          # .venv from pyproject.toml, cells, LEF, CDL, extracted netlists, Liberty, Verilog and the routed row, in build/
    make test     # make, then pytest, signoff run signoff/plaid.toml and the datasheet, and the open list

`make` makes .venv and installs the Python packages of pyproject.toml into it when they are
missing or pyproject.toml has changed. `make test` ends in the verdict of `signoff`, whose last
line must be SIGNOFF PASS for the library to be signed off, and then fails if doc/datasheet.rst
differs from the datasheet of its own run.

`make lib` characterises every cell in ngspice at the three corners and writes Liberty and the
Verilog models. `make views` copies the rebuilt LEF, CDL, Liberty and Verilog over the committed
ones in lef/, cdl/, lib/ and verilog/. `make row`
places and routes the row of flow/ring.v with OpenROAD and writes its database, DEF and GDS to
build/block/. `make hardening` runs the hardening study of C2R, C3, C2P and the kit latch at three pulse
widths, C2R's keeper hold bench at every corner and its Metal3 aggressor bench, and rewrites
doc/hardening_figures.rst. A run that misses a limit at one pulse width still goes into the
tables, and the target then fails. It fails now, because C2P's output flips at 77.7 fC when
struck with tf = 50 ps (design review F3). `make routing` routes the row and a 4 by 8 C2R pipeline (flow/pipeline.v) on the LEF of
commit 86a98fe and on the rebuilt one, and rewrites doc/routing.rst with the detailed router's
violations per iteration, wirelength, Metal4 length and via count of each run. `make study` runs the C2R sizing study: every variant in study/c2r
is built, extracted and run through the hardening, hold, half-flip, function, spacing and
C-element benches beside the kit C-element, and doc/c2r_variants.rst is rewritten. Its run of
2026-12-20 took about 50 minutes on 8 cores, and it is not part of `make test`.
`make datasheet` writes doc/datasheet.rst from the committed Liberty, the kit cells characterised by
`make lib` and the report of the last `signoff run`, and renders each cell's layout with KLayout
into build/doc, where the datasheet's pictures are found. `bash .ci/run` installs the apt packages
that `make` needs and runs `make test`, as CI does.

## Sign-off

`signoff run signoff/plaid.toml` is the sign-off of the library. It runs the kit's DRC and LVS
on every cell, checks abutment, LEF, originality and the rebuilt views, and compares the
specification's limits (signoff/plaid.limits.toml, locked) and the open list with their
locked copies. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending.

## Layout

| path | holds |
|---|---|
| tech/template.toml | the row template and the kit rule values the stack is derived from |
| plaid/ | the generator (template, primitives, netlist, placer, router, compact, assemble, lef), the characteriser with its Liberty and Verilog writers (characterise, liberty, verilog), the benches that signoff runs as commands (hardening, hold, pairs, aggressor, celem, with spice), the C2R sizing study (study), and the datasheet's writer (datasheet) |
| flow/ | the routed row: ring.v, tracks.py, route.tcl (OpenROAD) and merge.py (KLayout); the pipeline of `make routing`, pipeline.v, and route_figures.py, which reads its figures |
| cells/ | NAME.cdl and NAME.toml of each cell, and LIBRARY, the list of cells |
| lef/plaid.lef, cdl/plaid.cdl, lib/plaid_CORNER.lib, verilog/plaid.v | generated views, committed and compared with the rebuilt ones |
| study/c2r/ | the variants of the C2R sizing study, each a C2R.cdl and C2R.toml whose first line says how it differs |
| benches/ | ngspice decks of the project's own spec rows; benches/review2 holds the runs of the second review |
| signoff/ | plaid.toml, the locked plaid.limits.toml, and pending |
| tests/ | pytest; tests/gate holds the cocotb tests that pytest runs on Icarus, tests/cases the inputs written for the tests, tests/faults the planted faults |
| doc/ | datasheet.rst, generated by `make datasheet`, design_review.rst, characterisation.rst, hardening.rst and its generated tables hardening_figures.rst, c2r.rst and its generated variant table c2r_variants.rst, and routing.rst, generated by `make routing` |
