# Latch-up and wide-metal spacing check

This checker measures two groups of SG13G2 layout rules, LU.b and the wide-metal spacing rules,
with geometry written for this project. The Tcl driver `check_rules.tcl` checks the GDS file, runs the geometry in
`rules.py` through the klayout module of `$PYTHON_EXE` (or `python3` when that is unset), and reads
the report back line by line. Every shape below the top cell is flattened first.

```
tclsh layout/rules/check_rules.tcl ?-strict? ?-report FILE? GDS ?TOP?
```

TOP defaults to the file name without its extension. The report is written beside the GDS
(`cesta_core.rules.rpt`) unless `-report` names another file. `make rules` checks
`build/layout/cesta_core.gds` with `-strict`, and `make rules-test` runs `tests/rules_test.tcl`.

## Layers

The layer numbers are those of the kit's KLayout layer properties. Only the drawing purposes are
read, so fill (datatype 22) is not checked.

| Layer | GDS | Used as |
|---|---|---|
| Activ | 1/0 | diffusion |
| Cont | 6/0 | marks a diffusion as a tie |
| nSD.block | 7/21 | removes the N+ implant |
| pSD | 14/0 | P+ implant, everywhere else Activ is N+ |
| NWell | 31/0 | well |
| Metal1 to Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 | wide-metal spacing |
| TopMetal2 | 134/0 | wide-metal spacing |

## Rules

| Figure | Rule | Measured |
|---|---|---|
| lub_violations | LU.b | every part of N+ Activ outside NWell lies within 20 um of a substrate tie |
| wide_space_m1_violations | M1.e, M1.f | Metal1 space at least 0.22 um beside a line wider than 0.3 um over a run above 1 um, and 0.6 um beside a line wider than 10 um over a run above 10 um |
| wide_space_m2_m5_violations | Mn.e, Mn.f | Metal2 to Metal5 space at least 0.24 um beside a line wider than 0.39 um over a run above 1 um, and 0.6 um beside a line wider than 10 um over a run above 10 um |
| wide_space_topmetal2_violations | TM2.bR | TopMetal2 space at least 5 um beside a line wider than 5 um over a run above 50 um |

N+ is Activ outside NWell that is covered by neither pSD nor nSD.block. A substrate tie is P+
Activ (Activ and pSD) outside NWell that holds at least one contact, because an uncontacted P+
island ties nothing. The ties are grown by a 20 um disc, and whatever N+ is left outside is one
violation per merged area. The disc is a 256-sided polygon whose corners lie on or just inside the
circle, so the reach is short by at most 1.5 nm and errs toward reporting.

A line is wide where it survives an opening by half the width limit, so a line of exactly 0.3 um
on Metal1 is not wide. Every space and notch below the limit is taken with the projection metric,
and it counts only over the part of an edge that bounds a wide area. The run is the length over
which that part and the opposite edge face each other, and it must exceed the limit. Facing markers
are merged, so two wide lines count once per gap. A gap that breaks both the 1 um and the 10 um
rule of a layer counts once under each.

## Results

The driver echoes the progress of the geometry, then prints one line per violation and the four
figures:

```
violation: Metal1 M1.e (space below 0.22 um beside a line wider than 0.3 um, run above 1 um), box (0.500, 1.950) to (0.710, 3.050) um
lub_violations = 0
wide_space_m1_violations = 1
wide_space_m2_m5_violations = 0
wide_space_topmetal2_violations = 0
```

| Exit status | Meaning |
|---|---|
| 0 | the check ran, and with `-strict` it found no violation |
| 1 | the check could not run: missing or unreadable file, not GDSII, a reader error, a missing top cell, a top cell with no shapes on the checked layers, or a missing or malformed report |
| 3 | with `-strict`, the check ran and found violations |

No figures are printed when the check cannot run.
