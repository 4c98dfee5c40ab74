# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures come from schematic
simulation in ngspice at typical unless an entry says otherwise. The entries up to "d_cosim could
not find the logic image" record design-time runs that are not kept; the benches named in the
README give the figures of the circuit as it stands. The later entries name their run.

## Oscillator did not start

- Seen: with emitters to ground through 62 ohm each, the tank impedance stayed within +-90 degrees
  of phase at every frequency, so the pair had no net negative resistance.
- Cause: the degeneration resistors were sized from a sheet resistance that ignored the rppd
  contact resistance (about 67 ohm um), so they came out three times larger than intended.
- Fix: rppd values are now taken from R = 260 l/w + 67/w ohm (w, l in um), checked by simulation.

## Free-running swing of 1.4 V per side

- Seen: with separate emitter resistors of 8.6 ohm the pair ran at 11.8 mA and 2.8 Vpp
  differential on the secondary, deep in saturation.
- Cause: nothing limited the current. Base pumping raised the average current with the swing.
- Fix: a common 25 ohm tail resistor. The pair now switches a current set by VBOSC, and the swing
  follows that current (0.45 Vpp differential on the secondary when locked).

## Lock range 3.5 GHz below 60 GHz

- Seen: the tank designed by AC analysis with the pair off locked from below 54 to 59 GHz once the
  whole circuit was attached.
- Cause: the biased pair, the detectors and the wire loads add about 12% to the tank capacitance.
- Fix: the coarse bank's fixed capacitor went from 20 fF to 15 fF differential. Tuning is now done
  with the whole top level in a transient, never with the passive tank alone.

## VBOSC took 15 ns to settle

- Seen: the oscillator started only after 8 ns because VBOSC rose at 0.13 V/ns.
- Cause: the 100 uA reference charged 0.6 pF of base coupling capacitance through the base
  resistors, behind a 2 pF decoupling capacitor.
- Fix: a 200 uA reference on an Nx=2 device at the same current density, 200 fF of decoupling,
  and smaller coupling capacitors at the clock buffer.

## Injection enable disturbed every mirror

- Seen: switching the 240 um injection tail gate onto the IBIAS diode pulled that node down by
  0.2 V for several ns.
- Cause: the 50 uA diode has a high node impedance against the tail gate capacitance.
- Fix: the tail has its own 200 uA reference diode, which settles the gate within 0.3 ns.

## Transient runs three times slower with the noise source

- Seen: 4 ns of the whole circuit took 61 s with 1 ps noise steps and 22 s without the source.
- Cause: every step of the random source is a breakpoint.
- Fix: 4 ps steps with sigma raised for the sinc^4 roll-off at 60 GHz (27 s). The source now
  sets no breakpoints at all (see 'The tank noise set a breakpoint every 4 ps').

## Clock buffer could not swing the track-and-hold gates

- Seen: 0.13 Vpp at the gates from a resistor-loaded buffer, and 0.36 V peak with a 2.2 nH load and
  a coupling capacitor. The collector cannot fall much below its base without saturating.
- Cause: a 1.14 V supply leaves no room for a 1 Vpp collector swing below VDD.
- Fix: the buffer load is a transformer whose gate winding (four times the inductance, k = 0.6)
  drives the gates directly and carries their bias at its centre tap. The gates now swing 0.43 V
  peak. Larger switches detune the gate winding, so the switches stay at 6 um.

## Comparator kickback latched the lock detector

- Seen: with 50 fF at the detector output the common mode jumped by 0.25 V every clock phase, and
  the differential output moved towards the last decision, a positive feedback.
- Cause: the comparator's large PMOS input pairs couple the tail and drain steps into a
  high-impedance node.
- Fix: one low-pass section of 20 kohm and 150 fF in place of two sections of 50 fF. The kickback
  was still visible, and the lock comparator's input pairs pulled LDP and LDN to -0.07 V
  (typical) and -0.10 V (fast_hot). A continuous-time preamp with its own tails for the signal
  and the reference pair now sits ahead of the dynamic stage, so the detector nodes see static
  gate loads only; they stay at 0.05 V or above in the track_hold runs on the coupled tank.

## Interleaved samplers cancelled

- Seen: a second sampler on the other clock phase, with swapped inputs, gave G = 0.13 where one
  sampler gave 0.47.
- Cause: the buffer is driven single ended, so its two collectors are not mirror images and the
  two sampling instants are not half a 20 GHz cycle apart.
- Fix: the second sampler was removed.

## Lock detector stepped beyond the edges stayed locked

- Seen: stepping REF from the lock-range centre to 1 GHz below the lower edge kept the oscillator
  locked.
- Cause: the hold-in range of the coupled tank is much wider than its capture range from free
  running.
- Fix: the lockdet bench drops injection for 1 ns at each frequency step, so each point starts
  free running as calibration does. The model must carry both ranges, because the calibration
  sweep steps codes with injection on.

## Single-stage StrongARM offset of 8.8 mV

- Seen: 8.8 mV sigma at 0.17 V common mode and up to 1.4 ns decisions at slow_cold.
- Cause: the input pair ran at about 0.4 V overdrive, so the latch's own mismatch reached the
  input nearly undivided. At slow_cold VDDD is below Vtn + |Vtp|, so regeneration ran near
  threshold.
- Fix: a current-limited dynamic PMOS preamp ahead of a self-timed NMOS latch (2.6 mV sigma at
  typical, decisions within 1.3 ns of the falling clock edge).

## Latch mismatch independent of area

- Seen: minimum-length latch devices carried 1.5% current mismatch.
- Cause: the kit draws a fixed 2 nm length sigma whatever the device area.
- Fix: latch devices of 0.3 um length or more, 0.5 um on the latch inputs, 1 um on the preamp.

## Clock-timed latch decided on its own load

- Seen: a double-tail variant gave wrong decisions at +-5 mV.
- Cause: the latch tail, timed by CLK, fired before the preamp difference built up, so the SR
  latch's state-dependent load decided.
- Fix: the latch inputs turn on from the preamp outputs themselves, with equal inverters between
  the latch and the SR latch.

## Bank driver edges of 145 ps

- Seen: 145 ps edges at slow_cold into 150 fF.
- Cause: single-finger wide devices are slow in PSP (a 32 um single-finger PMOS took 111 ps where
  16 fingers took 49 ps).
- Fix: fingers of 2 um at most.

## Amplitude detector outputs out of the comparator range

- Seen: the emitter nodes move from 0.33 to 0.56 V over the corners, so a divider to VSS could
  not keep both OUT and REF inside 0.17 to 0.45 V.
- Fix: a three-resistor divider with a 190 kohm lift from VDD, and a two-transistor replica so OUT
  equals REF with no swing.

## Calibration decision did not fit one cycle

- Seen: a code-by-code scan for the longest run took 14 ns at the slow library, against 4 ns.
- Fix: the search is written flat as run windows with a constant centre for each length and
  start (3.6 to 4.0 ns).

## d_cosim could not find the logic image

- Seen: ngspice neither expands `$ROOT` in `sim_args` nor keeps its case, and a second transient
  in one ngspice process aborts the co-simulation.
- Fix: benches link `build/rtl/calibration_cosim.vvp` into the run folder before `tran`, and run
  one transient per ngspice process.

## Lock range at slow_cold fell below the fixed window's centre

- Seen (signoff run of 2026-12-20, schematic): at slow_cold and fine code 8 the 60 GHz lockrange
  trial was judged unlocked (phase excursion 0.71 rad over 8 to 12 ns against 0.5, drift 19 MHz),
  so lockrange gave no value. Trials run outside signoff with the same trial code did not lock at
  61 GHz (codes 4, 6, 8) or at 60 GHz with code 4. The 60 GHz phase, averaged over 0.5 ns, still
  moved by 0.45 rad from 8 to 11.5 ns while the swing recovered from 215 to 250 mVpp.
- Cause: the slow_cold lock range lies lower than the typical one (upper edge between 60 and
  61 GHz against 62.46 GHz; free-running frequency 60.7 GHz against 64.0 GHz), so 60 GHz sits
  near its upper edge, where lock and amplitude settle slowly. The same shift put 55.68 GHz inside the range for lockdet and 62 GHz
  above it for the whole run.
- Fix: COARSE is now a per-part trim set by the benches per corner (see "Tank reach over
  corners"), and every bench takes its fine code, edges and whole-run point from one table,
  `benches/points.py`, which each bench checks against the circuit.

## Start-up bench did not lock at fast_hot

- Seen (same run): at fast_hot, 60 GHz at fine code 8 gave 85% envelope ripple and no lock.
  The bench then printed that ripple as the locked ripple; it now prints no locked ripple
  without lock, so a steady beat cannot pass the stability row.
- Cause: the fast_hot lock range at code 8 is 59.88 to 64.57 GHz, so 60 GHz lies 0.12 GHz inside
  the lower edge, where the lower-edge slips linger.
- Fix: open, with the per-corner fine code above.

## Whole run at the corners used the typical operating point

- Seen (same run): at 62 GHz from START 4 the whole run accepted all three codes at fast_hot and
  none at slow_cold.
- Cause: the operating point was chosen from typical trials only, so it does not put an unlocked
  and a locked code in the run at the other corners, and at fast_hot a lock comparator stuck high
  would pass.
- Fix: open; the per-corner points and the check on the model's decisions are listed as
  `whole_model_check`.

## Lock comparator decided high at 17 mV

- Seen (signoff run of 2026-12-20, lockdet mismatch sample 13): 1 GHz below the lower edge the
  detector held 17.3 mV, under the 70 mV threshold, yet LOCK_OK was 1.
- Cause: the kickback above. The detector pair sat near 0 V at the decision while the reference
  pair sat at 0.30 V on stiff sources, so the two input pairs ran at different overdrive and the
  threshold was not VRL.
- Fix: the preamp above. lockdet now prints the detector common mode at the decision.

## Track-and-hold gain under 0.4

- Seen (same run): G of 0.292 at typical, 0.197 at fast_hot and 0.425 at slow_cold.
- Cause: the gate level VGTH sat a fixed 20 uA times an rppd under the replica, and rppd moves by
  10% over the corners, so the conduction window widened at fast_hot. The block bench also drove
  the switches from 40 ohm sources, which read low against the tank (0.305 at typical in the
  tank-driven bench with the old circuit).
- Fix: VGTH is a divider off the replica (0.22 of its level), and the bench drives the coupled
  tank with the mixer load. `signoff sim signoff/pucora.toml track_hold` on the schematic then
  gave 0.436, 0.515 and 0.345 at typical, slow_cold and fast_hot, so fast_hot is still short.
- Tried and dropped: a clock-fed replica loop, whose 156 kohm into 500 fF still charged at 30 ns.
- Third attempt, not adopted: VGTH a fixed drop (18 kohm carrying 37 uA) under an 8u replica at
  17 uA, so it follows the switch threshold with unit slope, and full-size dummy switches on
  GDUM with both ends on the hold node. `signoff sim signoff/pucora.toml track_hold` (schematic,
  in a branch) gave G of 0.414, 0.536 and 0.380 and a residue of 1.49, 5.10 and 0.87% at typical,
  slow_cold and fast_hot. G rose only 0.6 per volt of lower gate level, so fast_hot would need
  VGTH near 0.05 V. The dummies raised the clock peak from 0.70 to 0.91 V at typical, drove
  GCLK to -0.9 V (some 1.2 V across the switch oxide) and turned the sampling phase from 80 to
  93 degrees, and lockdet at typical then read -22.6 mV locked at the centre. The RC phase shift
  would have to be re-centred, so the circuit stays at the second attempt.

## Detector settled slowly at slow_cold

- Seen (track_hold, schematic): 19.5% of a step was left 10 ns after it with 50 fF and 80 fF of
  preamp gates on the detector node, against the 5% the calibration dwell allows.
- Cause: the switches conduct weakly at slow_cold, so the hold node has some 30 kohm of source
  resistance.
- Fix: 12 kohm with 20 fF and 4u/1u preamp inputs, which left 7.4%, still over the 5%.
- A later branch found the rest: some 0.25 Vpp of clock feedthrough on the 8 fF hold node makes
  the sampler rectify, and the side that must rise charges below threshold (about 13 ns). It did
  not move with VGTH from 0.21 to 0.29 V. Full-size dummy switches on GDUM across the hold nodes
  took it to 0.7 to 1.1% with the gate level forced, but came with the phase change above.

## Comparator threshold moved with common mode

- Seen (strongarm_block, schematic): +1 mV about the threshold decided 0 at 0.45 V common mode at
  every corner, and a DC sweep put the threshold at 72.3 mV against 70 there.
- Cause: the signal pair's tail has about 0.18 V at 0.45 V input, so the two preamp tails carry
  different currents.
- Tried, not adopted: 32u/4u tails and well-tied 16u/1u pairs held the preamp's DC error within
  0.5 mV over each detector's range, but then the comparator stuck high at fast_hot (6 lock and
  6 amplitude decisions wrong in strongarm_block) for a cause not found, and the common-mode kick
  on the detector grew from 32 to 80 to 113 mV. The shipped comparator keeps the 8u/2u tails.
- Also found there: the preamp loads and the latch reset devices shared the names XRLA and XRLB.
  ngspice expands them with different prefixes, so it ran, but the loads are now XPLA and XPLB.

## Injection tail fell to 3.2 mA at slow_cold

- Seen (`signoff sim signoff/pucora.toml injection`, 2026-12-20, schematic): the tail carried
  3.24 mA at slow_cold against 5.42 mA at typical, with its lowest VDS at 0.22 V, and I3 fell to
  0.39 mA.
- Cause: two effects. The 8u pass switch between the reference diode and the tail gate was
  nearly off passing 0.6 V with 1.14 V on its gate, so ripple through the tail's gate-drain
  capacitance pulled the gate 30 mV under the diode. The diode also ran at 0.6 V across its
  channel while the tail had 0.2 to 0.3 V, and a short channel loses current at low VDS.
- Fix: the pass switch is gone and the tail gate is the diode node itself, pulled down while
  INJ_EN is low. A cascode holds the diode's drain at a replica of the pair's emitter level (one
  VBE under VDD from an Nx=1 device), so the tail keeps its 30:1 ratio where it cannot saturate.
  The same runs after the fix: tail 6.10, 5.49 and 6.94 mA and I3 0.574, 0.554 and 0.583 mA at
  typical, slow_cold and fast_hot; lowest tail VDS 0.33, 0.22 and 0.44 V.
- Tried and dropped: a 480u tail gave less current at slow_cold, and 0.5 to 1 pF on the common
  emitter raised I3 at slow_cold but cut it by 6 to 12% at the other corners.

## Injection enable took 1.6 to 3.2 ns

- Seen (scratch decks with INJ_EN raised after the bias had settled): the tail took 1.6 to
  3.2 ns to switch on, not the 0.3 ns planned.
- Cause: the 200 uA reference alone charged the 240u gate.
- Fix: a buffered INJ_EN drives a 300 fF kick capacitor onto the tail gate, which puts about its
  charge there (0.22 to 0.47 ns in the injection runs above). It overshoots the tail by up to a
  quarter for about 1 ns at fast_hot, and must be resized with the tail.

