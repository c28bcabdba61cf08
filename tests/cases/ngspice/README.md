# ngspice log cases

Logs of the project's own ngspice 45 runs, for the log scan (`src/ngspice.rs`, `scan_log`). Each
ran with `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside the deck, as the runner runs decks:
`ngspice -b deck.sp -o ngspice.log`.

- `recovered_gmin.sp`: the bench deck of `configs/npn13g2_nx1_typ.toml` with the wiring changed to
  `rb = 5.0, re = 1.5, rc = 2.5`, as rendered at commit 1689b81 (before the cold points flagged the
  instance off). `recovered_gmin.log.txt` is its log, trimmed: lines 1 to 26 (the first cold
  point's op and first ac, with VBIC's temperature-limiting note and a dynamic gmin sequence that
  completes), lines 482 to 532 (an ac, then the four analyses of cold point 17, each a singular
  matrix inside dynamic gmin stepping, which fails, then true gmin stepping, which completes), and
  the last analysis (lines 1019 to 1024 of 1025). The scan keeps its warnings and passes it.
- `failed_homotopy.sp`: an operating point with no solution (KCL reads v^2 + v + 1 = 0).
  `failed_homotopy.log.txt` is its whole log: dynamic gmin, true gmin and source stepping and the
  transient op all fail; ngspice exits with 1. The scan fails it as a failed homotopy at line 11.
