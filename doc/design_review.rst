Design review: cases of the second review of the plan
=====================================================

The second review of the plan (issue 4) named five cases, found by reading the plan and the
specification. Each that held for the plan is entered here, in short, with what the project built
and the run or test that shows it. Runs are ``radiohbt-extract run configs/npn13g2_nx1_typ.toml`` on
this machine unless another is named.

1. The 1/Ic line puts VBIC's high-injection term into RE
   Held. With re = n Vt/Ic (1 + Ic/IKF) the paper's line against k Tj/(q Ic) has its intercept at
   38.6 Ohm where the instance's re plus the wiring is 29.5 Ohm. RE is now the intercept of RE + re
   against 1/gm, the instance's gm at each bias (29.30 Ohm); the paper's line stays as row re_line
   and gives the ideality. Row of the project's configuration: re_below_cold also bounds every RE
   the iteration takes (``src/extract/hot.rs``). Fixed.

2. z_unseen drops the points that miss before it takes the worst
   Held for the plan. z_unseen is now the worst over every checked point (fit currents at the
   mid-point frequencies, unseen currents at every frequency) except those named on the committed
   ``signoff/pending`` as ``miss:bias:CONFIG/NAME``; a new miss fails the row until it is listed
   (``validate::z_unseen_figure``, its test takes both orders, a listing for another configuration
   and the all-listed case, which is absent rather than 0). Fixed.

3. The configured temperature never reaches ngspice in a normal run
   Held. Outside sign-off every template writes ``.temp`` from ``corner.temp``, so the deck text,
   and with it the cache key, differs by temperature; under sign-off the header's ``.temp`` stands
   and a configuration whose ``corner.temp`` or ``corner.hbt`` differs from ``SIGNOFF_TEMP`` or
   ``SIGNOFF_HBT`` is refused before any run (``tests/decks_signoff.rs``: 85 against 27 refused).
   Fixed.

4. Nothing checks 1 - alpha0
   Held. alpha0 from the band's Fig. 7 intercept gave alpha0/(1 - alpha0) of 49 to 331 against
   gm/gpi of 265 to 812. alpha0 is now the paper's common-base DC current gain from the same run's
   operating point; rows of the project's configuration: alpha0_below_one (alpha0 < 1) and
   beta_vs_instance (alpha0/(1 - alpha0) against gm/gpi within a factor of 2 either way; worst 1.43).
   Fixed.

5. Parallel configurations with the same pads share the open deck's folder
   Held for the plan's folder name. Each run folder is named by key, process id and a process-wide
   counter and made with create_dir, which fails rather than reuses; the cache's rename accepts an
   entry another worker has just written (``tests/decks.rs``, two identical decks side by side;
   ``cache::tests``, four puts of one key from four threads). Fixed.