## Injection bench read a settling tail

- Seen: with INJ_EN at 1 ns the slow_cold tail still rose from 3.16 to 3.57 mA inside the 4 to
  6 ns window, because the IBIAS mirrors settle for several ns after the supply ramp.
- Fix: INJ_EN rises at 4 ns, the window is 8 to 10 ns, and the bench fails when the tail moves
  by more than 2% across it.

## Drawn core failed DRC and LVS on its first passes

- Abutting rppd stripes left 0.04 um EXTBlock gaps (264 EXTB.b markers), because the PCell
  narrows EXTBlock at the heads. One EXTBlock and pSD cover now spans each stripe stack.
- Base Metal2 ran 0.235 um from emitter Metal2 over more than 1 um (M2.e). Metal2 is now drawn in
  pieces under 1 um and the base lines run on Metal3 and Metal4.
- All four collectors were open in LVS because the via stack stopped below Via4. It now reaches
  Metal5.
- Full-length Metal2 to Metal5 bars beside the emitters put 18 fF on each primary node. Two or
  three short via towers a bar bring it to 10.5 fF.
- Isolated via pads failed the minimum-area rules (M2.d to M4.d), and a landing bar left a 1.4 um
  neck on TopMetal1 (TM1.a). Pads above the first level are 0.4 um, and the bar is aligned to the
  plate.

## Extracted core ran thirty times slower

- Seen: the injection bench (core and bias, 10 ns) took some 10 s on the schematic and did not
  finish in 10 minutes with the extracted core. A manual run covered 2 ns in a minute.
- Cause: 807 of the 1379 extracted capacitors are under 0.1 fF (16.6 of 538 fF), and some of them
  hang nodes on capacitance alone, where the step control collapses. Dropping them gave 9.5 ns a
  minute; so did dropping every capacitor, so the rest is the 147 rppd segments and 92 split
  fingers.
- Fix: the benches set rshunt=1e12 (1 pA per volt at every node), which gave 7.6 ns a minute with
  every capacitor kept.

## Tank reach over corners

The first circuit was run at slow_cold with COARSE at 4 (`BANDS_COARSE=4 signoff sim
signoff/pucora.toml bands --corner slow_cold`, 2026-12-20, schematic, the first circuit's bias and
detectors, 2 GHz grid and 250 MHz bisection; the code 15 edges were not bisected before the run was
stopped). Capture edges in GHz:

| Fine code | 0 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|
| Lower edge | 55.4 | 54.9 | 54.4 | 54.9 | 55 to 56 |
| Upper edge | 58.6 | 59.9 | 60.6 | 60.6 | 60 to 62 |

- 60 GHz was captured at codes 8, 12 and 15 but not at 0 and 4, and never more than 0.6 GHz under
  the upper edge, so COARSE had to move. The fine bank mostly lifts the upper edge, by about
  2 GHz over its range, while one coarse step moves the band by about 0.5 GHz.
- The drawn core then put 10.5 fF on each primary node and 12.8 to 13.9 fF on each secondary
  node against the 2.5 and 1.5 fF of the wire estimate, and the free-running frequency at
  typical fell from 63.55 to 61.24 GHz (one trial each, fine code 8). The secondary's fixed
  capacitor went from 2.5 to 1.3 um a side and the coarse bank's from 3 to 2.6 um, which gave
  62.2 GHz and capture at 56, 60 and 62 GHz.
- With the drawn core, fine code 8 at slow_cold captured 60 but not 62 GHz with COARSE at 2, and
  both with COARSE at 0; fast_hot captured 58 and 62 GHz with COARSE at 6 (single trials). The
  benches use COARSE 2, 4 and 6 at slow_cold, typical and fast_hot, a symmetric trim of two steps.
  slow_cold later moved to COARSE 0, because the lock detector read 60 GHz as unlocked at
  every code with COARSE 2 (see 'Locked codes near the upper edge read as unlocked').

### Band against fine code with the drawn core

`make bands` (2026-12-20, drawn and extracted core, the other blocks as schematics, COARSE 2, 4
and 6 at slow_cold, typical and fast_hot). Each entry is a capture edge in GHz under the
lock-trial rule, as the last captured and the first missed frequency of a 2 GHz grid from 56 to
64 GHz bisected to 500 MHz. The run was stopped before every bisection was done, so some edges
are a grid step wide, and a lower edge under 56 GHz is outside the grid (the code 8 lower edges
at typical and slow_cold come from a second run on a 52 to 56 GHz grid). Free running is the
mean over the code's trials, 2 ns before injection.

| Corner | Code | Lower edge | Upper edge | Free running | 60 GHz |
|---|---|---|---|---|---|
| typical | 0 | under 56 | 59.5 to 60.0 | 60.07 | missed |
| typical | 4 | under 56 | 61.5 to 62.0 | 61.15 | captured |
| typical | 8 | 55.0 to 55.5 | 62.5 to 63.0 | 62.21 | captured |
| typical | 12 | under 56 | 62 to 63 | 62.50 | captured |
| typical | 15 | under 56 | 62 to 63 | 62.50 | captured |
| slow_cold | 0 | under 56 | 59.5 to 60.0 | 58.72 | missed |
| slow_cold | 4 | under 56 | 61.5 to 62.0 | 59.55 | captured |
| slow_cold | 8 | 52.5 to 53.0 | 61.5 to 62.0 | 60.65 | captured |
| slow_cold | 12 | under 56 | 61 to 62 | 61.03 | captured |
| slow_cold | 15 | under 56 | 61 to 62 | 61.19 | captured |
| fast_hot | 0 | 57.5 to 58.0 | 60 to 62 | 62.05 | captured |
| fast_hot | 4 | 57.0 to 57.5 | 63 to 64 | 63.37 | captured |
| fast_hot | 8 | 57.0 to 57.5 | 63 to 64 | 64.03 | captured |
| fast_hot | 12 | 56 to 58 | 62 to 64 | 64.28 | captured |
| fast_hot | 15 | 56 to 58 | 62 to 64 | 64.37 | captured |

- At every corner at least eleven adjacent codes capture 60 GHz (codes 4 to 15 at typical and
  slow_cold, every code at fast_hot), so calibration settles on code 8, 8 and 7. Those codes and
  their edges are the entries of `benches/points.py`.
- The fine bank lifts the upper edge by about 3 GHz from code 0 to code 8 and little after it, and
  hardly moves the lower edge, so 60 GHz sits 2 to 3 GHz under the upper edge at the chosen codes.
- The first whole runs from these points (`signoff sim signoff/pucora.toml whole`) decided 0, 0
  and 1 for codes 0, 1 and 2 at typical at 60 GHz from START 0, and locked. At slow_cold AMP_OK came so
  late that injection rose at 42.1 ns and only code 0 was decided. At fast_hot (62 GHz, START 0)
  the run ended locked but LOCK_OK never rose, so every decision was 0. Both fail the whole
  bench, which refuses a run whose decisions are all equal.

## Cost of a lock trial

- Seen: a 16 ns trial of the whole circuit (typical, fine code 8) took 66 s of CPU with a 1 ps
  step, 63 s with 2 ps and 46 s with no tank noise, against the 12 s a ns assumed in the plan.
  A 20 ns trial under the lock-trial rule takes 130 to 170 s with the drawn core.
- The tank noise stays in every trial, because capture near an edge depends on it and the run
  without it started a nanosecond later on another frequency. The step stays at 1 ps, because
  2 ps saved nothing: the noise source's 4 ps breakpoints already set the pace.
- The free-running frequency settles within 8 ns of the supply ramp (62.89 GHz from 6 to 30 ns
  at typical, code 8, in 2 ns windows), so injection at 10 ns starts from the state that
  calibration starts from.

## Crossed corners

`make crossed` (2026-12-20, benches/design.toml, drawn core and schematic blocks) ran each
block's shortest bench once at the crossings that the specification's ranges allow. A crossed
corner takes the COARSE and fine code of the locked corner whose capacitors it shares. The
crossing of slow transistors cold at 1.14 V is the locked slow_cold corner itself.

| Crossing | Process, supply, temperature, passives | COARSE | Core: 60 GHz at codes 4, 8, 12 | Injection I3, tail | Track-and-hold G, residue at 10 ns | Comparators, lock and amplitude decisions wrong of 12 each | Bank driver, amplitude detector |
|---|---|---|---|---|---|---|---|
| ss_cold_high | ss, 1.26 V, -20 C, wcs | 2 | captured at all | 0.57 mA, 5.96 mA | 0.552, 2.2% | 2 and 2 | pass, pass |
| ss_hot | ss, 1.14 V, 85 C, wcs | 2 | captured at all | 0.38 mA, 5.54 mA | 0.488, 12.6% | 4 and 4, slowest output edge 5.1 ns after the clock | pass, pass |
| ff_hot_low | ff, 1.14 V, 85 C, bcs | 6 | captured at all | 0.52 mA, 6.35 mA | 0.339, 0.3% | 4 and 4, no output edge | pass, pass |
| ss_bcs | ss, 1.14 V, -20 C, bcs passives | 6 | captured at all | 0.52 mA, 5.50 mA | 0.546, 0.05% | 4 and 4, slowest output edge 12.7 ns after the clock | pass, pass |
| ff_wcs | ff, 1.26 V, 85 C, wcs passives | 2 | captured at all | 0.58 mA, 6.92 mA | 0.445, 1.3% | 2 and 2, slowest output edge 24.8 ns after the clock | pass, pass |

