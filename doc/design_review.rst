Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan and the specification added two
cases (R2-1 and R2-2). The first circuit was then reviewed against its own runs (DR-9 to DR-13),
and the revised plan once more (DR-14 to DR-18). A review of the drawn core and of the benches'
integration added DR-19 to DR-24, a review of how the lock detector is judged added DR-25 to
DR-28, the oscillator's bias at the crossed ranges added DR-29, the lock-trial rule DR-30, and calibration at 58 GHz DR-31. Each row gives the failing case, its severity, the fix and the test or run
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
     - ``lockdet`` (both edges, worse edge) and its mismatch row, and the model test of the slip
       mean against its closed form (``tests/test_model_lock.py``).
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
     - WAIT_AMP times out after 6 cycles, so the worst case with the CONFIRM state is 61 cycles.
     - Icarus cases with AMP_OK never asserted and asserted at the time-out (``tests/rtl``),
       and the ``amp_timeout`` case of the cocotb logic bench.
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
       all equal. The model chooses REF and START at every corner so that it expects the first
       code rejected and the third accepted.
     - ``whole`` and its row ``whole_decisions``. In the clean-clone run of 2026-12-20 every
       run ended locked, and 2, 1 and 1 of the three decisions differed from the model's at
       typical, slow_cold and fast_hot, so the row stays open (pending).
   * - R2-2
     - A resistor-loaded buffer cannot put 0.5 V peak on the gates at 1.14 V, because the
       collector would have to fall below the emitter.
     - Serious
     - Transformer load, as in DR-1. Its phase over corners counts three times at 60 GHz.
     - ``track_hold`` at every corner, the project's own row ``track_hold_clock`` (0.5 V peak or
       more on the gates).
   * - DR-9
     - The capture edge moves with the tank mode that a trial starts from, so a lockdet point
       taken after a locked segment locked where a fresh start did not.
     - Serious
     - One lock-trial rule: every trial starts from the supply ramp, runs free until INJ_EN
       rises at 10 ns, and is judged over the 4 ns before 10 ns after injection. lockdet takes
       each of its three points from its own supply ramp. The hold-in range is not measured as
       a lock range.
     - ``lockrange``, ``lockdet`` and its mismatch row, ``startup``, ``jump``. The edge run from
       both tank modes (``modes``) is recorded in the design notes.
   * - DR-10
     - The locked detector output spread from 67 to 116 mV over mismatch against a 70 mV
       threshold.
     - Serious
     - The sampler's gate level follows its replica by a divider, the comparator sits behind a
       preamp, and the threshold is set midway between the worst locked and the worst
       unlocked output.
     - ``lock_detector_mismatch`` (16 samples) and ``lock_detector`` at every corner.
   * - DR-11
     - The lock comparator's kickback moved the detector's common mode between 0.34 and 0 V
       every cycle while its reference pair sat at 0.30 V, so the threshold was not VRL.
     - Blocking
     - A continuous-time preamp with separate signal and reference tails isolates both
       detectors from the dynamic stage.
     - ``lockdet`` prints the detector common mode at the decision; ``strongarm_block`` decides
       1 mV either side of both thresholds from the detectors' source impedance at every
       corner.
   * - DR-12
     - The fine bank's reach over corners was not known, and 60 GHz did not lock at slow_cold
       with COARSE at 4.
     - Blocking
     - COARSE is a per-part trim (0, 4 and 6 at slow_cold, typical and fast_hot, chosen so that
       the lock detector reads 60 GHz as locked), and every bench takes the corner's fine code
       from one table.
     - ``make bands`` (recorded in the design notes), ``lockrange`` and ``whole_locks`` at every
       corner.
   * - DR-13
     - Command benches ran three ngspice processes in one signoff slot.
     - Serious
     - Every bench runs one ngspice process at a time and notes its simulation CPU time.
     - The CPU and wall times in the README.
   * - DR-14
     - The fine bank alone may not reach a process corner.
     - Blocking
     - As DR-12: COARSE moves with the process, the fine bank covers temperature, supply and
       one coarse step.
     - ``make bands``, ``lockrange`` and ``whole_locks`` at every corner, and the crossed corner
       of slow transistors hot at the slow_cold COARSE (``make crossed``).
   * - DR-15
     - The jump from the sweep's last code to the chosen one is never simulated, and
       CAL_LOCKED comes from the sweep.
     - Serious
     - A jump bench holds code 15 locked, steps to the corner's chosen code with injection on
       and judges capture 10 ns later. A CONFIRM state holds the chosen code three cycles and
       CAL_LOCKED takes its third decision.
     - The project's own row ``jump_locks`` at every corner, the Icarus cases ``confirm_fails``
       and ``late_confirm`` (``tests/rtl``), the ``confirm_fails`` case of the cocotb logic
       bench, and the calibration bench, whose model carries a capture band from a held lock.
   * - DR-16
     - The CPU budget undercounted trials.
     - Blocking
     - Trials were measured (about 140 CPU seconds for 20 ns of the whole circuit), and the
       drawn core is simulated from a netlist whose fingers and stripes are joined, which costs
       about the schematic's time.
     - The CPU and wall times in the README.
   * - DR-17
     - The model would be fitted to the figure it is checked against.
     - Serious
     - The model takes block runs as its inputs (tank loads by AC, I3, Iosc and the running
       conductance from transients, G, sampling phase and settling from a short detector run)
       and the transient lock bands check it.
     - ``model_agreement`` (11.5% at typical in the clean-clone run of 2026-12-20), the model
       tests, and the band-against-code run in the datasheet.
   * - DR-18
     - A fine bank weight slip can no longer be caught once the core is drawn.
     - Serious
     - The drawn core's planted fault is a unit left open in the layout script, caught by LVS.
       The model-moving fault is a tenfold RC phase-shift capacitor in the lock detector, whose
       short detector run feeds the model.
     - ``tests/faults/fine_unit_open.patch`` in the core's configuration, and
       ``tests/faults/phase_cap_tenfold.patch``, caught by ``calibration_locked_60``.
   * - DR-19
     - Gear integration at a 1 ps step damps and slows the tank (a lone Q-12 tank at 60 GHz reads
       Q 10 at 57.5 GHz), so every transient frequency read about 2.5% low and the model's
       primary trim absorbed the error.
     - Blocking
     - Every transient bench, block deck and parameter run integrates with trap at 0.5 ps
       (xmu 0.498 in the top-level benches and parameter runs), and the model has no trim.
       Lock-range windows that start at the model's edge, and a tank noise that sets no
       breakpoints (a seeded sample table read by a behavioural source), pay for the finer
       step; injection at 8 ns was tried and not adopted.
     - ``make convergence`` (three steps at typical, table in the design notes), the lone-tank
       test in ``tests/test_integration_step.py``, ``tests/test_tank_noise.py``, the model's
       free-running check in every parameter run (within 0.14% at every corner in the
       clean-clone run of 2026-12-21), and that run's 83 minutes.
   * - DR-20
     - The core's 11 mA returned through two 0.3 um Metal3 spines with single cuts, 3 to 14
       times the kit's current limits, and the substrate rings of the four HBTs had no contacts.
     - Serious
     - A 5 um VSS strap on Metal1 to Metal5 with via arrays, tie strip and risers sized to the
       kit's limits, the VSS pin where the current leaves, contacted rings. The layout script
       refuses a path under its current and prints each path's resistance.
     - ``benches/drawn_core.py ground``: the tails lose 0.65% and 1.39% of their current to the
       drawn paths (design notes), and DRC and LVS in ``signoff/core.toml``.
   * - DR-21
     - Joining the rppd stripes in the extraction moved their body capacitance onto the switch
       nodes and cut the fine bank's range by over a third (7.6 against 11.8 fF).
     - Serious
     - The extraction keeps Magic's stripes and capacitors, joining only MOS fingers, and the
       schematic draws the pull-downs as the layout's four stripes.
     - ``tests/test_merge.py`` and ``benches/drawn_core.py bank`` (12.25 fF extracted, 15.99 fF
       schematic).
   * - DR-22
     - SECP and SECN were fed from the far end of a 68 um strip pair, some 26 pH from the bank's
       centroid, which no extraction shows.
     - Moderate
     - The secondary is fed at the bank's centroid, and the remaining strip inductance (2.05 pH
       a side) sits in the coil model and in the model's secondary.
     - ``tests/test_layout.py`` (labels at the centroid) and ``tests/test_model_extract.py``
       (the feed in the model's coils).
   * - DR-23
     - Every fine-bank row was drawn the same way round, so SECP carried 1.7 fF more than SECN at
       code 0.
     - Moderate
     - Rows alternate left to right and the upper half mirrors the lower, keeping every group's
       centroid at the bank's centre. A dummy MIM balances CF2's bottom plate.
     - ``tests/test_layout.py`` (a plan with two rows swapped fails), and
       ``benches/drawn_core.py bank`` (SECP and SECN within 0.4% at codes 0, 8 and 15).
   * - DR-24
     - The HBTs' substrate rings were left without contacts, the nearest taps 6 to 7 um away.
     - Moderate
     - Contacts and Metal1 on all four sides of every ring.
     - DRC and LVS in ``signoff/core.toml``.
   * - DR-25
     - LOCK_OK comes out of an SR latch that always sits at a rail, and the benches read it 1.3 ns
       after the falling edge while the logic samples it 2 ns after. A StrongARM that had not
       resolved would have shown the previous cycle's decision.
     - Serious
     - Every bench that judges a comparator reads it 20 ps before the logic's rising edge and
       counts the decision only when the StrongARM's latch nodes have split by 80% of VDDD within
       1.5 ns of the falling edge, the bound of the logic's timing constraint. An unresolved
       decision is a wrong one.
     - ``lockdet`` (latch split and unresolved count at every point), ``whole`` (each decision's
       split), ``strongarm_block`` (split at 1.5 ns for both comparators) and
       ``tests/test_measure_latch.py``.
   * - DR-26
     - The points beyond the lock edges came from a table. At fast_hot its edges were taken at
       code 8 while code 7 is judged, so the upper point lay 0.3 GHz beyond that code's edge. A
       bench that fails only when a beyond point captures passes an edge tabled too far out.
     - Serious
     - lockdet takes the fine code and both edges from the model at the corner and checks them
       both ways on the transistors: 0.25 GHz inside each edge must capture and 1 GHz beyond it
       must not. The operating-point table keeps only COARSE and the fine code of the benches
       that run no model.
     - ``lockdet`` at every corner. At slow_cold the model's upper edge stands 0.55 GHz above the
       transistors', so the bench fails there (pending).
   * - DR-27
     - VRL was set midway between outputs of the very samples that ``lock_detector_mismatch``
       judges, so its margin on those draws held by construction.
     - Moderate
     - VRL and VRA are set from the corners and 16 samples of another seed set
       (``make thresholds``), with the margin in sigma stated in the datasheet. The sign-off's 16
       samples are judged once, as they fall.
     - ``make thresholds`` and ``benches/thresholds.py`` with ``tests/test_thresholds.py``.
   * - DR-28
     - The model's sampling phase was measured with REF loaded by a 60 fF stand-in and against
       the source EMF, and I3's phase with the real injection pair on REF. A difference in REF's
       phase at the pin enters the predicted held output three times over.
     - Moderate
     - Both phases are taken against v(ref) at the IP's REF pin, in parameter runs that load REF
       with the real blocks.
     - The parameter runs in ``benches/tank.py`` at every corner, through ``whole`` and
       ``calibration``.
   * - DR-29
     - Slow transistors at 85 C, a crossing no locked corner reaches, swung 193 mVpp locked. The
       VBE reference lost a quarter of the tail current there.
     - Serious
     - VBOSC from a replica of one pair emitter, rising with temperature.
     - ``swing_slow_hot``, ``make swing``.
   * - DR-30
     - Near both edges the oscillator's own mode, pulled to 60.3 GHz, beats beside the forced
       carrier at up to its size; single crossings scatter while the mean phase holds.
     - Moderate
     - Lock judged on the mean phase and on any other tone under a quarter of the carrier.
     - ``tests/test_measure_lock.py``, ``lockrange``.
   * - DR-31
     - With the replica bias, 58 GHz calibration at typical accepted only the edge code, ending
       beside a second tone of 0.65 of the carrier.
     - Serious
     - Replica retrimmed, the lock detector shorted until injection so a free-running beat
       leaves no charge, and VRL at 30 mV, between the outputs beyond an edge and the window.
     - ``calibrated_58``, ``lockdet``, ``make offsets``.
