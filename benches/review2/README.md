# C2R review decks, second round

The decks include the extracted cell as `C2R.spice`, a path relative to the
deck's own folder: copy `build/extracted/C2R.spice` beside the deck, with the
PDK `.spiceinit` next to it, and set `PDK=ihp-sg13g2`. `run.sh` does this in a
scratch folder per run.

| deck | case |
|---|---|
| `case4_half_flip.sp` | half-flipped storage, from `.ic` and from strikes on S0 or S2 |
| `case3_output_strike.sp` | strike on Y of one C2R that drives A of a second |
| `case6_reset_release.sp` | RESET_B rise against A fall, gap -300 ps to +300 ps |

The decks are written for tt (1.20 V, 25 C). For ss (1.08 V, 125 C) and ff
(1.32 V, -40 C) `run.sh` rewrites the `vsupply`, `.temp` and `mos_tt` lines of
its copy:

    benches/review2/run.sh case4_half_flip.sp ss /tmp/review2/case4_ss

Each deck prints one `|`-separated line per run. Levels are checked 5 ns after
the strike, the `.ic` release or the later edge, against a band of 10 % of the
supply.

Strike currents follow Q/(tf-tr)(exp(-t/tf)-exp(-t/tr)) with tr 10 ps and
tf 150 ps, built from an `EXP` source whose two delays are equal. A node at 0
is charged from VDD (p+ drain), a node at 1 is discharged to VSS (n+ drain).
Inner nets are reached as `xdut.s0` and so on; a source on that name gives the
same waveforms as one placed inside the subcircuit body.
