Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan and the specification added two
cases (R2-1 and R2-2). Each row gives the failing case, its severity, the fix and the test or run
that covers it. "Pending" means that run comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 8 32 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A clock taken from REF alone (at most 225 mV peak) is no larger than the 150 mV signal on
       each switch, so the signal decides conduction and the 60 GHz sampling gain G collapses.
     - Blocking
     - An npn13G2 buffer drives the gates. Its load is a transformer whose gate winding carries
       the gate bias, so the gates swing about their own level.
     - ``track_hold`` bench (G, sampling phase, clock peak) at every corner with the full signal,
       and the project's own rows ``track_hold_gain`` (G of 0.4 or more) and
       ``track_hold_clock``. In the sign-off run of 2026-12-20 (schematic) the clock peak was
       0.54 to 0.60 V, met, and G was 0.29 at typical and 0.20 at fast_hot, so G stays open
       (pending).
   * - DR-2
     - Beyond a lock edge the slip lingers near the edge, so the unlocked detector mean is not
       zero and can pass the threshold.
     - Blocking
     - The RC phase shift puts the sample near the output peak at the lock-range centre, the
       threshold is one fixed value (70 mV), and the low-pass settles before the decision.
     - ``lockdet`` (both edges, worse edge) and its mismatch row. The model's slip mean is
       pending with the model.
   * - DR-3
     - A 4 mA tail with a small injection pair gives too little third-harmonic current for the
       corner lock range.
     - Serious
     - Nx = 8 and a tail sized for 6 mA (5.42 mA and I3 of 0.53 mA at typical in the injection
       run of 2026-12-20, schematic).
     - ``injection`` bench (I3, tail current, tail VDS) and the ``lockrange`` rows.
   * - DR-4
     - With injection off the oscillator runs on a side resonance several GHz away, and a bench
       that starts injected never shows capture from there.
     - Serious
     - Every bench that judges lock starts free running and then enables injection. Headroom
       is sized for the side-resonance swing.
     - ``startup`` (free-running frequency and swing), ``lockrange``, ``whole``.
   * - DR-5
     - CI time was under-counted.
     - Serious
     - Trials are counted per bench and the run time of each bench is recorded.
     - The measured times in the README's results.
   * - DR-6
     - The injection tail leaves saturation at slow_cold when one device carries the whole tail.
     - Minor
     - Nx = 8 pair, tail floor taken at the full tail current.
     - ``injection`` bench, ``tail_vds_min_v`` at slow_cold. Its run of 2026-12-20 (schematic,
       outside CI) gave 0.22 V and a tail of 3.24 mA at slow_cold, so the case stays open for
       the corner work.
   * - DR-7
     - The calibration cycle count had no slack.
     - Minor
     - WAIT_AMP times out after 8 cycles, so the worst case is 60 cycles.
     - Icarus test with AMP_OK never asserted (``tests/rtl``). The cocotb case is pending with
       the logic bench.
   * - DR-8
     - The two swing figures of the plan disagreed.
     - Minor
     - Swing is stated per side as peak, for lock and for free running.
     - ``lockrange`` prints ``side_peak_mv`` beside ``swing_mvpp``, ``startup`` prints the
       free-running per-side peak.
   * - R2-1
     - A 64 ns whole run tests at most three codes. If all of them lie inside the lock range, a
       lock comparator stuck high matches the model and no row catches it.
     - Serious
     - START and REF are set per corner so that the first code lies outside the lock range and
       the third inside it, and the whole check fails when the model's expected decisions are
       all equal. At typical the run is made at 62 GHz from START 4 (at 60 GHz every code
       locks). The slow_cold and fast_hot points and the model check are not built yet.
     - ``whole``, which prints each decision with its time and code. At typical it decided 0,
       1, 1; at fast_hot it accepted all three codes and at slow_cold none, so the case stays
       open there (pending).
   * - R2-2
     - A resistor-loaded buffer cannot put 0.5 V peak on the gates at 1.14 V, because the
       collector would have to fall below the emitter.
     - Serious
     - Transformer load, as in DR-1. Its phase over corners counts three times at 60 GHz.
     - ``track_hold`` at every corner, the project's own row ``track_hold_clock`` (0.5 V peak or
       more on the gates).