- Failed: the comparators at every crossing (the strongarm block bench, 1 mV either side of both
  thresholds over the detectors' common-mode range, which also misses at the locked corners),
  the detector's settling at ss_hot (12.6% against 5%), and G at ff_hot_low (0.339 against 0.4).
  They are listed in `signoff/pending` and not mended.
- Passed: capture at 60 GHz at three fine codes, the injection tail (5.5 mA or more), the bank
  driver's edges and the amplitude detector's window at every crossing.
- After slow_cold's trim moved to COARSE 0, the core was run again at the three crossings that
  take it (`BANDS_GRID_GHZ=60 BANDS_CODES=4,8,12 signoff sim benches/design.toml bands`,
  2026-12-20): ss_cold_high and ss_hot captured 60 GHz at codes 4, 8 and 12 (free running 62.2 to
  62.9 and 59.0 to 61.2 GHz), while ff_wcs captured it at code 4 only, free running at 64.5 to
  64.9 GHz. Fast transistors with slow passives need their own trim (COARSE 2 captured at all
  three codes in the first run): the trim follows the part's measured band, not its passives
  alone. This is listed with the crossed corners.

## Lock-range search stopped at its time limit

- Seen (clean-clone run of `.ci/run`, 2026-12-20): lockrange gave no figure at any corner, nor
  in the core's configuration, because the bench had not finished after its 40 minutes. It had
  run 11 or 12 of its trials, at about 3.5 minutes each with eight cores shared.
- Cause: a 20 ns trial with the drawn core costs 130 to 170 s of CPU, and the search ran 18
  trials one at a time with 1 GHz windows.
- Fix: 100 minutes for the bench and 0.75 GHz windows (16 trials). Every window end was checked
  by a trial at each corner the same day: the inner ends captured and the outer ones did not.

## Lock detector missed its dwell in mismatch sample 16

- Seen (same run): in sample 16 at typical, 54.25 GHz, 1 GHz under the tabled lower edge, was
  captured, and the centre read 19.2 mV with LOCK_OK 0. The other 15 samples decided correctly
  with margins of 63.0 to 131.2 mV.
- Cause: not found. Mismatch moved the lower edge by more than 0.8 GHz, and the centre output
  fell far under the 66.2 mV that the next lowest sample gave.
- Fix, of the bench only: a beyond point that the output captures is taken again a further
  1 GHz out (at most twice), and the row judges the centre and the first point beyond each edge
  that is not captured, so sample 16 gives a figure. A trial with the typical lower edge entered
  1 GHz high (`lockdet` with the edge table patched in a scratch copy, 2026-12-20) took 55.25 GHz
  (captured), then 54.25 GHz (not captured), and printed correct = 1. The stepping was then kept
  to mismatch samples (a header that loads the kit's mismatch sections), so that at a corner a
  captured beyond point still fails the bench as a stale edge table. The centre of sample 16
  read 19.2 mV, under the 39 mV threshold as well, so its decision stays wrong. In the clean-clone
  run of `.ci/run` with VRL 39 mV (2026-12-20) sample 16 stepped to 53.25 GHz, which it did not
  capture, and gave correct = 0; the other 15 gave 1. The circuit is not mended and
  `lock_detector_mismatch` is listed. The held output depends on the state that the oscillator
  comes from (see 'Locked codes near the upper edge read as unlocked'), which may be the cause;
  that has not been checked.
- Later runs: at trap 0.5 ps (clean-clone run, 2026-12-21) sample 16 decided right. With every
  sample drawing the same tank noise from its table (clean-clone run of `.ci/run`, 2026-12-21,
  xmu 0.498) its centre read 140.1 mV and 1 GHz beyond each edge -2.6 and -3.6 mV. Before the
  table each sample's seed also drew its own noise, so the 19.2 mV of the gear run may owe to
  that draw as much as to the devices' mismatch.
- Separated (centre point of sample 16 rerun by hand with `lockdet.point_run` from the files of
  that clean-clone run, 2026-12-21, 15 trials): with noise tables of seeds 1, 2, 3, 4 and 16 the
  centre read 140.0 to 140.1 mV, and the nominal typical part read 123.5 to 123.7 mV with seeds 1
  to 4. Every trial locked with LOCK_OK 1. The noise draw moves the centre by 0.2 mV at most, and
  sample 16's devices lift it 16 mV above the nominal part.
- At the gear run's point (59.0 GHz, code 8, gear at 1 ps) on today's netlist, sample 16 read
  41.8 and 42.0 mV with two tables and the nominal part 16.5 mV. The old `trrandom` source raised
  them to 112.2 and 90.2 mV, and the same source at 1 pA also gave 112.2 mV, so its breakpoints
  every 4 ps moved the gear result and its noise did not.
- The 19.2 mV cannot be rerun. The kit draws mismatch in the order of the netlist's instances
  and the core comes first. Its schematic held 90 devices with mismatch on the day of that run and
  the sign-off core holds 202, so seed 16 now gives every device of every block another draw.
  The devices' mismatch of that netlist is the likely cause, and the block is not found.
- The kit's `mm_ok=0` skips that instance's draws, so every later instance takes its neighbour's
  numbers. A block can be switched off alone only with a copy of the mismatch libraries in which
  `mm_ok` multiplies each draw; such a copy (outside the project) kept every other node within
  1e-7 V of the kit's result.

## AMP_OK never rose at slow_cold

- Seen (clean-clone run, whole at slow_cold): injection came at 42.1 ns, the WAIT_AMP timeout,
  so only one code was decided in the 64 ns run.
- Cause: the free-running swing at slow_cold is 431 mVpp against 623 at typical, and the
  amplitude detector's output then stays near its 60 mV threshold. This is inferred from the fix,
  not measured at the detector.
- Fix: VRA 30 mV. The quiet detector reads within 0.01 mV of zero in its block bench, so 30 mV
  still tells a running oscillator from a quiet one. `signoff sim signoff/pucora.toml whole`
  then enabled injection at 18.14 ns at slow_cold and 18.13 ns at typical, as before.

## Locked codes near the upper edge read as unlocked

- Seen (`signoff sim signoff/pucora.toml whole`, 2026-12-20, drawn core): at slow_cold, 60 GHz
  from START 0 decided 0, 0, 0 for codes 0 to 2 and ended locked; at fast_hot, 62 GHz from
  START 2 decided 0 for codes 2 to 4 and ended locked, while 61 GHz from START 0 decided 1 for
  codes 0 to 2. At slow_cold 59.5 GHz from START 0 and 60 GHz from START 3 also decided 0 for
  every code.
- Measured: the held output (LDP - LDN, mean over the 2 ns before the decision 10 ns after
  injection), one lockdet point run a point, the trial that `benches/detscan.py` runs
  (2026-12-20, drawn core extracted, other blocks schematic). Every point was locked.

| Corner, COARSE | Code | Output in mV at the frequency in GHz |
|---|---|---|
| typical, 4 | 8 | 56: 10.1; 58: 116.9; 60: 59.3; 62: -32.2 |
| slow_cold, 2 | 8 | 54: 21.0; 56: 88.0; 58: 90.3; 59: 50.7; 60: 6.1; 61: -1.7 |
| slow_cold, 2 | 4, 6, 10, 12 | 60: 9.0, -22.4, 15.1, 17.5 |
| slow_cold, 2 | 0, 1, 2, 3 | 59: 16.8, 21.2, 21.4, 31.2; 59.5: 9.6, 9.6, 11.1, 13.1 |
| slow_cold, 0 | 8 | 57: 94.8; 58: 115.5; 59: 89.9; 60: 55.2; 61: 20.2 |
| slow_cold, 0 | 0, 4, 12 | 60: 39.7, 50.3, 56.0 |
| slow_cold, 0 | 0, 1, 2, 15 | 60.25: 15.1, 100.1, 33.4, 51.0 |
| slow_cold, 0 | 0, 1, 15 | 60.5: 17.9, 14.1, 44.7 |

- Cause: the held output clears the threshold only over the middle 3 to 4 GHz of the capture
  band, and the fine bank moves the upper edge but hardly the lower one, so the output at a given
  frequency depends little on the fine code. With COARSE 2 the slow_cold band sat low (52.5 to
  61.75 GHz at code 8), and 60 GHz read -22.4 to 17.5 mV at codes 4 to 12 although it was locked, so
  calibration at 60 GHz would have ended with CAL_LOCKED 0 at slow_cold. The 55 mV threshold also
  sat above the midway between the lowest locked centre output of the lockdet runs (66.2 mV,
  mismatch sample 7) and the highest output beyond an edge (11.1 mV, below the slow_cold band).
  Code 1 at 60.25 GHz (100.1 mV between 15.1 and 33.4 mV of its neighbours) is not explained.
- Tried and dropped: the RC phase-shift resistor at 50 and 200 ohm in place of 100 (typical,
  code 8, at 58, 60 and 62 GHz: 101.0, 21.0 and -71.1 mV, and 94.3, 74.9 and -39.3 mV). It moved
  the window by under a gigahertz, cut its peak, and left slow_cold at 60 GHz at 6.7 mV with
  200 ohm.
- Fix: VRL 39 mV, midway; COARSE 0 at slow_cold, the trim that centres its band (code 8 captures
  53.75 to 62.75 GHz, `BANDS_CODES=8 BANDS_COARSE=0 signoff sim signoff/pucora.toml bands
  --corner slow_cold`, 2026-12-20), where 60 GHz reads 39.7 to 56.0 mV at codes 0, 4, 8 and 12.
  With COARSE 0 the slow_cold lockrange gave 53.70 to 62.70 GHz (9.0 GHz) and 381 mVpp, lockdet
  112.2 mV at the centre against 8.9 and 0.9 mV beyond the edges, startup 6.46 ns and jump
  locked (`signoff sim signoff/pucora.toml`, one bench each, 2026-12-20).
- Whole runs at slow_cold with COARSE 0 and VRL 39 mV (`signoff sim signoff/pucora.toml whole`,
  2026-12-20; decisions for the three codes, every run ended locked):

| REF (output) | START | Decisions |
|---|---|---|
| 60.0 GHz | 0 | 1, 1, 1 |
| 60.25 GHz | 0 | 1, 1, 1 |
| 60.5 GHz | 0 | 0, 1, 1 |
| 60.75 GHz | 0 | 0, 0, 1 |
| 61.0, 61.25, 61.5 and 61.75 GHz | 0 | 0, 0, 0 |
| 60.5 GHz | 2 | 1, 1, 1 |
| 60.25, 60.5 and 60.75 GHz | 14 | 1, 1, 1 |

  60.5 GHz from START 0 is the slow_cold point. In the runs from START 14 code 0 read as locked
  after codes 14 and 15 had held the lock, while a trial from the supply ramp read 15.1 mV at
  60.25 GHz: the held output depends on the state that the oscillator comes from, which the
  model has to carry.
- Later (model of the clean-clone run of 2026-12-21, at slow_cold with COARSE 0 and at typical):
  the model does not show this. At code 0 and 60.25 GHz Adler's condition holds, the band from the
  supply ramp (57.28 to 60.89 GHz at slow_cold) holds the point as well as the hold-in band after
  code 15 (57.88 to 60.89 GHz), and the held output is 100.3 mV from either state (106.1 mV at
  typical). Stepped through codes 14, 15 and 0, the model accepts all three. Its locked output
  depends on the frequency and the codes alone, and the starting state only decides whether a lock
  forms, so it cannot show a lock that reads low. The 15.1 mV was such a lock. The whole run from
  START 0 at 60.25 GHz accepted code 0 too, about 16 ns after injection, while the point run
  decided 10 ns after it, so the detector's slow rise at slow_cold may explain the low reading.
  That has not been run. With VRL 39 mV the whole runs at typical (60 GHz, START 0) and fast_hot
  (61.5 GHz, START 0) decided 0, 1 and 1 and ended locked.
- Open: 62 GHz lies within 0.75 GHz of the upper edge at every code at typical and read
  -32.2 mV at code 8, so calibration at 62 GHz is likely to accept no code. A detector whose
  window spans the whole capture band (for example two samplers a quarter of the 60 GHz period
  apart) would remove the dependence on where in the band the output locks; the calibration
  bench around the model will show whether it is needed.

## Edge run from both tank modes

`signoff sim signoff/pucora.toml modes --corner typical` (2026-12-20, drawn core extracted, other
blocks schematic, fine code 8, COARSE 4; 20 trials, 55.8 CPU minutes, 65 minutes of wall time)
bisected both capture edges to 250 MHz twice: once from the supply ramp (the lock-trial rule) and
once from the state left when a lock at the band centre (59 GHz) is released for 3 ns before
injection at the trial frequency.

| Start | Lower edge | Upper edge | Free running before injection |
|---|---|---|---|
| supply ramp | 55.125 GHz | 62.625 GHz | 62.20 GHz |
| released lock | 55.125 GHz | 62.375 GHz | 62.20 GHz |

- The oscillator returns to the same free-running frequency within the 3 ns gap, and the edges
  agree within one bisection step (the upper edge 250 MHz lower from the released state): the
  capture edges do not depend on which of the two states the trial starts from. The 7.25 GHz
  from the released state is 5.75 GHz over the lock_range_typical limit.

## Logic bench gave no figures with the dwell fault

- Seen: with `tests/faults/dwell_off_by_one.patch` applied to a copy, the cocotb cases counted 35
  failed checks, but the bench then exited with an error before printing `reset_unknowns`,
  because the reset test in Icarus also failed (CAL_DONE came at cycle 74 against 57). Sign-off
  takes a bench that exits with an error as one that could not run, so the fault would have
  counted as a crash and not as a catch.
- Fix: `benches/logic.py` adds the reset test's failed checks to `logic.failures` and still prints
  `reset_unknowns`. It exits with an error only when a simulation does not finish or leaves no
  results. The same run then gave `failures = 37` (`signoff sim signoff/pucora.toml logic
  --corner typical`, 2026-12-20, RTL in Icarus).

## Coupled-tank model

The model (`model/`, numpy only) treats the oscillator as a current source on the primary of the
coupled tank. The tank is built from the coil model's `.param` lines (L1 = 100.8 pH, L2 =
151.2 pH, k = 0.12, coil Q 12 at 60 GHz by series R), from the loads that the parameter runs
measure on each winding, and from the conductance that the running oscillator adds to each. The
pair delivers Iosc, its fundamental current in phase with the primary voltage, and the injection
pair adds I3 with its phase against REF. Lock is possible where Adler's condition Iosc + I3
exp(j psi) = V Y(f) can hold, that is where |arg Y| stays within arcsin(I3 / Iosc) and the
tank's phase falls with frequency, at the amplitude of the oscillator running free with
injection on. The locked amplitude and psi then set the secondary's phasor on REF's time axis,
and the lock detector holds Re(g A) plus its offset. Beyond an edge the held output is the
edge's output times the Adler beat's mean of sin theta, a - sqrt(a^2 - 1).

The `Oscillator` class steps the detector's first-order settling once per 4 ns cycle and compares
it with VRL. A lock holds through a code step while the condition holds at the new code, and
otherwise the oscillator captures only what lies in the band that holds its free-running mode
(the supply ramp's mode, or the mode nearest a released lock). `model.calibrate` runs the
calibration logic's sequence around it.

`benches/tank.py` makes the parameter runs at a corner, one ngspice at a time:

| Run | What it gives |
|---|---|
| AC, coils removed, pair and injection off | C and G of the primary at every COARSE, of the secondary at every fine code |
| primary driven at 60 GHz, 0.1 to 0.6 V, pair on | Iosc and the pair's large-signal capacitance against amplitude |
| primary held, REF at 56, 60 and 64 GHz, then driven in step with REF | I3 and its phase against REF at the pin, and the switched injection pair's load |
| track-and-hold circuit with the core and the wires on REF, quiet, cosine, sine, then REF stepped | G, sampling phase at 60 GHz and from the clock phase at 56 and 64 GHz against REF at the pin, offset, residue at 10 ns |
| start-up from the supply ramp, real tank, ammeters between coils and loads | AMP_OK time, the free-running frequency and amplitude, the load admittance of each winding |

- The pair's small-signal negative conductance is kept out of the tank: the AC runs have the
  pair off, and what the driven runs add to the AC admittance is the pair's large-signal current.
- The running oscillator loses more than the AC and driven runs show. Its primary, pair
  included, reads -3.67 mS at typical (0.449 V, 62.10 GHz), against -4.07 mS from the driven
  run at the same amplitude and frequency and -4.16 mS in the model, and its secondary reads
  0.28 mS above the AC run. At 0.25 ps steps the differences from the model are still 0.38 and
  0.20 mS, so they are not the integration's. The driven run clamps the primary's common mode,
  which swings 22 mV at twice the frequency in the running oscillator. The start-up run's
  differences (0.49, 0.43 and 0.59 mS on the primary, 0.28, 0.31 and 0.35 mS on the secondary
  at typical, slow_cold and fast_hot) are added at every code.
- A trim on the primary capacitance (1.46, 1.54 and 1.36 fF) sets the model's free-running mode
  on the start-up run's frequency. It stands mostly for the transient's integration, not for
  the swing. At the 1 ps step of the start-up and lock runs the oscillator runs at 62.10 GHz at
  typical, against 63.19 and 63.62 GHz at 0.5 and 0.25 ps, and the coils alone read 2% high in
  reactance at 1 ps. The running loads' capacitance is within 1 fF of the AC runs'.
- The sampling phase moves by about 10 degrees per GHz of output (-39, 12 and 45 degrees at 56,
  60 and 64 GHz at typical against REF at the pin), because the clock buffer's tuned load turns
  REF's phase. The detector's narrow window comes from that slope.
- The runs cost about 5 CPU minutes a corner under load, most of it the 38 ns detector run
  (about 200 s alone).

Agreement with the transistors (`signoff sim benches/design.toml model --corner X`, 2026-12-20,
model with parameters from the extracted core and schematic blocks; transistor edges from
lockrange and the band runs):

| Corner, COARSE, code | Model edges | Model lock range | Transistor edges | Transistor lock range |
|---|---|---|---|---|
| typical, 4, 8 | 55.82 to 61.99 GHz | 6.17 GHz | 55.25 to 62.75 GHz | 7.41 GHz |
| slow_cold, 0, 8 | 53.59 to 63.89 GHz | 10.29 GHz | 53.75 to 62.75 GHz | 9.0 GHz |
| fast_hot, 6, 7 | 57.99 to 62.72 GHz | 4.72 GHz | 57.25 to 63.0 GHz | 6.59 GHz |

| Typical, code 8 | 56 GHz | 58 GHz | 60 GHz | 62 GHz |
|---|---|---|---|---|
| Model, held output | 27.5 mV | 92.7 mV | 70.2 mV | -13.1 mV (slipping) |
| Transistors (lockdet point runs) | 10.1 mV | 116.9 mV | 59.3 mV | -32.2 mV |

- The lock range is 17% short at typical, within the specification's 20%, 14% long at slow_cold
  (upper edge 1.1 GHz high) and 28% short at fast_hot. The model's free-running frequency is
  fitted, and its free-running amplitude (0.428 V at typical) is now near the transistors'
  (0.457 V).
- The locked state is less good than the band. The locked secondary swing at 60 GHz is 112 mV a
  side against the transistors' 130 mV, and the held output inside the band is off by up to
  24 mV. The running conductance is taken at the free-running amplitude and applied at every
  amplitude, which overstates the loss of a lock.
- The ramp mode at typical code 8 (62.10 GHz) lies just above the model's upper edge, while the
  transistors capture up to 62.75 GHz from it. Injection adds 4.3 fF and 1.6 mS to the primary,
  which moves the model's free-running mode with injection on to 58.52 GHz.

### Attempts on the band's width

The first model judged Adler's condition without the running conductance. Its bands were 56.40
to 61.13, 55.09 to 62.32 and 58.48 to 61.99 GHz (4.73, 7.23 and 3.51 GHz, short by 36%, 20%
and 47%), with the free-running amplitude at 0.511 V against 0.457 V. With I3 scaled by 1.5 the
typical band would be 55.40 to 62.66 GHz, but a scale fitted to the transistor band is not an
input that a block run gives.

The second attempt let the amplitude follow the condition and judged lock by the stability of
Kurokawa's envelope equations. The pair's current and capacitance follow the amplitude, and the
bands grew to 9.26, 10.96 and 8.54 GHz with upper edges 2.2 to 3.7 GHz above the transistors'
before the trim, and further after it. It was dropped.

Before the third attempt we checked the inputs at typical in one-off runs of the extracted core:

- I3, Iosc and the tank admittance all take half the difference of the collector currents
  against the differential voltage, and Iosc at 0.6 V (2.98 mA) is near the 3.2 mA of a fully
  switched 5 mA tail, so no factor of 2 is hidden between them. REF reaches the injection pair
  through the lock detector's load in every run.
- With the primary driven at 0.3 and 0.45 V in step with REF at four phases, the injection
  pair's current is I3 plus a linear load of 1.5 mS and 4.2 fF. The part that depends on the
  primary's phase against REF is 0.02 to 0.06 mS. The held I3 with the driven load is therefore
  what the swinging collectors see, and the load belongs on the primary at the free-running
  amplitude.
- The pair's lag behind the primary voltage is in its large-signal capacitance from the driven
  run, and a driven run at 58.4, 60 and 62.1 GHz agrees with the model's primary within 0.1 mS.
  The trim hides the integration step rather than a device phase.
- With injection on and REF far from lock (three times REF at 51 and 66 GHz), the transistors
  run free at 58.6 to 58.9 GHz with 0.12 to 0.19 V on the primary, against the model's 58.42 GHz
  and 0.26 V. Adler's condition is judged at that amplitude, and the model's was too high
  because the running oscillator's loss was missing.

The third attempt adds the running conductance from the start-up run to each winding. The
model's free-running amplitude with injection on falls to 0.195 V at typical, and the bands
widen to the figures of the agreement tables above. It is adopted, because it comes from a
block run, brings typical within 20% and reduces the error at the other corners, although the
locked swing agreed better without it.

## Tank loss with the injection pair at its bias point

- Seen: with INJ_EN high, the AC runs put 4.39 mS on the primary at typical COARSE 4, against
  1.36 mS with it low, and the model's pair could not sustain an oscillation at any amplitude.
- Cause: at its bias point each injection transistor carries 3 mA and its output conductance at
  60 GHz is high. Switched by REF, it loads the primary with 1.6 mS (driven run, phases 0 and
  90 degrees against REF agreeing within 0.06 mS).
- Fix: the AC runs are made with injection off, and the injection pair's load comes from a driven
  run with REF on.

## I3 of the injection bench with REF unloaded

- Seen: `signoff sim benches/design.toml injection --corner typical` (2026-12-20, extracted core)
  gave 0.555 mA, while the model's run of the same pair gives 0.426 mA, steady from 1 to 8 ns.
- Cause: the injection bench drives REF with the core alone, while in the IP the lock detector's
  RC phase shift and clock buffer also hang on REF behind the same 50 ohm. The model's run keeps
  them, so its I3 is the IP's.

## Comparator inputs missed setup at the slow corner

- Seen (stock flow run by hand on 2026-12-20 with NUM_CORES=2, the final layout timed by
  `flow/timing.tcl` at the slow Liberty with the 5% derate): setup slack of -0.173 ns from
  `amp_ok` to the state register, with the input delays counted from the mean clock arrival at
  the registers and a 1.4 ns comparator decision. The logic behind the input took 0.45 ns, the
  register's setup 0.19 ns and the uncertainty 0.10 ns.
- Cause: counting from the registers' mean arrival takes the tree's 0.30 ns away from the input
  path. The comparators are clocked by the CAL_CLK net itself (XCMPA and XCMPL in
  `ip/pucora.spice`), ahead of the logic's tree, so that budget was too short.
- Fix: every port budget of `flow/constraint.sdc` counts from CAL_CLK at the pin, and the
  decision delay is the 1.5 ns to which the comparator block bench holds the comparators. The
  same layout then read +0.051 ns, and the flow rerun with a 0.10 ns setup margin gave
  +0.066 ns (next entry).

## Calibration logic through the stock flow

`signoff sim signoff/pucora.toml flow --corner typical` (2026-12-20, the logic without its
CONFIRM state, one core on a shared machine) took 6 min 42 s, of which 5 min 10 s were detailed
routing. A second run of the committed scripts took 8 min 9 s on a busier machine and gave the
same figures. The block is 186 um square with 43% of its core filled (747 cells after synthesis, 40
of them registers).

| Figure | Value | Worst path |
|---|---|---|
| `flow.violations` | 0 | |
| `flow.slack_slow_ns` | 0.066 | setup, `lock_ok` to `accepted[15]` |
| `flow.slack_fast_ns` | 0.134 | hold, `rst_meta` to the state register |

- The slow corner keeps 66 ps over a 1.5 ns decision. A comparator that needs more than about
  1.56 ns at the slow corner, or logic added between `lock_ok` or `amp_ok` and its register,
  will break it first.
- The detailed router starts from about 400 violations, nearly all Metal2 spacing and shorts,
  and needs four or five passes to clear them. A trial with a lower placement density (0.45
  against 0.60) started from a similar count (446) and was stopped there, so the density stays
  at 0.60.

## Operating points from the model

- lockrange takes its fine code from calibration around the model at 60 GHz (code 9 at typical
  with the third model) and bisects each edge in a 1.5 GHz window about the model's capture
  edge. Where the window does not hold the edge it moves by its own width, at
  most four times, so a model error costs trials but never the figure. The first run
  (`signoff sim signoff/pucora.toml lockrange --corner typical`, 2026-12-20, first model) moved
  the lower window once, from 56.33 GHz to 55.58 to 54.08 GHz.
- whole takes REF and START from the model: the lowest output frequency from 59 to 63 GHz in
  0.25 GHz steps, and the lowest START there, at which the model expects the run's first code
  rejected and its third accepted. It prints `decision_mismatches` against the model's decision
  for the same code, and fails when the model expects the same decision for every code of the
  run.
- lockdet, jump, startup and power still take the fine code and the edges from
  `benches/points.py`. Those edges are transistor figures of lockrange runs, which is what the
  lock detector row measures against (1 GHz beyond the edge), and running the model's parameter
  runs in each of lockdet's 16 mismatch samples would cost some 40 CPU minutes a CI run.

## Whole-run decisions against the model

- Seen (`signoff sim signoff/pucora.toml whole`, 2026-12-20): with the first model the typical
  run was chosen at 59.5 GHz from START 0, where the model expected 0, 0, 1 and the transistors
  decided 1, 1, 1. With the third model the runs were chosen as below. Every run ended locked.

| Corner | Output, START | Model's decisions | Transistors' decisions | Mismatches |
|---|---|---|---|---|
| typical | 60 GHz, 1 | 0, 0, 1 | 1, 1, 1 | 2 |
| slow_cold | 60.25 GHz, 0 | 0, 1, 1 | 1, 1, 1 | 1 |
| fast_hot | 59 GHz, 1 | 0, 0, 1 | 0, 0, 0 | 1 |

- Cause: the fine bank moves the upper capture edge, and the model puts that edge up to a
  gigahertz lower than the transistors do at typical, so at the low codes the model calls codes
  rejected that the transistors capture and read as locked. At fast_hot the transistors read
  59 GHz as unlocked at code 3, where the model expected a lock. Its cause is not found: 59 GHz
  lies inside the transistors' band at code 7 there (57.10 to 63.70 GHz), and the codes 1 to 3
  were not run alone.

## Calibration at 62 GHz accepts no code at typical

- Seen: the calibration bench around the model (`signoff sim signoff/pucora.toml calibration
  --corner typical`, 2026-12-20) ended locked at 58 and 60 GHz (codes 7 and 9, 57 cycles), and at
  62 GHz accepted no code, parked FINE at 8 and ended with CAL_LOCKED low. At slow_cold and
  fast_hot 60 GHz ended locked in 57 cycles.
- The transistors agree. The held output at typical, code 8, from 55 to 63 GHz in 0.5 GHz steps
  (`DETSCAN_POINTS=8:55,...,8:63 signoff sim signoff/pucora.toml detscan --corner typical`,
  2026-12-20, drawn core extracted) captured from 55.5 to 62.5 GHz but read above VRL only from
  57.0 to 60.0 GHz (66.5 to 118.2 mV), and read -32.3 mV at 62 GHz. The swing fell from
  485 mVpp at 59 GHz to 234 mVpp at 62 GHz and 188 mVpp at 62.5 GHz.
- Cause: 62 GHz lies above the upper capture edge at the low fine codes and within 1 GHz under
  it at codes 8 to 15 (`make bands`), where the locked phase nears 90 degrees. The sampling phase also turns by about 12 degrees per GHz, so the
  detector's window covers only about half of the capture band.
- Model study (the typical parameter set of `signoff sim signoff/pucora.toml calibration
  --corner typical`, 2026-12-20, third model, with the sampling phase and COARSE moved in the
  model only; figures from the model):

| COARSE | Sampling phase moved by | Codes accepted at 58 / 60 / 62 GHz |
|---|---|---|
| 4 | -60 to +60 degrees, 15 degree steps | 62 GHz: none at any phase |
| 1 | 0 | 58 GHz: none |
| 2 | 0 | 62 GHz: none |
| 2 | +10 degrees | 11 / 16 / 6 |
| 1 | -20 degrees | 10 / 16 / 6 |

- Not yet tried on transistors: COARSE 2 at typical with the sampling phase turned by about
  +10 degrees at 60 GHz (about 3 degrees of REF, a small change of the RC phase shift) puts all
  three frequencies in reach in the model. It moves the other corners' windows too, so it needs
  the whole corner set run again. A detector with two samplers a quarter of the 60 GHz period
  apart would remove the window altogether.

## Transient step reads the tank low

- Seen: the free-running frequency of the extracted core at typical, code 8, was 62.10 GHz at
  the 1 ps gear step of the lock trials, 63.19 GHz at 0.5 ps and 63.62 GHz at 0.25 ps. A lone
  parallel tank of Q 12 at 60.00 GHz, kicked, reads Q 10.2 at 57.45 GHz with gear at 1 ps and
  Q 12.0 at 59.77 GHz with trap at 0.5 ps under the benches' options.
- Cause: gear-2 damps and slows a tank that gets some 17 steps a period. The model met the
  transistors only through a primary trim of about 1.5 fF fitted to the 1 ps start-up run, so the
  trim stood for the integration error, not for a device.
- Fix: every transient bench, block deck and parameter run now integrates with `method=trap` at
  0.5 ps (`benches/harness.py`), and the trim is gone from the model. With it the model's
  free-running mode at typical lies within 0.04% of the start-up run's (63.66 against
  63.63 GHz, calibration bench, 2026-12-21, drawn core before the wiring change) with nothing
  fitted. `tests/test_integration_step.py` runs the lone tank under the benches' own options and
  fails unless Q stays within 2% and the frequency within 0.5%.

Convergence run (`make convergence`, 2026-12-21, typical, COARSE 4, fine code 7, extracted core
before the wiring change, trap at every step, edges bisected to 100 MHz by the lock-trial rule):

| Step | Free running | Free-running swing | Lower edge | Upper edge | Lock range |
|---|---|---|---|---|---|
| 1 ps | 63.082 GHz (-0.76%) | 627 mVpp | 56.15 GHz | 63.45 GHz | 7.30 GHz |
| 0.5 ps | 63.449 GHz (-0.18%) | 637 mVpp | 56.45 GHz | 63.75 GHz | 7.30 GHz |
| 0.25 ps | 63.562 GHz | 637 mVpp | 56.55 GHz | 63.85 GHz | 7.30 GHz |

- The percentages are against the 0.25 ps run. At 0.5 ps both edges sit 0.1 GHz (0.17%) under
  the 0.25 ps run's and the lock range does not move, so 0.5 ps stays within the 0.5% that we
  allow the step.
- A trial costs about 3.6 CPU minutes at 0.5 ps, against 2.4 at 1 ps and 6.1 at 0.25 ps.

The same run after the core's wiring change and with the tank noise read from its table (see 'The
tank noise set a breakpoint every 4 ps'), which leaves every step at its maximum
(`make convergence`, 2026-12-21, typical, COARSE 4, fine code 7, 33 trials, 144 CPU minutes):

| Step | Free running | Free-running swing | Lower edge | Upper edge | Lock range |
|---|---|---|---|---|---|
| 1 ps | 62.721 GHz (-1.07%) | 634 mVpp | 56.10 GHz | 62.50 GHz | 6.40 GHz |
| 0.5 ps | 63.263 GHz (-0.21%) | 639 mVpp | 56.60 GHz | 63.10 GHz | 6.50 GHz |
| 0.25 ps | 63.397 GHz | 636 mVpp | 56.70 GHz | 63.30 GHz | 6.60 GHz |

- At 0.5 ps the free-running frequency reads 0.21% under the 0.25 ps run, the lower edge 0.1 GHz
  (0.18%) and the upper edge 0.2 GHz (0.32%) under it, and the lock range 0.1 GHz (1.5%) short,
  so 0.5 ps stays within the 0.5% that we allow the step. Without the noise's breakpoints the
  1 ps step reads 1.07% low, where it read 0.76% low with them.
- The free-running frequency of one trial moves by up to 0.15 GHz with REF's frequency, which
  reaches the tank through the injection pair and the detector before INJ_EN rises.

## Cost of the finer step

- Seen: at 0.5 ps a 20 ns trial of the whole circuit costs about 1.5 times its CPU at 1 ps, and
  the drawn core with its stripes kept (see 'Merged extraction moved the pull-downs'
  capacitance') adds to that. A lock-range search of 16 to 18 trials would take over
  70 CPU minutes a corner.
- Fix: lockrange starts each edge's window at the model's edge and reaches 0.4 GHz outward, where
  it reached 0.75 GHz either side. With the model's edge within 0.4 GHz an edge takes four trials
  in place of six, and each further 0.4 GHz of model error costs one more.
- Tried and not adopted: injection at 8 ns in place of 10 ns. Two `convergence` runs at 0.5 ps
  (2026-12-21, typical, COARSE 4, code 7, drawn core after the wiring change) gave the same lower
  edge (56.45 GHz), but the upper edge moved from 63.15 to 63.25 GHz, because 63.2 GHz captured
  from the earlier start and not from the later one. Over 4 to 8 ns the oscillator still ran at
  63.09 GHz with 490 mVpp, against 63.29 GHz with 639 mVpp over 6 to 10 ns, so at 8 ns it has
  not settled into the state that calibration starts from. The runs cost 40.7 and 45.7 CPU
  minutes.

## Operating points on the corrected bands

- Seen: with trap at 0.5 ps and the core's new wiring the bands moved up. The model's parameter
  runs at fast_hot failed at first, because the running oscillator's primary amplitude (0.686 V)
  lay above the driven runs' 0.6 V, which gear had damped. The driven runs now reach 0.8 V.
- The model then put 60 GHz within 1 GHz of the lower edge at fast_hot with COARSE 6 (code 7
  band 58.99 to 63.85 GHz, held output 46 mV at 60 GHz), so fast_hot moved to COARSE 7, the top
  code. No coarse code is left above the fast corner, so a faster part than fast_hot has no trim
  headroom. COARSE 4 at typical and 0 at slow_cold still centre their bands.
- The model's secondary now carries the feed's 4.1 pH in series with its winding. Without it
  the model's free-running mode ran 0.56% low against the transistors at typical, and with it
  the two agree within 0.11% at every corner with nothing fitted.

Band against fine code (model bands from `signoff sim benches/design.toml model`, 2026-12-21,
parameters from the drawn core with its wiring; transistor edges at code 7 from `convergence`
runs at 0.5 ps the same day, bisected to 100 MHz), in GHz:

| Corner, COARSE | Model, code 0 | Model, code 7 | Model, code 15 | Transistors, code 7 | Transistors' free running |
|---|---|---|---|---|---|
| typical, 4 | 57.99 to 60.70 | 56.95 to 62.67 | 58.40 to 62.90 | 56.45 to 63.15 | 63.29 |
| slow_cold, 0 | 57.32 to 60.93 | 55.45 to 63.92 | 58.00 to 63.06 | 55.30 to 63.67 | 63.52 |
| fast_hot, 7 | 59.27 to 61.65 | 58.47 to 63.38 | 59.82 to 63.85 | 58.22 to 63.83 | 64.54 |

- At fast_hot the code 0 and code 15 bands come from the parameter set run at COARSE 6 with
  the primary's capacitance of COARSE 7 from its AC run. The code 7 band comes from parameter
  runs at COARSE 7 (the lockrange run's note).
- Calibration around the model settles on code 7 at 60 GHz at every corner, which is the code of
  `benches/points.py`. The transistor band was run at code 7 alone, because a whole band run at
  0.5 ps costs some 260 CPU minutes a corner.
- The held output at typical, code 7 (`detscan`, 2026-12-21, 17 points from 55.5 to 63.5 GHz,
  88.6 CPU minutes) clears VRL from 58.0 to 61.0 GHz and peaks at 132 mV at 59.5 GHz, with
  capture from 56.5 to 63.0 GHz. 62 GHz reads -4.3 mV.

## Sign-off run over CI's time limit

- Seen (clean-clone run of `.ci/run`, 2026-12-21): exit 0, but in 130 minutes, against the 120
  that CI allows. The spec checks took 97 minutes and the fault checks 31, because the swapped
  clock phase reran lockdet (three trials a corner) and only five fault runs went at once. The
  run cost 805 CPU minutes. The whole bench's model search for REF and START spent 6 to 12
  minutes of Python a corner recomputing every code's band for each of its 114 sweeps.
- Fix, with the same trials as that run: lockrange spends no trial of its own on 60 GHz (the
  bisected band must hold it), the drawn core's configuration skips the three swing trials,
  which it does not judge, the model's oscillators of one parameter set share each code's bands
  and modes (49 s in place of 461 s at typical, with the same REF, START and expected decisions
  at every corner), and the swapped clock phase is aimed at `calibration_locked_60`, which read
  0 at typical and slow_cold with the patch applied (`signoff sim calibration`, 2026-12-21).
  These cuts were not run through `.ci/run` again before the stop.
- Mismatch sample 8 captured REF 1 and 2 GHz above the tabled upper edge, with the detector's
  common mode at 307 and 317 mV against 140 to 160 mV in every other run, so lockdet stepped a
  third time and ran past its 30-minute limit. Its third deck (66.15 GHz), run afterwards from
  the sample's folder, did not capture (excursion 0.62 rad) and read -0.5 mV with LOCK_OK at 0.
  lockdet's limit is now 60 minutes. Why sample 8 holds a lock so far above the edge is not
  known.
- Outcome: the submission with those cuts still did not finish within CI's 120 minutes. With the
  tank noise read from its table and xmu 0.498 (the next two notes), the clean-clone run of
  `.ci/run` (2026-12-21) took 83 minutes, the spec checks 73 and the fault checks 7, and cost
  558 CPU minutes against 805. Under the run's full load a lock trial costs about 4 CPU
  minutes (lockdet: 249.6 CPU minutes for 62 trials of 21.3 ns) against 2.1 for a 20 ns trial
  run alone (the deck above, before xmu), so eight runs at once give about four times the work
  of one.
  Sample 8 again captured 1 and 2 GHz above the tabled edge and was judged at 66.15 GHz within
  the limit.

## The tank noise set a breakpoint every 4 ps

- Seen: the sign-off run with the cuts above still did not finish within CI's 120 minutes. A lock
  trial deck of that run (typical, 60 GHz, 20 ns at 0.5 ps) took 55032 time points where the step
  needs 40000. The coil model's `trrandom` source sets a breakpoint at each of its 4 ps steps,
  after which ngspice takes a backward-Euler step of a tenth of the step (50 fs) and doubles back
  up: 11 points every 4 ps in place of 8. Device evaluation took 78% of the run (`rusage all`),
  the kit's rppd resistors (r3_cmc) 22% of that. KLU in place of Sparse cut the factor time
  from 56 to 34 s of 372 s and was not adopted.
- Also seen: `trrandom` holds each sample for its step (a staircase, density 2 sigma^2 ts
  sinc^2(f ts)), while the coil model's sigma was sized for samples joined linearly (sinc^4), so
  the noise at 60 GHz stood 10% above the 40 pA/rtHz of the noise bench in amplitude.
- Fix: the samples are a table (`ip/tank_noise.py` writes `ip/tank_noise.spice`, seed 1, 4 ps,
  80 ns) that a behavioural source reads with `pwl(time, ...)`, linear between samples and with
  no breakpoints; the coil model scales it by the same sigma, now right as written. The first
  4 ns of the same deck took 8017 points and 22.6 s in place of 11008 points and 29.2 s, the
  whole 20 ns trial 126 s run alone. `tests/test_tank_noise.py` checks the table against its
  generator, its density at 60 GHz against the formula, ngspice's reading of it with no
  breakpoints, and that no transient runs past its end. Every run and every mismatch sample now
  draws the same noise, where each sample's seed used to reseed `trrandom`.

## Trap without breakpoints stopped at slow_cold

- Seen: with the tank noise read from its table, the clean-clone run stopped the model's
  tank-injection parameter run at slow_cold on 'timestep too small' at 0.46 ns (trouble named at
  node fine3), in lockrange, calibration and whole alike; typical and fast_hot ran on. The run
  fails the same way with the noise at zero, and passes with `itl4`, `gmin` and `abstol` changed
  in no case. The lock detector's clock was swinging 1.5 Vpp at its gates then.
- Cause: the noise's breakpoints had given the integrator a backward-Euler step every 4 ps, and
  that damping had carried this run. Pure trapezoidal integration leaves stiff modes undamped.
- Fix: `xmu=0.498` in the benches' options, trapezoidal with a little damping. The deck runs
  through with 0.498 and 0.499. The lone Q-12 tank of `tests/test_integration_step.py` reads
  Q 11.89 at 59.771 GHz against 11.99 at 59.772 GHz without it, 11.93 with 0.499, 11.73 with
  0.495 and 11.47 with 0.49, so 0.498 costs 0.9% of the tank's Q and no frequency. The
  convergence run above was made before this change, and its frequencies stand, since xmu moves
  the lone tank's frequency by 0.002%.

## Drawn core returned its tails through minimum wires

- Seen: the whole core current (11 mA by design, 9 mA in the DC run below) reached the one VSS
  label, on Metal1 at the top of the fine bank, through two 0.3 um Metal3 spines 68 um long with
  single Via1 and Via2 cuts at their ends, 3 to 14 times the kit's current limits. The injection
  tail added two more 0.3 um risers, the tail's fingers carried 0.25 mA on 0.16 um of Metal1, and
  the four HBTs' substrate rings had no contacts.
- Cause: a capacitance-only extraction shows no drop, so nothing flagged the wires.
- Fix: every high-current wire is now sized by the technology LEF (Metal1 1 mA/um, Metal2 to
  Metal5 2 mA/um, 0.4 mA a cut; 0.135 ohm/sq on Metal1, 0.103 ohm/sq above, 20 ohm a cut), and
  `make layout` prints each path's resistance and writes it to build/layout/core.json.
  - VSS leaves the core on a 5 um strap under the fine bank, Metal1 to Metal5 across the core
    with 963 cuts on each via level. The VSS label sits on its Metal1 above XRT, whose upper head
    reaches it on 10 um of Metal1 without a cut.
  - XMT's sources land on a 6 um tie strip (Metal1 to Metal3 and Metal5, Metal4 where the
    injection base wires leave room), which returns through a 5 um riser on each side (Metal1 and
    Metal3 to Metal5; Metal2 is left to VBINJ).
  - Each XMT finger has its Metal1 widened to 0.21 um under a 0.3 um Metal2 strap with a Via1
    every 0.48 um, sources down to the tie strip, drains up to a 1.2 um drain bar. The gate wire
    runs on Metal3 over the tail and drops to Metal2 inside the left riser.
  - Both tails run up the axis on 6.4 um of Metal2 (with Metal3 on the injection side). The
    oscillator tail drops to XRT's lower head through a 168-cut Via1 field, for which XRT and the
    base feed resistors moved up 3 um.
  - Every HBT's substrate ring has contacts and Metal1 on all four sides.
- The pair's own emitter Metal2 (1.55 um) carries up to 3 mA of the injection pair, 1.9 mA/um.
- The layout script stops when a wire or cut array of these paths takes less than its design
  current (5 and 6 mA) under the kit's limits.
- Area rose from 5863 to 7197 um².

Path resistances from the drawn widths, lengths and cut counts:

| Path | Resistance |
|---|---|
| Oscillator tail, XRT's head to the VSS label | 89 mohm |
| Oscillator tail riser, emitters to XRT | 176 mohm |
| Injection tail, XMT's sources to the VSS label | 220 mohm |
| Injection tail riser, XMT's drains to the emitters | 100 mohm |

The injection return is lumped as follows. Each half of the tail returns through its own riser,
on Metal1 alone in parallel with the upper levels. Those are reached from the source straps
through the Via2 cuts under that half of the tail and left through the Via2 and Via1 cuts of that
half of the strap, and a wire fed along its length counts a third of its resistance.

`python3 benches/drawn_core.py ground` (2026-12-21, typical, schematic core and bias with the
four resistances above in series, collectors at VDD, injection enabled, mean over 18 to 20 ns of
a 20 ns transient) gives:

| Tail | No resistance | Drawn paths | Loss |
|---|---|---|---|
| Oscillator (XRT) | 3.0000 mA | 2.9804 mA | 0.65% |
| Injection (XMT) | 5.9854 mA | 5.9025 mA | 1.39% |

- The injection tail loses about 6% of its current per ohm in its source. A first cut with a
  2 um tie strip and the sources reaching the upper levels through Via1 put 0.54 ohm there and
  lost 3.3%.
- The oscillator tail idles at 3.0 mA in this run, with no swing, against the 5 mA of the
  schematic's comment on XRT. Base pumping raises it when the pair oscillates.

## Supply strap failed DRC and LVS on its first passes

- The strap's contact and via arrays overlapped those of the bank's lowest tie row on another
  grid, which merged into contact bars and odd vias (CntB.a1, CntB.b, V1.a). The strap's own
  arrays now stop 0.8 um short of its upper edge, where the tie row lies.
- The injection riser's Via2 array overlapped the drain bar's (V2.b). It now starts 0.2 um above
  the bar.
- LVS lost a cap_cmim and an rppd because the tie strip's Metal4 shorted the injection base wires
  that cross it at base_x. Metal4 now stops 0.45 um short of them.

## SECP and SECN unbalanced and fed from the bank's end

- Seen: SECP and SECN were labelled at the far end of the 68 um TopMetal1 strip pair, some
  26 pH from the bank's centroid. Every fine row was drawn the same way round, so SECP took the
  switch's outer legs and the mid-height wire (43.7 against 42.0 fF single-ended at code 0 in
  Magic's netlist).
- Fix: the rows come from `layout/plan.py`. F0 is the middle unit row, every group is symmetric
  about it, and CF2 moved above the top dummy so that the unit rows keep one pitch. Rows
  alternate left to right within each half and the upper half is the image of the lower one, so
  every group but F0 has as many rows of each hand. The layout script refuses a plan that breaks
  either rule. SECP and SECN are labelled at the middle of F0's row.
- The feed's strip inductance is now in `ip/coils.spice` (LF1 and LF2, 2.05 pH a side). A pair of
  1.64 um by 2 um TopMetal1 strips 5.5 um apart has about 0.76 pH/um of loop inductance, and a
  64.6 um column of evenly spread capacitance fed at its middle acts as L'l/12 = 4.1 pH
  differential.

## Latch-up rule failed once CF2 left the middle of the bank

- Seen: LU.b (every N+ Activ within 20 um of a tie) failed at five switches in the middle of the
  bank.
- Cause: CF2's row held the only tie row between the ends of the column.
- Fix: two tie rows, placed symmetrically about F0 so that the centroids stay put.

## SECN carried 1% more than SECP after the rows were mirrored

- Seen: SECN read 1.0 to 1.4% above SECP at every code.
- Cause: CF2's bottom plate, on SECN, carries some 0.6 fF to VSS that its top plate does not.
  Turning CF2 round moved the excess to SECP.
- Fix: a dummy MIM of CF2's size beside it, both plates on SECP, which LVS drops.

`python3 benches/drawn_core.py bank` (2026-12-21, typical, AC at 60 GHz of the core alone, pairs
off) gives each side's capacitance with the other side held at AC ground, and the differential
capacitance Im((Y11 - Y12 - Y21 + Y22) / 4) / omega, in fF:

| Netlist | Code | SECP | SECN | Differential |
|---|---|---|---|---|
| schematic | 0 | 26.13 | 26.13 | 14.44 |
| schematic | 8 | 35.82 | 35.82 | 22.96 |
| schematic | 15 | 44.30 | 44.30 | 30.42 |
| extracted | 0 | 43.95 | 43.96 | 25.94 |
| extracted | 8 | 51.27 | 51.34 | 32.66 |
| extracted | 15 | 57.28 | 57.50 | 38.19 |

- The fine bank's differential range (code 15 less code 0) is 15.99 fF in the schematic and
  12.25 fF extracted.
- In the extraction SECN exceeds SECP by 0.32 to 0.38% at odd codes, from the F0 row that has no
  partner, and by at most 0.17% at even codes.
- The extracted secondary carries about 1 fF a side more than before (the dummy and the wider
  strap), so the tank's parameter runs and the operating points need to be run again.

## Merged extraction moved the pull-downs' capacitance

- Seen: `layout/merge.py` joined each 76 um rppd's four stripes into one device. The kit's rppd
  model lumps half of the body's capacitance at each end, so each switch node carried 3.6 fF where
  Magic's stripes put 0.98 fF, and the bank's differential range was 7.6 fF merged against 11.8 fF
  in Magic's netlist.
- Fix: `layout/merge.py` now joins only MOS fingers that share all their nodes, and every other
  device and capacitor stays where Magic put it. The schematic draws each pull-down as the
  layout's four 19u stripes, and LVS, which merges series resistors on both sides, matches 180
  devices and 13 ports.
- The same bank run on the final layout gives 7.68 fF with the stripes joined by the former
  merge and 12.25 fF with them kept. The schematic with one 76u rppd a side gave 9.99 fF, and
  with stripes 15.99 fF.

`python3 benches/drawn_core.py timing build/extracted/core_joined.spice
build/extracted/core_merged.spice ip/core.spice` (2026-12-21, typical, three runs each) times the
core with the coils, the bias and the coarse bank at code 4, fine code 8, free running for 4 ns
from the supply ramp with `method=trap`, a 0.5 ps step and rshunt=1e12. core_joined.spice is the
final extraction put through the former merge.

| Netlist | Devices | Capacitors | CPU for 4 ns |
|---|---|---|---|
| extracted, stripes joined | 100 | 884 | 10.9 to 12.7 s |
| extracted, stripes kept | 202 | 1358 | 17.9 to 19.9 s |
| schematic, stripes | 180 | none | 11.8 to 14.3 s |

- Kept stripes cost about 1.6 times the CPU of the joined netlist.
- In the same runs the extracted core ran at 64.35 GHz with the stripes kept and at 63.93 GHz
  with them joined, over the last nanosecond (single runs, no detectors on the primary).

## Lock decisions read where the logic reads them

- Seen: LOCK_OK comes out of the SR latch behind the StrongARM, which holds the previous decision
  and always sits at a rail, so lockdet's check for an undecided output could never fire. It read
  LOCK_OK 1.3 ns after the falling edge, the typical decision time, while the logic samples it on
  the rising edge 2 ns after. A StrongARM that had not resolved would have shown the decision of
  the cycle before.
- Fix: every bench that judges a comparator reads it 20 ps before the logic's rising edge and
  counts the decision only when the StrongARM's latch nodes (LA and LB) have split by 80% of
  VDDD within 1.5 ns of the falling edge, the bound that the logic's timing constraint gives the
  comparators. An unresolved decision counts as wrong in lockdet and as a mismatch in whole. The
  strongarm block bench checks the split 1.5 ns after each falling edge for both comparators.
- Result: in the lockdet runs at the corners (2026-12-21, drawn core extracted, other blocks
  schematic) every decision split, at 0.54 ns at the centre and at most 0.68 ns at any point.
  The strongarm block bench at typical found every judged decision of both comparators split by
  1.20 V at 1.5 ns, and still 2 of 12 lock and 2 of 12 amplitude decisions wrong 1 mV from the
  thresholds, as before.

## Lockdet at the model's edges

- Seen: the points beyond the lock edges came from a table of bisected edges. At fast_hot the
  table held code 8's edges while code 7 is judged, so the upper point lay 0.3 GHz beyond code
  7's edge instead of 1 GHz. The bench failed only when a beyond point captured, so an edge tabled
  too far out passed.
- Fix: lockdet takes the fine code that calibration around the model settles on at 60 GHz and
  that code's capture edges from the supply ramp, from the model's parameter runs at the same
  corner. At a corner it checks them both ways: the point 0.25 GHz inside each edge must capture
  and the point 1 GHz beyond it must not, so a stale edge fails the bench either way. A mismatch
  sample runs the parameter runs with the kit's nominal sections, because the kit draws mismatch
  by instance order and the parameter decks order their instances differently from a trial.
  The operating-point table keeps COARSE and the fine code of the benches that run no model.
- Result (`signoff sim signoff/pucora.toml lockdet --corner C --samples 0`, 2026-12-21):

| Corner | Model's edges at code 7, GHz | Transistors' edges (lockrange), GHz | 0.25 GHz inside | 1 GHz beyond, mV | Centre, mV | Margin, mV |
|---|---|---|---|---|---|---|
| typical | 56.893 to 62.649 | 56.54 to 63.10 | both captured | 3.1 and -8.5 | 124.5 | 121.4 |
| slow_cold | 55.245 to 64.028 | 55.49 to 63.48 | 63.778 GHz not captured | not run | 81.1 | none |
| fast_hot | 58.431 to 63.353 | 58.08 to 63.90 | both captured | 0.3 and -32.3 | 114.2 | 113.9 |

- At slow_cold the model's band is 0.8 GHz wider than the transistors' and its upper edge stands
  0.55 GHz too high, so the bench fails there as a stale edge and `lock_detector` has no figure
  at slow_cold. At typical and fast_hot the model's band is 0.8 and 0.9 GHz narrower. The model
  takes lock from Adler's condition at the free-running amplitude and has no capture time, while
  a trial must lock within 10 ns of injection. That is a likely cause at the upper edge, where the
  pull-in is slowest, and it is not mended.
- In the clean-clone run of `.ci/run` (2026-12-21, commit 3edf8fd) the corners gave the figures
  above, and 15 of the 16 mismatch samples decided right with margins of 61.3 to 141.4 mV. Three
  samples (6, 11, 15) stepped one point further below the lower edge and one (14) above the
  upper edge. Sample 8 captured REF 1, 2 and 3 GHz
  above the model's upper edge (63.649 to 65.649 GHz) with the detector at -0.7 to 2.6 mV,
  LOCK_OK 0 and a common mode of 303 to 317 mV, so the bench reached no uncaptured point and gave
  no figure. With the former table's edge, 0.5 GHz higher, the same sample was judged at
  66.15 GHz. Its lock far above the edge with the detector near zero is not explained.

## Thresholds from another seed set

- Seen: VRL (39 mV) was set midway between the lowest locked centre output and the highest
  output beyond an edge of the very mismatch samples that `lock_detector_mismatch` judges, so its
  margin on those draws held by construction.
- Run (`make thresholds`, seed set 1000, 2026-12-21, drawn core extracted, other blocks
  schematic; the slow_cold and fast_hot lockdet runs of the same day stand for the corners): the
  lockdet trials at typical and in 16 samples of seed set 1000, the corners, and the amplitude
  detector's block bench with the tank quiet at the corners and in 16 samples of the same set.
  `benches/thresholds.py` takes the outputs from the trial notes, so slow_cold, which fails its
  edge check, still gives its centre and the trials it ran.

| Output | Corners | Samples (mean, sigma, range) |
|---|---|---|
| Locked centre, mV | 124.5, 81.1, 114.2 | 115.7, 13.9, 87.1 to 134.9 |
| Beyond an edge, not locked, mV | 3.1, -8.5, 0.3, -32.3 | 1.1, 19.6, -54.4 to 76.9 |
| Amplitude detector running, before injection, mV | 54.3 to 84.1 | 64.8, 8.7, 48.8 to 87.4 |
| Amplitude detector with the tank quiet, mV | 0.0 | -0.1, 1.8, -3.1 to 3.1 |

- VRA: midway between 48.8 and 3.1 mV is 26.0 mV, 4.5 sigma under the running samples' mean and
  14.9 sigma over the quiet ones. VRA is now 26 mV (was 30).
- VRL: the same rule gives 79.0 mV, midway between slow_cold's centre (81.1 mV) and 76.9 mV in
  sample 8 at 63.649 GHz, 1 GHz above the model's edge. That point held its phase from 12 ns on
  (drift under 4 MHz) but its phase ripple of 0.53 rad over the judged span exceeds the
  lock-trial rule's 0.5 rad, so the rule calls it unlocked. Without it the worst unlocked output
  is 35.3 mV (sample 6 at 64.649 GHz, running free at 61.4 GHz), and the rule would give 58.2 mV.
  Around the model of 2026-12-21, 58 mV leaves calibration at 58 GHz with no accepted code at
  typical and moves fast_hot's code at 60 GHz to 6, and 79 mV also moves slow_cold's to 5. We
  keep VRL at 39 mV, which sits 5.5 sigma under the locked samples' mean and 1.9 sigma over the
  unlocked ones. In this draw samples 6 and 8 decide wrong at it (14 of 16 correct).
- Open: the lock detector does not separate a locked centre from every point 1 GHz beyond the
  model's edge under mismatch. Two causes show in this draw. A lock near the upper edge carries a
  phase ripple at REF's period that the lock-trial rule reads as no lock, and a free-running
  sample can hold 35 mV on the detector. Averaging the trial's phase over each REF period, and a
  detector whose offset under a running oscillator is trimmed or sampled twice, are the next steps.

## Phases against the REF pin

- Seen: the model's sampling phase came from the track-and-hold circuit with REF loaded by a
  60 fF stand-in for the injection pair, and I3's phase from a run with the real core on REF, both
  against REF's source EMF. A difference in REF's phase at the pin between the two runs enters the
  predicted held output three times over.
- Fix: both parameter runs take their phase against v(ref) at the IP's pin, and the detector run
  carries the core (oscillator pair off, injection pair on, its primary held at VDD as in the
  injection run) and the lock detector's wire capacitors on REF. A sign check added 100 fF on REF
  in each run at typical. It turned the pin by -20.2 degrees of REF and moved I3's phase by
  -55.4 and the sampling phase by +53.7 degrees against the EMF, but only by +5.3 and -7.1 degrees
  against the pin.
- Result (calibration bench at each corner, 2026-12-21, degrees of the 60 GHz output unless
  marked):

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| REF at the pin against the EMF, injection run and detector run, degrees of REF | -24.5, -24.5 | -24.6, -24.6 | -24.3, -24.3 |
| The same in the former detector run with 60 fF | -26.6 | -26.1 | -27.1 |
| I3 phase plus sampling phase at 60 GHz, before and after | 47.9, 54.0 | 52.5, 60.7 | 43.3, 45.8 |
| G before and after | 0.424, 0.468 | 0.487, 0.474 | 0.311, 0.358 |

- The estimate of 15 to 30 degrees did not hold. Referring both phases to the pin alone moved
  their sum by -6.4, -4.5 and -8.4 degrees, and the real loads with the wires moved it by +12.6,
  +12.7 and +10.9 degrees. The wires carry most of it, because a detector run with the core but no
  wires read -3.2 degrees for the sampling phase against 11.9 with them.
- Calibration kept every decision (58 and 60 GHz locked at typical, 60 GHz at the other corners,
  62 GHz none, 57 cycles). The whole runs at VRA 30 mV gave 2, 1 and 1 mismatches at typical,
  slow_cold and fast_hot, against 1, 2 and 1 before. The clean-clone run at VRA 26 mV gave the
  same decisions. The model's held output at the third cycle of each mismatched code (model of
  that run, stepped as the logic steps it) is 40.3 mV at typical code 2, 43.7 mV at slow_cold
  code 2 and 39.0 mV at fast_hot code 6, within 5 mV of VRL. At typical code 0 was read as
  locked while the output slipped (drift -1.0 GHz over 26 to 34 ns), where the model holds
  22.1 mV.

## Detector window moved for 58 to 62 GHz

- Seen: calibration around the model accepted no code at 62 GHz at typical (see 'Calibration at
  62 GHz accepts no code at typical'). In the model of the clean-clone run of 2026-12-21 the held
  output at 62 GHz was -6.4 to 23.4 mV at codes 6 to 15 with COARSE 4, while 58 GHz cleared VRL at
  codes 4 to 13.
- Cause: the held output clears VRL over a window of about 3.5 GHz that hardly moves with the fine
  code, and at COARSE 4 that window sat 0.5 GHz too low for 62 GHz. With COARSE 3 alone the model
  of that run accepted 58 GHz at codes 9 and 10 only, with 0.5 mV over VRL at the chosen code.
- Fix: COARSE 3 at typical, and the RC phase shift's resistor down from 100 to 86 ohm, which turns
  the sampling phase at 60 GHz by -7.6 degrees of the output. Calibration at typical with COARSE
  3 and the resistor at each value (`signoff sim signoff/pucora.toml calibration --corner
  typical`, 2026-12-21, logic around the model; held output over VRL at the code that calibration
  settles on), and G of the track-and-hold bench at typical (`signoff sim signoff/pucora.toml
  track_hold --corner typical`, schematic; the 100 ohm figure from the clean-clone run at
  3edf8fd):

| Resistor | G, detector run | G, track_hold | Sampling phase at 60 GHz | 58 GHz: codes accepted, margin | 62 GHz: codes accepted, margin |
|---|---|---|---|---|---|
| 120 ohm | 0.481 | not run | 18.4 degrees | none | 10, +27.6 mV |
| 100 ohm | 0.468 | 0.420 | 11.9 degrees | 2, +0.5 mV | 9, +21.9 mV |
| 86 ohm (shipped) | 0.451 | 0.404 | 4.3 degrees | 3, +3.1 mV | 8, +12.6 mV |
| 79 ohm | 0.441 | 0.396 | -0.3 degrees | 4, +3.8 mV | 7, +9.1 mV |
| 74 ohm | 0.433 | not run | -4.6 degrees | 4, +3.7 mV | 5, +5.7 mV |

- G falls with the resistor, so the margin at 58 GHz stops growing under 86 ohm, and at 79 ohm
  the track-and-hold gain falls under its 0.4 at typical. With 79 ohm, 60 GHz accepted every
  code at every corner (margins at the chosen code of 65.7, 49.5 and 41.9 mV at typical,
  slow_cold and fast_hot). The figures come from the model. The transistors were not run at 58
  and 62 GHz.
- The 86 ohm rows were run once with a 0.4 um salicide block, under the kit's 0.5 um minimum, and
  again as shipped with 0.5 um and 2.3 um width. They gave the same figures to 0.1 mV.
- The track_hold bench's residue of a detector step at the decision fell at slow_cold from 7.0% to
  3.1% (0.1% at typical, 0.7% at fast_hot), under the 5% that the dwell allows. The bench steps
  the drive at one phase and divides by the held step at that phase, and the turned sampling
  phase makes that step larger. The detector's own time constant did not change, so the part
  left the open list through the phase, not through a faster detector.
- In the clean-clone run of `.ci/run` (2026-12-21, commit e26c241) the calibration rows were met
  at 58, 60 and 62 GHz with the figures above, the lock range at typical was 6.55 GHz (57.07 to
  63.63 GHz at code 7) with a model error of 13.7%, and the swing 518 mVpp.

## Whole runs chosen by the model's margin

- Seen: the whole bench took the lowest output frequency and START at which the model expected
  the first code rejected and the third accepted. That rule puts one of the run's codes at the
  edge of the model's decision, and in the clean-clone run of 2026-12-21 every mismatched code
  held within 5 mV of VRL in the model (see 'Phases against the REF pin'), or slipped just
  beyond its edge.
- Fix: the bench now scores every run of the grid (57 to 63 GHz in 0.25 GHz steps, every START)
  by its worst code. A code scores the smaller of its held output's distance from VRL in units of
  17 mV, and REF's distance from its nearest capture edge in units of 0.55 GHz. Those are the
  model's largest errors at the corners against the transistors in the clean-clone run at
  3edf8fd: the locked centre output of lockdet (110.7 against 124.5 mV at typical, 91.0 against
  81.1 mV at slow_cold, 97.0 against 114.2 mV at fast_hot) and the capture edges at code 7. In
  the run at e26c241 the centre gaps were 13.3, -2.4 and 13.8 mV (model 108.2, 89.9 and
  92.9 mV), and the edge gaps up to 0.45, 0.45 and 0.65 GHz, the largest at fast_hot's upper
  edge (model 63.41 GHz, transistors 64.06 GHz). The constants were not moved, so that the
  chosen runs stay those of that run. The run must still end on an accepted
  code, so that the run ends locked, and not expect one decision for all three codes. The model's
  sweep now returns the held output behind each decision for this.
- Result (`signoff sim signoff/pucora.toml whole --corner C`, 2026-12-21, drawn core extracted,
  other blocks schematic, COARSE 3 at typical):

| Corner | RC shift | Run | Model's held output, mV | Score | Decisions, model | Decisions, transistors |
|---|---|---|---|---|---|---|
| typical | 79 ohm | 58.75 GHz, START 0 | 18.0, 34.2, 48.0 | 0.28 | 0, 0, 1 | 0, 0, 1 |
| slow_cold | 79 ohm | 58.0 GHz, START 0 | 30.5, 42.6, 52.0 | 0.21 | 0, 1, 1 | 0, 1, 1 |
| fast_hot | 79 ohm | 59.75 GHz, START 0 | 34.4, 47.4, 57.7 | 0.27 | 0, 1, 1 | 1, 1, 1 |
| typical | 86 ohm | 61.25 GHz, START 2 | 30.8, 47.0, 60.0 | 0.36 | 0, 1, 1 | 0, 0, 1 |
| slow_cold | 86 ohm | 61.0 GHz, START 2 | 34.2, 43.3, 51.9 | 0.26 | 0, 1, 1 | 0, 0, 1 |
| fast_hot | 86 ohm | 59.5 GHz, START 2 | 33.5, 43.8, 51.3 | 0.28 | 0, 1, 1 | 0, 1, 1 |

- The clean-clone run of `.ci/run` (2026-12-21, commit e26c241) chose the same runs at 86 ohm and
  gave the same decisions.
- Every run ended locked and every latch split within 1.0 ns. No run of the grid scores over 0.4
  at any corner: the held output moves by about 10 mV a fine code, so a run whose decisions
  change holds one code within 4 to 9 mV of VRL, well inside the model's 17 mV error. The count
  of mismatches is therefore down to chance at the marked code, and `whole_decisions` stays open.
- Two of the three mismatches since this change read 0 at the middle code, just after a
  rejected one, where the model expected a lock. The third read 1 at a first code that the model
  held 4.6 mV under VRL. The model has no capture time, and near an edge
  the pull-in can take much of the 12 ns dwell. That has not been run alone.
- A zero count would need a model whose held output is right to about 5 mV, or a detector whose
  output steps by more than the model's error from one fine code to the next.

## Free-running beat charged the detector in a mismatch sample

- Seen (clean-clone run of `.ci/run`, 2026-12-21, commit e26c241): mismatch sample 2 read
  LOCK_OK 1 at 64.176 GHz, 1 GHz above the nominal model's upper edge, with 59.4 mV held, while
  the output ran at 61.4 GHz after injection and did not lock.
- Cause: before injection the sample ran free at 64.26 GHz, 83 MHz from three times REF. The
  low-pass passes a beat that slow, so the held output stood at 101 mV when INJ_EN rose. Injection
  pulled the oscillator down to 61.4 GHz, where the beat is averaged, but the output had decayed
  only to 59.4 mV at the decision 10 ns later (mean over 2 ns: 101.5, 89.6, 77.9, 68.1 and
  59.4 mV from 10 ns on). With COARSE 3 the nominal free-running frequency at typical (64.10 GHz)
  lies 0.9 GHz above the model's upper edge, close to the point that lockdet judges there.
- The nominal part does the same. A detscan at typical, COARSE 3, code 7 from 56 to 64.5 GHz in
  0.5 GHz steps (`DETSCAN_POINTS=7:56,...,7:64.5 DETSCAN_JOBS=7 signoff sim signoff/pucora.toml
  detscan --corner typical`, 2026-12-21, 43.2 CPU minutes) read 86.1 mV with LOCK_OK 1 at
  64.0 GHz, where it did not lock, 0.1 GHz under the free-running 64.10 GHz. It captured from
  57.5 to 63.5 GHz and read over VRL from 58.5 to 61.5 GHz. lockdet's point above the edge lies
  at 64.176 GHz, where the nominal part read 8.6 mV, so the row does not see this.
- Why it lasts: the track-and-hold switches conduct only in a narrow window at the clock peak,
  so the hold nodes and the low-pass move with a time constant near 10 ns in these trials, not
  the low-pass's own 0.8 ns. In mismatch sample 1 of the clean-clone run at 875bc0f (with the
  retrimmed replica) the part ran free 133 MHz under three times REF at 64.233 GHz, the hold
  nodes stood at 187 mV when INJ_EN rose, and both they and the output fell to 67 mV by 20 ns
  (ngspice run of that sample's deck with the hold nodes, VGTH and VCT2 saved, 2026-12-24).
- Fix: a switch in the lock detector shorts LDP to LDN while INJ_EN is low (`lock_detector`,
  RESET), so the first decision after injection starts from zero. The hold nodes are left alone,
  so the sampling switches put no load on the secondary while the oscillator runs free. The same
  sample's deck with the reset (a copy of the sign-off's sample 1 cells with the new detector,
  seed 1, 2026-12-24; the added devices shift the later mismatch draws) read 136.1 mV at the
  centre, -31.2 mV locked at 63.233 GHz and -6.8 mV at 64.233 GHz, where it had read 75.8 mV.
  The model already took the held output to start from its offset at injection. `make detscan`
  at 07f0491 (2026-12-24, typical, code 7) read -12.7 mV at 64.0 GHz, where it did not lock,
  against 41.6 mV with the same retrim before the reset.

## Swing under 300 mVpp with slow transistors at 85 C

- Seen (`make swing`, 2026-12-22, extracted core, schematic blocks, one lock trial at 60 GHz at
  the corner's COARSE and fine code 7, with the former VBE reference): the locked swing was
  193 mVpp at ss_hot (ss, 1.14 V, 85 C) and 245 mVpp at ss_hot_high (ss, 1.26 V, 85 C), against
  300 mVpp. The own row `swing_slow_hot` (`lockrange` at slow_cold's process, supply and trim at
  85 C) had no figure: its parameter runs stopped because the amplitude detector did not pass
  VRA within 8 ns (`signoff sim signoff/pucora.toml lockrange --corner slow_cold --at temp=85`,
  2026-12-22).
- Cause: VBOSC was a VBE at 0.1 mA an emitter plus 200 uA in a 760 ohm rppd. The pair idles at
  about 0.375 mA an emitter, so its tail was that drop less a VBE difference that grows with
  temperature, and the 200 uA came from PMOS units with 0.2 V across them at 1.14 V, so it fell
  with the supply. With the collectors held at VDD the pair idled at 2.36 mA at ss_hot against
  3.00 mA at typical (DC run), and there it barely cleared the tank's loss: the trial's tail
  averaged 2.29 mA free running and 2.35 mA locked, with no base pumping.
- Fix: VBOSC now comes from a replica of one pair emitter (`bias`, OSCILLATOR TAIL REPLICA). XQO
  runs at the pair's idle density, with the tail resistor at an eighth of its width and four
  stripes of the pair's base feed, so the tail idles at eight times the replica current. The
  replica's PMOS mirror has its input held at the outputs' drain level, and a PMOS from NR with
  its gate at VSS takes a current that falls with temperature and with slow PMOS, so the idle
  tail rises by 11% from 27 to 85 C and loses 4% with slow devices, against 9% before (DC runs
  with the collectors at VDD). The clock buffer
  keeps the VBE reference on a node of its own, VBBUF, so the lock detector's clock is as
  before.
- The pair's locked current at typical sets the lock band there, and calibration at 58 and
  62 GHz has little margin on it, so the replica was trimmed to within 4% of the former
  reference's locked current at typical (3.74 against 3.60 mA) rather than to its idle current. A stiff VBOSC let base pumping add 8% at
  typical. The 860 ohm between the replica and VBOSC restores the droop that the former
  reference's 0.9 kohm source gave.
- Recorded attempts, each judged by the lock trial that `make swing` runs (the first in a scratch
  copy of it) and by `signoff sim ... calibration --corner typical`, 2026-12-22, in copies of the
  project with that bias:
  1. The replica from a plain mirror of ten 8u/0.5u units (500 uA): every crossing over
     300 mVpp (353 at ss_hot), but the typical tail rose 23%. The transistors' lower capture edge
     at code 7 rose from 57.07 to about 58.54 GHz and calibration at 58 GHz accepted no code.
  2. The mirror's input held at VCT2 plus a PMOS VSG, with a 5.2 kohm rppd from NR to VSS:
     typical unchanged (515 mVpp), but 264 mVpp at ss_hot_high, and the oscillator started slowly
     (127 mVpp free running at 10 ns at ss_hot). That input ran in deep triode, which made the
     current fall with the supply.
  3. As 2 with eleven units and a 1 pF start capacitor: 296 mVpp at ss_hot_high, the typical
     swing 8% up, and calibration at 62 GHz lost its code.
  4. The shipped replica above, first with a 100 ohm feed: 346 mVpp at ss_hot, but the typical
     locked tail 3.88 mA against 3.60 mA, and calibration at 58 GHz lost its code. The 860 ohm
     feed gave the figures below.
- The model's driven runs of the pair now reach 1.2 V, because the free-running primary
  amplitude at fast_hot passed their former top of 0.8 V.
- Calibration around the model now settles on fine code 6 at fast_hot, so that is the corner's
  operating point.
- `make swing` with the VBE reference and with the replica (2026-12-22; fine code 7 everywhere
  before, 6 with fast transistors after):

| Corner | Swing before, mVpp | Swing after, mVpp | Tail locked before, after, mA | Tail free running before, after, mA |
|---|---|---|---|---|
| typical | 515 | 534 | 3.60, 3.74 | 4.19, 4.42 |
| slow_cold | 416 | 433 | 2.91, 3.04 | 3.26, 3.43 |
| fast_hot | 557 | 649 | 4.14, 4.67 | 4.83, 5.38 |
| tt_cold_low | 539 | 520 | 3.49, 3.35 | 4.14, 3.90 |
| tt_cold_high | 670 | 580 | 4.39, 3.72 | 5.89, 4.82 |
| tt_hot_low | 330 | 461 | 2.85, 3.73 | 3.00, 4.14 |
| tt_hot_high | 416 | 507 | 3.42, 4.04 | 3.84, 4.70 |
| ss_cold_high | 518 | 470 | 3.68, 3.32 | 4.53, 4.09 |
| ss_hot | 193 | 315 | 2.35, 3.27 | 2.29, 3.50 |
| ss_hot_high | 245 | 342 | 2.79, 3.50 | 2.96, 3.94 |
| ff_cold_low | 655 | 627 | 4.19, 3.78 | 5.30, 4.19 |
| ff_cold_high | 801 | 713 | 5.25, 4.28 | 7.95, 5.32 |
| ff_hot_low | 449 | 575 | 3.44, 4.23 | 3.77, 4.66 |

## Lock judged by single crossings

- Seen: the lock-trial rule bounded the phase of single output crossings against three times REF
  to 0.5 rad peak to peak over the 4 ns before the judgement. At typical, code 7, trials run on to
  40 ns at 56.73, 56.93, 63.90 and 64.19 GHz held the mean phase of each 4 ns window within
  0.01 cycle from 20 to 40 ns, while their single crossings spread over most of a cycle, and the
  rule called them unlocked. They looked like locks with jitter, which would put the
  transistors' band near 7.5 GHz and the model's 5.2 GHz more than 20% short of it.
- Cause: they are not locks. The output's spectrum over 20 to 40 ns of the same runs (a design
  run of `harness.injected` to 40 ns at typical, 2026-12-23, outside the project's benches,
  drawn core extracted, other blocks schematic)
  holds the oscillator's own mode beside the forced carrier. The injection pair's load pulls that
  mode from 64.1 GHz down to about 60.3 GHz, and near the edges it grows back:

| REF output frequency, GHz | 56.53 | 56.73 | 56.93 | 63.90 | 64.19 | 64.39 |
|---|---|---|---|---|---|---|
| Carrier, mV | 74 | 81 | 89 | 104 | 94 | 88 |
| Own mode, GHz and mV | 60.15, 108 | 60.15, 110 | 60.15, 90 | 60.55, 76 | 60.55, 93 | 60.50, 115 |

  The carrier's mean phase holds because the mode beats against it and averages out. Closer in,
  in 20 ns lock trials judged over 16 to 20 ns (the same kind of design run), the mode stood at 90 mV beside a 102 mV carrier at
  57.0 GHz and at 47 mV beside 114 mV at 57.2 GHz, and at 13 mV or less at 57.4, 63.0, 63.2 and
  63.4 GHz. The lock detector samples a steady output only where the mode has died away.
- Fix: `measure.lock_state` judges the mean phase of four 1 ns spans of whole REF periods (drift
  under 10 MHz, wander under 0.5 rad, each span's mean unit phasor at least 0.5 long, frequency
  within 1%), so that jitter and a pattern that repeats with REF no longer count, and the largest
  other tone within 10 GHz of the carrier, which must stay under a quarter of it. A second tone of
  a quarter moves single crossings by 0.25 rad either way, the bound that the former rule set on
  the crossings themselves.
- Result (`signoff sim signoff/pucora.toml lockrange --corner typical`, 2026-12-23, drawn core
  extracted, other blocks schematic): captured from 57.22 to 63.52 GHz, 6.30 GHz, against 57.32
  to 63.32 GHz under the former rule. The model's 5.20 GHz is 17.5% short of it, within the
  specification's 20%. The clean-clone run of `.ci/run` at commit 8015901 gave the same band at
  typical, 55.63 to 63.79 GHz at slow_cold (model 8.6% short) and 58.77 to 62.92 GHz at fast_hot
  (model 14.5% short), and every other row as before.
- Model, tried and not adopted: lock possible where a forced steady state exists and is stable,
  judged from the eigenvalues of the tank's state equations on phasors, with the amplitude free.
  For a pair whose current does not change with amplitude this is Adler's condition; with the
  measured pair it gave 57.34 to 63.16 GHz at typical, 5.82 GHz, 7.6% short. With slow
  transistors at 85 C and 1.14 V, though, the model's pair has a small-signal gain only 1.25 to
  1.34 times its loss without injection, and the injection pair's 1.70 mS load takes it under
  the loss, so the model's forced state is stable at every frequency from 40 to 80 GHz and the
  band has no edge, while the transistors keep running free there. The model keeps Adler's
  condition at the free-running amplitude.

## Calibration at 58 GHz accepted one code after the replica bias

- Seen: the whole circuit with its logic, calibrating itself from power-up at typical with REF at
  58 GHz out and START 0 (the `calibrated_58` run of `benches/startup.py`, 268 ns, drawn core
  extracted, other blocks schematic, 2026-12-23, with the replica as trimmed before this change), read LOCK_OK 1 at
  code 12 alone (40.8 mV held). Codes 9 to 11 held 37.3 to 38.7 mV, under VRL's 39 mV, codes 2
  to 4 held -32.0 to -11.9 mV. CAL_DONE rose at 230.1 ns with CAL_LOCKED high on code 12, and over
  the last 4 ns the output carried a second tone at 61.18 GHz of 0.65 of the carrier (envelope
  ripple 127%). That run's file held 40 rows whose instants printed alike where the logic's edges
  cut the step, so its figures were read with those rows dropped; the bench now writes the step's
  grid (`linearize`).
- Cause: at 58 GHz the held output rises with the fine code up to the lower capture edge, so the
  best codes are those where 58 GHz sits at the edge. There the swing falls (250 to 280 mVpp
  against 512 mVpp at 60 GHz at code 7), and an output that slips just beyond the edge reads as
  much as a locked one (38.9 mV unlocked at code 13, 39.7 mV locked at code 12, in the
  first attempt below). The replica's locked tail at typical, 4% over the VBE reference's, turned
  the locked phase at 58 GHz by about 9 degrees: at code 10 the held output fell from 41.3 to
  35.5 mV with the swing unchanged (276 and 277 mVpp).
- Attempts, each judged by lock trials from the supply ramp at typical (`DETSCAN_POINTS=...
  signoff sim build/cal.toml detscan --corner typical`, 2026-12-23, in copies of the project;
  held output in mV at the codes named):

| Attempt | Locked tail at typical, mA | 58 GHz | 62 GHz | Slow transistors at 85 C, 1.14 V, code 7, mVpp |
|---|---|---|---|---|
| former replica trim | 3.74 | 35.5, 35.8 (codes 10, 11), 39.1 and 33.8 not captured (12, 13) | -8.9, 42.5, 56.1, 57.6 (5, 8, 11, 14) | 315 |
| 1. fourteen mirror units, XMP15 16.5u | 3.59 | 41.3, 40.8, 39.7 (10 to 12), 38.9 not captured (13) | 2.7, 44.0, 55.1, 55.9 | 310 |
| 2. replica resistor 12% longer | | 20.7, 28.1 (8, 10), 34.1 not captured (12) | not run | not run |
| 3. as 1, RC phase shift 79 ohm | | 41.1, 43.4, 41.3 (8, 10, 12) | 39.3, 51.5, 53.2 (8, 11, 14) | not run |
| 4. as 1, clock tuning capacitors -2% | | 41.6, 41.3 (9, 11) | 47.4, 54.8 (9, 13) | not run |
| 5. as 1, clock tuning capacitors +2% | | 39.5, 40.1 (9, 11) | 51.1, 57.0 (9, 13) | not run |
| 6. former replica trim, XRFO 1.5 kohm | 3.64 | not run | not run | 292 |
| 7. former replica trim, XRFO 2.2 kohm | 3.53 | not run | not run | 270 |
| 8. as 1, XMP15 17.5u, XRFO 430 ohm | 3.59 | 41.3, 40.8, 39.7 (10 to 12) | 43.8, 56.0 (8, 14) | 321 |

  The swing column is `make swing`'s trial at 60 GHz (in scratch copies for 6 and 7). The RC
  phase shift at 79 ohm costs the track-and-hold gain its 0.4 at typical (see 'Detector window
  moved for 58 to 62 GHz'). The droop across XRFO takes twice the share of the locked tail with
  slow transistors at 85 C that it takes at typical (attempts 6 and 7), so halving it and trimming
  the replica back holds typical and gives the weak corner 2% over the former bias.
- Attempt 8 ships, with the lock detector shorted until injection and VRL at 30 mV. The locked
  tail at typical is back at 3.6 mA, and slow transistors at 85 C keep 3.31 mA locked (3.27 mA
  before). It was first held back: in its first clean-clone run of `.ci/run` (2026-12-23, commit
  c955d05) lockdet stopped on its own checks of the model's edges (next entry), and in the
  second (commit 875bc0f, stopped after 95 minutes for its length) mismatch sample 1 did not lock
  at 64.233 GHz, 1 GHz over the model's upper edge, yet held 75.8 mV and read LOCK_OK 1, so
  `lock_detector_mismatch` failed. That charge was left by the free-running beat before
  injection, which the detector's reset now clears (see 'Free-running beat charged the detector
  in a mismatch sample').
- Design runs of attempt 8 (the `calibrated_58` run and the same run at 62 GHz, `signoff sim build/cal.toml cal
  --corner typical` in a scratch copy of the project with attempt 8, 2026-12-23, drawn core extracted,
  other blocks schematic): at 58 GHz codes 8 to 13 read LOCK_OK 1 (40.8 to 44.3 mV held) and
  calibration chose code 10, with CAL_DONE at 230.1 ns and the output locked, its largest other
  tone 0.016 of the carrier. The envelope ripple over the last 5 ns is 14.3% peak to peak, most of
  it a pattern that repeats with REF (141.7, 133.9 and 135.2 mV on the three cycles of a REF
  period). At 62 GHz eight codes read LOCK_OK 1 and calibration chose code 11, locked, other tone
  0.006, ripple 7.4%. Calibration around the model at typical chose codes 9, 7 and 11 at 58, 60
  and 62 GHz, at slow_cold code 7 and at fast_hot code 7 (6 before), so fast_hot's operating
  point is now code 7. `make swing` reads 321 to 626 mVpp over every crossing (datasheet); with
  slow transistors at 85 C and 1.14 V and fine code 10 the same trial reads 299.7 mVpp, against
  293.1 mVpp with the former trim. The free-running tail at fast_hot is 5.44 mA, under the
  5.5 mA that the drawn wires are sized for.
- The `calibrated_58` run with attempt 8 (`signoff sim signoff/pucora.toml startup --corner
  typical`, 2026-12-23, drawn core extracted, other blocks schematic): at 58 GHz codes 8 to 13
  held 40.8, 43.7, 44.3, 43.4, 41.9 and 40.9 mV and read LOCK_OK 1, codes 7 and 14 held 35.8 and
  33.6 mV. Calibration ended on code 10 with CAL_DONE at 230.1 ns and CAL_LOCKED high, the output
  locked with its largest other tone at 0.016 of the carrier; the row read 1.
- At VRL's former 39 mV the window at 58 GHz cleared it by only 1.8 to 5.3 mV, and the lock
  comparator's untrimmed offset (block bench driven from the detector's source, `make offsets`,
  16 samples of the sign-off's seed set, schematic, sigma 4.87 mV, -9.25 to +9.25 mV) left two
  samples with no accepted code and CAL_LOCKED low. VRL now sits at 30 mV (see 'VRL between the
  outputs beyond an edge and the window at 58 GHz').

## Lockdet's checks of the model's edges failed where no row did

- Seen: with the replica retrim (attempt 8 above), lockdet stopped at slow_cold because 0.25 GHz
  inside the model's lower edge (54.34 GHz) did not capture, the transistors' edge lying at
  54.89 GHz, and in mismatch sample 10, which still locked 3 GHz above the model's upper edge,
  where the bench gave up (clean-clone run of `.ci/run`, 2026-12-23). The row asks for the output
  1 GHz beyond the lock edge, the transistors' own edge at that corner or in that sample; the
  model's accuracy is a row at typical alone.
- Cause: the bench judged at the model's edges plus 1 GHz and failed on a stale model edge,
  instead of finding the transistors' edges.
- Fix: at each corner, from each of the model's edges a 1 GHz window moves out while its outer
  end still locks and in while its inner end does not (at most eight moves,
  `measure.bracket_edge`). The judged point is the window's outer end, the first point that does
  not lock beside one that does, so it lies at most 1 GHz beyond the transistors' edge and never
  further. A mismatch sample steps out 1 GHz at a time from 1 GHz beyond the nominal model's edge
  until a trial does not lock, now up to nine trials a side, and is judged there.
- Not done: the window in every sample as well. A clean-clone run of `.ci/run` with it
  (2026-12-23, commit 875bc0f, stopped after 95 minutes with four samples not yet started) spent
  19.5 to 24.3 CPU minutes on each finished sample against about 14 before; its finished runs
  and the others at their former cost come to some 925 CPU minutes, 116 minutes on eight cores
  against CI's 120. A sample's judged point therefore lies within 1 GHz of its own edge only
  where its lock reaches past the first point; where its edge lies inside the model's, the point
  lies up to 1 GHz further out (sample 1 of that run: 57.504 GHz did not lock, 58.504 GHz did).
  In the same run sample 1 decided locked at 64.233 GHz, unlocked (previous entry), a point that
  both ways of judging share.
- Result (`signoff sim signoff/pucora.toml lockdet --corner typical,slow_cold,fast_hot --samples
  0`, 2026-12-23, attempt 8, drawn core extracted, other blocks schematic):

| Corner | Model's edges, GHz | Last locked, first unlocked below, GHz | Last locked, first unlocked above, GHz | Centre, below, above, mV | Margin, mV |
|---|---|---|---|---|---|
| typical | 57.504 to 63.233 | 57.504, 56.504 | 63.233, 64.233 | 122.5, 6.0, 4.6 | 116.5 |
| slow_cold | 54.340 to 64.928 | 55.340, 54.340 | 64.928, 65.928 | 93.1, 9.1, 0.9 | 84.0 |
| fast_hot | 58.932 to 62.949 | 58.932, 57.932 | 62.949, 63.949 | 113.4, 5.5, -25.5 | 107.9 |

  Every decision was right and split within 0.66 ns. Mismatch sample 10 (the same bench with
  seed 10 outside signoff, windows in both directions) locked from 55.50 to 66.23 GHz and not at
  54.50 or 67.23 GHz, against the nominal part's 57.50 to 63.23 GHz, with LOCK_OK 0 at every
  point but the centre; its margin was 112.2 mV.

- With the replica's former trim (clean-clone run of `.ci/run`, 2026-12-23, commit ba517ac) both
  model edges locked at each corner and the points 1 GHz beyond them did not, so the judged points
  and margins (117.2, 82.8 and 115.6 mV) were those of the former bench. With the retrim and the
  detector's reset (clean-clone run at 07f0491) the window moved in once at slow_cold's lower edge
  and the margins were 116.2, 82.6 and 107.9 mV.

## Lock-range search at 85 C ran out of window moves

- Seen: `swing_slow_hot` (`lockrange` with slow_cold's process, supply and trim at 85 C) had no
  figure. With the window moving by its 0.4 GHz eight times, the transistors still captured at
  55.53 GHz, 3.6 GHz under the model's lower edge (clean-clone run of `.ci/run` at 8015901). That
  run came after every other run of the sign-off and set the CI run's length (32 minutes alone).
- Cause: there the model's oscillator barely clears the tank's loss and its band is 2.4 GHz
  wide, while the transistors' weak pair lets the injection hold the output over some 10 GHz
  (see 'Lock judged by single crossings').
- Fix: `lockrange --wide` doubles the window at each move, and the row runs in its own
  configuration, `signoff/crossings.toml`, whose corner is that crossing (ss_hot), beside the
  whole circuit's from the start of CI. The locked corners keep the fixed window, so their
  bisection grid stays.
- Result (`signoff sim signoff/crossings.toml lockrange --corner ss_hot`, 2026-12-23, attempt 8 of
  the entry above, drawn core extracted, other blocks schematic, 25 trials, 71.5 CPU minutes): at fine
  code 9 the output holds lock from 49.88 to 66.08 GHz, 16.2 GHz against the model's 2.2 GHz
  (59.43 to 61.63 GHz). The band's centre is 57.98 GHz, where the swing is 223, 241 and 258 mVpp
  at the centre less 250 MHz, the centre and plus 250 MHz, so the row has a figure and misses its
  300 mVpp (pending). At 60 GHz the same crossing swings 321 mVpp at code 7. Far from the
  oscillator's own band the weak pair no longer competes with the injection, so the output follows
  REF, smaller the further it is from the tank's resonance.

## VRL between the outputs beyond an edge and the window at 58 GHz

- Seen: with the replica retrimmed (attempt 8 of 'Calibration at 58 GHz accepted one code after
  the replica bias') calibration at 58 GHz at typical accepted codes 8 to 13, held at 40.8 to
  44.3 mV, only 1.8 to 5.3 mV over VRL's 39 mV. The lock comparator's untrimmed offset spans
  -9.25 to +9.25 mV (sigma 4.87 mV) over 16 samples of its block bench, and two of them left
  calibration there with no accepted code (`make offsets`, 2026-12-23).
- Cause: 39 mV was kept when the outputs beyond an edge reached 77 mV through the charge that the
  free-running beat left in the detector. Since the detector is shorted until injection, those
  outputs stay far lower, and VRL sat nearer the window at 58 GHz than it needs to.
- Fix: VRL at 30 mV, about midway between the highest output 1 GHz or less beyond an edge and
  the top of the window at 58 GHz. Runs with the retrim and the reset (2026-12-24, in scratch
  copies of the project, drawn core extracted, other blocks schematic unless named):
  - lockdet at VRL 39 mV (`signoff sim signoff/pucora.toml lockdet`): margins 116.2, 82.6 and
    107.9 mV at typical, slow_cold and fast_hot; outputs at the judged points beyond the edges
    from -25.8 to 9.1 mV at the corners and from -17.2 to 15.5 mV in the 16 samples, whose
    centres read 60.1 to 147.6 mV. Every sample decided right.
  - The `calibrated_58` run at VRL 39 mV (`signoff sim signoff/pucora.toml startup --corner
    typical`): codes 6 to 15 held 28.1, 35.8, 40.8, 43.7, 44.3, 43.4, 41.9, 40.9, 33.6 and
    29.3 mV; calibration ended on code 10, locked, its largest other tone 0.016 of the carrier.
    At 30 mV the same outputs give codes 7 to 14 and again code 10.
  - Calibration around the model at VRL 30 mV (`signoff sim signoff/pucora.toml calibration`):
    code 7 at 60 GHz at every corner, as the operating points, and codes 8 and 11 at 58 and
    62 GHz at typical.
  - The strongarm block bench at 30 mV (`signoff sim signoff/pucora.toml strongarm_block
    --corner typical`, schematic): 2 of 12 lock decisions wrong 1 mV either side, as at 39 mV.
- Result (clean-clone run of `.ci/run`, 2026-12-24, commit 07f0491, VRL 30 mV): `calibrated_58`
  met; codes 7 to 14 read LOCK_OK 1 (33.6 to 44.3 mV held) and calibration ended on code 10 with
  CAL_DONE at 230.1 ns, CAL_LOCKED high and the output locked, its largest other tone 0.016 of the
  carrier. lockdet's margins were 116.2, 82.6 and 107.9 mV and all 16 samples decided right
  (57.1 to 144.8 mV). Calibration around the model chose codes 8, 7 and 11 at 58, 60 and 62 GHz
  at typical and code 7 at 60 GHz at slow_cold and fast_hot. The whole runs, chosen anew by the
  model's margin against VRL, read 1, 2 and 0 decisions unlike the model's (1, 0 and 1 at 39 mV
  before the retrim; still pending).
- The lock comparator's untrimmed offset at VRL 30 mV (`make offsets` bench, 16 samples of its
  block bench, schematic, 2026-12-24: -9.25 to +8.75 mV, sigma 4.79 mV), carried through the
  logic's rule (`benches/offsets.py`) on the held outputs of the `calibrated_58` run above: every
  sample accepts six to ten codes and ends with CAL_LOCKED high, on code 10 in 13 samples and on
  code 11 in three. Whether those codes lock cleanly is not judged there; code 11 held 43.4 mV
  and read LOCK_OK 1 in the run.
