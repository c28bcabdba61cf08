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
  the last analysis (lines 1019 to 1024 of 1025). The scan keeps the warnings inside the
  sequences that complete and fails it on the temperature-limiting note (lines 12 and 13).
- `failed_homotopy.sp`: an operating point with no solution (KCL reads v^2 + v + 1 = 0).
  `failed_homotopy.log.txt` is its whole log: dynamic gmin, true gmin and source stepping and the
  transient op all fail; ngspice exits with 1. The scan fails it as a failed homotopy at line 11.
- `temperature_nan_bench.sp`: the bench deck of `configs/npn13g2_nx1_typ.toml` as rendered from the
  template of commit 1689b81 (the same text as `recovered_gmin.sp` but for the wiring), before the
  cold points flagged the instance off. `temperature_nan_bench.log.txt` is its whole log, from the
  project's cache entry `c4b437d4...` (a fresh run of the deck writes the same log), after one head
  line that says so: VBIC's temperature-limiting note at the first cold point's op (log lines 12 to
  14 of ngspice's text, 13 to 15 of the case), then 100 dynamic gmin sequences that complete. The
  scan fails it on the note.
- `kept_warning.sp`: one op of npn13G2 (Nx = 4) with the pads and wiring of
  `tests/cases/robust/robust_09.toml` at its cold point VR = 0.25 V, the instance not flagged off.
  `kept_warning.log.txt` is its whole log after one head line: a singular matrix in the direct
  Newton iteration, then dynamic gmin stepping, which completes; no temperature-limiting note. The
  scan keeps the warning and passes it.
