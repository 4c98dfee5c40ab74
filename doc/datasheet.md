# pucora datasheet

pucora is a 60 GHz local-oscillator core for the receiver of a contactless vital-sign radar on IHP
SG13G2. It is an oscillator that locks to the third harmonic of a 20 GHz reference
(subharmonic injection locking). The tank is a pair of magnetically coupled LC resonators
(primary 100.8 pH, secondary 151.2 pH, k = 0.12, coil Q 12 at 60 GHz). A coupled tank holds its
impedance phase near zero over a wider band than one resonator, so the lock range is several
times that of a single tank with the same injection.

A cross-coupled npn13G2 pair drives the primary. An npn13G2 differential pair, switched hard by
REF, injects its third-harmonic collector current into the primary. The primary carries a 3-bit
coarse bank (COARSE), and the secondary carries the 4-bit fine bank (FINE) and the outputs. An
emitter-follower amplitude detector on the primary and a sampling lock detector on the outputs
are read by two StrongARM comparators, whose decisions (AMP_OK, LOCK_OK) let the calibration
logic choose the fine code at power-up. No 60 GHz divider or counter is needed.

The pair's tail current is set from IBIAS through a replica of one pair emitter at an eighth of
its current, which rises with temperature and falls with slow PMOS. In the lock trials of
`make swing` below, the locked tail is 3.59 mA at typical, 3.70 mA at 85 C and 1.14 V with
typical transistors, and 3.31 mA with slow transistors at 85 C and 1.14 V, so the oscillator
keeps its swing where the pair's gain per mA is lowest.

![Core layout](core_layout.png)

The core (oscillator pair, injection pair and fine bank, 7197 um2) is drawn. Its VSS pin is a
5 um strap on Metal1 to Metal5 under the fine bank, and the secondary (SECP, SECN) is fed at the
fine bank's centroid. The coils and the
other blocks are placed by the integrator and are described here as the schematics that were
simulated.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Analog supply and ground |
| VDDD | supply | Comparators, bank drivers and logic |
| REF | in | 20 GHz sine, 450 mVpp EMF behind 50 ohm, not terminated on chip |
| OUTP, OUTN | out | 60 GHz LO, for a mixer LO port of about 20 fF with 25 ohm a side |
| IBIAS | in | 50 uA into the pin |
| COARSE2..0 | in | Coarse trim, set once per part at test |
| CAL_CLK | in | 250 MHz calibration clock |
| VRA_P, VRA_N | in | Amplitude threshold, 26 mV differential around 0.3 V |
| VRL_P, VRL_N | in | Lock threshold, 30 mV differential around 0.3 V |
| AMP_OK, LOCK_OK | out | Comparator decisions, made within 1.5 ns of the falling edge of CAL_CLK and held until the next one |
| RST_N | in | Calibration reset, active low |
| START3..0 | in | First fine code of the calibration sweep |
| INJ_EN | out | Injection enable from the logic |
| FINE3..0 | out | Fine code from the logic, to the fine bank drivers |
| CAL_DONE, CAL_LOCKED | out | Calibration finished, and the chosen code's own lock decision |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDD | 1.14 | 1.2 | 1.26 | V |
| Temperature | -20 | 27 | 85 | C |
| REF frequency (third harmonic in the lock band) | | 20 | | GHz |
| REF amplitude, EMF behind 50 ohm | | 450 | | mVpp |
| CAL_CLK | | 250 | | MHz |
| IBIAS | | 50 | | uA |

The corners simulated are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -20 C, worst-case
resistors, capacitors and HBTs) and fast_hot (ff, 1.26 V, 85 C, best-case passives).

## Trim and thresholds

- COARSE moves the whole band by about 0.5 GHz a step and is a per-part trim of the process
  spread, chosen at test so that 60 GHz sits inside the lock detector's window at the middle fine
  codes. The simulated parts use COARSE 0 at slow_cold, 3 at typical and 7 at fast_hot, so a
  part faster than fast_hot has no coarse step left. At typical, COARSE 3 with the RC phase
  shift's 86 ohm spans the detector's window over 58 to 62 GHz (model).
- The fine bank moves the upper capture edge by about 2 GHz from code 0 to code 8 and little
  after, and moves the lower edge by under 1.5 GHz (model).
- VRA (26 mV) lies midway between the lowest amplitude-detector output of a running oscillator
  (48.8 mV) and the highest with the tank quiet (3.1 mV), over the three corners and 16 mismatch
  samples of a seed set other than the sign-off's (`make thresholds`, seed set 1000,
  2026-12-21, extracted core and schematic blocks for lockdet, the amplitude detector's
  schematic block bench for the quiet outputs, with COARSE 4 at typical and the phase shift at
  100 ohm, before the present trim and the replica bias). It stands 4.5 sigma under the running samples' mean and 14.9 sigma over the quiet
  ones.
- VRL (30 mV) lies about midway between the highest output 1 GHz or less beyond a lock edge and
  the top of the window at 58 GHz at typical. With the retrimmed replica and the detector shorted
  until injection, the outputs beyond an edge read -25.8 to 9.1 mV at the corners and -17.2 to
  15.5 mV in the sign-off's 16 mismatch samples, whose locked centres read 60.1 to 147.6 mV, and
  at 58 GHz codes 8 to 13 hold 40.8 to 44.3 mV (design runs of 2026-12-24 at VRL 39 mV, extracted
  core, other blocks schematic). The lock comparator's untrimmed offset on its block bench
  (-9.25 to +8.75 mV, sigma 4.79 mV, 16 samples, schematic, `make offsets`), carried through the
  logic's rule on the held outputs of the sign-off's `calibrated_58` run, leaves every sample six
  to ten accepted codes and CAL_LOCKED high at 58 GHz. VRL was not set from another seed set (see
  Open items).

## Calibration

The logic runs on CAL_CLK. The comparators decide on the falling edge and the logic samples them
on the next rising edge. The benches read AMP_OK and LOCK_OK 20 ps before that edge and count a
decision only when the StrongARM's latch nodes have split by 80% of VDDD within 1.5 ns of the
falling edge, the bound of the logic's timing constraint. In the lockdet runs (extracted core,
schematic blocks) every decision split
within 0.70 ns in the sign-off run of 2026-12-24 and 0.82 ns in the threshold run, which was
made with the former VBE reference.

| State | Cycles | Action |
|---|---|---|
| RESET | 2 | INJ_EN low, FINE = START, the oscillator starts free running |
| WAIT_AMP | 2 to 6 | Waits for AMP_OK in two consecutive cycles, or 6 cycles |
| INJECT | 1 | INJ_EN rises |
| SWEEP | 48 | 16 codes from START upward with wrap, 3 cycles each, the third decision stored |
| DECIDE | 1 | Midpoint, rounded down, of the lowest longest run of accepted codes (no wrap) |
| CONFIRM | 3 | Holds the chosen code, CAL_LOCKED takes the third decision |
| DONE | | Holds the code, or parks FINE at 8 with CAL_LOCKED low when no code was accepted |

Calibration ends 57 to 61 cycles after RST_N is released (61 when AMP_OK never rises), against
a limit of 64. Each code is decided about 10 ns after it is applied, and the detector must settle
within that dwell. It leaves 0.1, 3.1 and 0.7% of a step at typical, slow_cold and fast_hot
(`track_hold`, schematic, same run as the results). While INJ_EN is low a switch in the lock detector
shorts its outputs, so the free-running oscillator's beat against REF leaves no charge for the
first decision after injection.

## Simulation

Every transient (lock trials, the whole circuit, the block benches and the model's parameter
runs) integrates with trap at a 0.5 ps step; the top-level benches and parameter runs add
`xmu=0.498`, a slight damping without which one parameter run stopped at slow_cold. Against a
0.25 ps step the free-running frequency reads 0.21% low (63.263 against 63.397 GHz), the lower
capture edge 0.1 GHz low and the upper one 0.2 GHz low (`make convergence`, 2026-12-21,
typical, code 7, drawn core as shipped, tank noise from its table, before xmu). A lone Q-12 tank
at 60 GHz keeps its Q within 2% and its frequency within 0.5% under the same options
(`tests/test_integration_step.py`: Q 11.89 and 59.771 GHz with xmu, 11.99 and 59.772 GHz
without). The tank's noise is a seeded table of samples every 4 ps (`ip/tank_noise.py`, built by `make
noise` into `build/`), read by a behavioural
source so that it sets no breakpoints.

A lock trial starts from the supply ramp, runs free until INJ_EN rises at 10 ns and is judged
over 16 to 20 ns, where calibration would decide. It counts as locked when the output holds its
mean phase against three times REF over four 1 ns spans (drift under 10 MHz, wander under
0.5 rad) and no other tone within 10 GHz of the carrier reaches a quarter of it. Near both edges
the oscillator's own mode, pulled to about 60.3 GHz by the injection pair, grows back beside the
forced carrier while the mean phase still holds; such an output is not counted as locked, and
the lock range is the band of single-tone locks (design notes, 'Lock judged by single
crossings').

## Results

Every figure below comes from one run of `.ci/run` on a clean clone on 2026-12-24 at commit
07f0491 (`signoff run` on `signoff/pucora.toml` and `signoff/core.toml`), unless it names another
run. Transistor rows simulate the drawn core from its extraction and the
other blocks as schematics with estimated wire loads. The calibration rows run the logic around
the model, whose parameters come from block runs at the same corner in the same run. The table
takes the form that `doc/results.py` prints, with the figures read from that run's bench logs.
`swing_slow_hot` runs `lockrange --wide` in `signoff/crossings.toml` at its one corner, ss_hot
(slow transistors at 85 C and 1.14 V with slow_cold's passives and trim).

| Row | Figure | Limit | typical | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|---|
| lock_range_typical | `lockrange.lr_ghz` | at least 1.5 GHz | 6.928 |  |  | extracted core, other blocks schematic | met |
| lock_range | `lockrange.lr_ghz` | at least 1 GHz | 6.928 | 10.19 | 4.817 | extracted core, other blocks schematic | met |
| lock_range_stretch (stretch) | `lockrange.lr_ghz` | at least 2 GHz | 6.928 |  |  | extracted core, other blocks schematic | met |
| swing | `lockrange.swing_mvpp` | at least 300 mVpp | 516.4 | 401.7 | 642.1 | extracted core, other blocks schematic | met |
| calibration_locked_60 | `calibration.locked_60` | at least 1 | 1 | 1 | 1 | logic around the model | met |
| calibration_cycles_60 | `calibration.cycles_60` | at most 64 cycles | 57 | 57 | 57 | logic around the model | met |
| calibration_locked_58 | `calibration.locked_58` | at least 1 | 1 |  |  | logic around the model | met |
| calibration_cycles_58 | `calibration.cycles_58` | at most 64 cycles | 57 |  |  | logic around the model | met |
| calibration_locked_62 | `calibration.locked_62` | at least 1 | 1 |  |  | logic around the model | met |
| calibration_cycles_62 | `calibration.cycles_62` | at most 64 cycles | 57 |  |  | logic around the model | met |
| whole_locks_typical | `whole.locked` | at least 1 | 1 |  |  | extracted core, other blocks schematic | met |
| whole_locks | `whole.locked` | at least 1 | 1 | 1 | 1 | extracted core, other blocks schematic | met |
| whole_decisions | `whole.decision_mismatches` | at most 0 | 1 | 2 | 0 | extracted core, other blocks schematic | not met |
| startup | `startup.time_ns` | at most 10 ns | 5.232 | 6.516 | 4.877 | extracted core, other blocks schematic | met |
| stability | `startup.locked_ripple_pct` | at most 10 % | 2.811 | 4.185 | 2.682 | extracted core, other blocks schematic | met |
| lock_detector | `lockdet.margin_mv` | at least 40 mV | 116.2 | 82.57 | 107.9 | extracted core, other blocks schematic | met |
| lock_detector_mismatch | `lockdet.correct` | at least 1 | 16 of 16 samples at 1 |  |  | extracted core, other blocks schematic | met |
| power | `power.total_mw` | at most 20 mW | 16.49 |  |  | extracted core, other blocks schematic | met |
| model_agreement | `lockrange.model_error_pct` | at most 20 % | 17.32 |  |  | model against the extracted core | met |
| logic_bench | `logic.failures` | at most 0 | 0 |  |  | RTL in Icarus and cocotb | met |
| logic_reset | `logic.reset_unknowns` | at most 0 | 0 |  |  | RTL in Icarus and cocotb | met |
| flow_routed | `flow.violations` | at most 0 | 0 |  |  | routed logic, OpenSTA | met |
| flow_slack_slow | `flow.slack_slow_ns` | at least 0 ns | 0.0003 |  |  | routed logic, OpenSTA | met |
| flow_slack_fast | `flow.slack_fast_ns` | at least 0 ns | 0.1298 |  |  | routed logic, OpenSTA | met |
| jump_locks | `jump.locked` | at least 1 | 1 | 1 | 1 | extracted core, other blocks schematic | met |
| calibrated_58 | `startup.calibrated_58_locked` | at least 1 | 1 (codes 7 to 14 accepted, ended on code 10, other tone 0.016) |  |  | extracted core, other blocks schematic | met |
| swing_slow_hot (`signoff/crossings.toml`, ss_hot) | `lockrange.swing_mvpp` | at least 300 mVpp |  | ss_hot: 244.8 at 58.00 GHz, the centre of a 49.68 to 66.32 GHz lock band |  | extracted core, other blocks schematic | not met |
| track_hold_gain | `track_hold.g` | at least 0.4 | 0.4038 | 0.4918 | 0.3023 | schematic | not met |
| track_hold_clock | `track_hold.clock_peak_v` | at least 0.5 V | 0.7235 | 0.6851 | 0.7203 | schematic | met |

lockdet judges the lock detector at the model's code (7 at typical, slow_cold and
fast_hot). At each corner a 1 GHz window moves from each of the model's capture edges until its
inner end locks and its outer end does not, and the outer end is judged, so the point lies at most
1 GHz beyond the transistors' own edge; at each corner both model edges locked and the points
1 GHz beyond them did not, except at slow_cold's lower edge, where the window moved in once
(55.34 GHz locked, 54.34 GHz not). The centre read 122.1, 91.6 and 113.3 mV and the judged points
6.0 and -10.8, 9.1 and 0.1, and 5.4 and -25.8 mV, margins of 116.2, 82.6 and 107.9 mV. A mismatch
sample is judged at the first point that does not lock stepping out 1 GHz at a time from 1 GHz
beyond the nominal model's edge. All sixteen samples decided right, with margins from 57.1 mV
(sample 6) to 144.8 mV (sample 4), the judged points reading -17.2 to 15.5 mV. Every decision's
latch split within 0.70 ns of the falling edge, against the 1.5 ns bound.

In the drawn core's own configuration the core passes the kit's DRC and matches its schematic in
LVS (180 devices, 13 ports, 7197 um2), and its lock range at typical is 6.93 GHz against 1.5 GHz.
The four planted faults were each caught by the check they aimed at: a swapped track-and-hold
clock phase and a tenfold RC phase-shift capacitor by `calibration_locked_60` through the
model, an off-by-one dwell in the logic by `logic_bench`, and an open fine-bank unit in the
layout by LVS.

Further figures from the same run. Rows that name the model come from the model, the others
from the transistors with the core extracted:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| COARSE, fine code at 60 GHz (calibration around the model) | 3, 7 | 0, 7 | 7, 7 |
| Capture edges at that code, GHz | 56.95 to 63.88 | 54.89 to 65.08 | 58.58 to 63.40 |
| Model's lock range at that code, GHz | 5.73 | 10.59 | 4.02 |
| Model's error on the lock range | 17.3% | 3.9% | 16.6% |
| Swing at the centre, mVpp | 520 | 404 | 645 |
| Start-up to 90% of the final amplitude, ns | 5.23 | 6.52 | 4.88 |
| Lock detector margin at the model's code, mV | 116.2 | 82.6 | 107.9 |
| Model's capture edges at that code, GHz | 57.51 to 63.23 | 54.34 to 64.93 | 58.93 to 62.95 |
| Calibration cycles at 60 GHz (model) | 57 | 57 | 57 |
| Calibration codes at 58, 60 and 62 GHz (model) | 8, 7 and 11 | | |

- Power at typical, 1.2 V, 27 C, IBIAS counted, locked: 16.49 mW.
- The logic routes in the stock OpenROAD flow with no violation. Its worst slack is 0.3 ps at the
  slow Liberty (setup, from AMP_OK to the INJ_EN register, with AMP_OK taken 1.5 ns after the
  falling edge, the comparator's bound) and 130 ps at the fast one (hold), both with a 5%
  derate.

## Swing over supply and temperature

Locked swing and the oscillator tail's mean current in one lock trial at 60 GHz at every
crossing of supply and temperature with typical, slow and fast transistors, each with the
COARSE of its process (3, 0 and 7) and the fine code that calibration around the model settles on
at that process's corner, 7 at each (`make swing`, 2026-12-23, extracted core, other blocks
schematic, before the lock detector's reset, which acts only while INJ_EN is low). The free-running figures are taken over the 4 ns before INJ_EN rises.

| Process | VDD, V | Temperature, C | Fine code | Locked swing, mVpp | Tail locked, mA | Free running, GHz | Tail free running, mA |
|---|---|---|---|---|---|---|---|
| tt | 1.14 | -20 | 7 | 477 | 3.03 | 64.40 | 3.41 |
| tt | 1.26 | -20 | 7 | 545 | 3.46 | 64.70 | 4.37 |
| tt | 1.2 | 27 | 7 | 513 | 3.59 | 64.10 | 4.22 |
| tt | 1.14 | 85 | 7 | 457 | 3.70 | 63.29 | 4.07 |
| tt | 1.26 | 85 | 7 | 510 | 4.07 | 63.57 | 4.73 |
| ss | 1.14 | -20 | 7 | 404 | 2.83 | 63.47 | 3.11 |
| ss | 1.26 | -20 | 7 | 449 | 3.16 | 63.87 | 3.86 |
| ss | 1.14 | 85 | 7 | 321 | 3.31 | 62.10 | 3.55 |
| ss | 1.26 | 85 | 7 | 354 | 3.59 | 62.49 | 4.07 |
| ff | 1.14 | -20 | 7 | 535 | 3.22 | 65.22 | 3.59 |
| ff | 1.26 | -20 | 7 | 626 | 3.79 | 65.44 | 4.89 |
| ff | 1.14 | 85 | 7 | 526 | 4.03 | 64.35 | 4.57 |
| ff | 1.26 | 85 | 7 | 605 | 4.52 | 64.51 | 5.44 |

The lowest swing, 321 mVpp, is with slow transistors at 85 C and 1.14 V; there, with fine code 10,
the same trial swings 299.7 mVpp (a design run of the same bench with that code; 293.1 mVpp
with the former trim of the replica). The most the tail
averages is 5.44 mA, free running at fast_hot. `make layout` stops when a drawn wire or via
array of the tail, or either pair emitter's wire at half the tail, takes less than 5.5 mA under
the kit's limits.

## Curves

The curves are drawn by `doc/plots.py` from the figures of the runs named under each.

![Capture band against fine code](lock_band.png)

Capture band against fine code at each corner's COARSE. The shaded band is the model's capture
from the supply ramp's mode, with its parameters from the block runs of the clean-clone run of
2026-12-24 at commit 07f0491. The red marks are the transistors' edges at the calibrated code (7
at each corner), from the lockrange runs of the same run (drawn core extracted, bisected to
100 MHz).

![Lock detector output against frequency](detector.png)

Held lock-detector output 10 ns after injection against the output frequency (three times REF)
at typical, COARSE 3, fine code 7, one trial a point from its own supply ramp (`make detscan`,
2026-12-24, at commit 07f0491, drawn core extracted, other blocks schematic). The oscillator
captured from 57.0 to 63.5 GHz, and the output clears VRL from 58.0 to 62.0 GHz at this code.
Calibration reaches 58 and 62 GHz at other codes: on transistors at 58 GHz it accepted codes 7
to 14 and ended on code 10 (`calibrated_58`), and around the model it settles on codes 8 and 11
at 58 and 62 GHz. At 64.0 and 64.5 GHz, where the oscillator did not lock, the output read -12.7
and -6.8 mV: the detector is shorted until injection, so the free-running beat against three
times REF leaves no charge (41.6 mV at 64.0 GHz before the reset).

![Swing across the lock range](swing.png)

Differential output swing over the 4 ns before the decision across the lock range at typical,
fine code 7, from the same detscan run. The swing row is judged within 250 MHz of the lock-range
centre, where the clean-clone run reads 516 to 520 mVpp at typical. Near the edges the swing
falls under 300 mVpp.

## Open items

The rows not met, with their reasons, are kept in `signoff/pending` and printed by every CI run.

- The model's decisions in the 64 ns whole runs differ from the transistors' in 1, 2 and 0 of 3
  at typical, slow_cold and fast_hot. The held output moves by about 10 mV a fine code, so every
  run whose decisions change holds one code within 9 mV of VRL, inside the model's 17 mV error.
  Every whole run ended locked.
- `swing_slow_hot` runs in `signoff/crossings.toml` at ss_hot with a search window that
  doubles. It read 244.8 mVpp at the centre of a 49.68 to 66.32 GHz lock band (58.00 GHz, fine
  code 8), against 241.8 mVpp with the replica's former trim. The locked swing at 60 GHz there is
  321 mVpp at code 7 (`make swing`).
- VRL is set from the sign-off's own lockdet and calibration runs. The midway rule over another
  seed set (`make thresholds`) was last run before the detector's reset, when an output beyond an
  edge read 76.9 mV, and has not been run again.
- The track-and-hold gain is 0.30 at fast_hot against the project's own 0.4.
- The comparators decide 2 of 12 decisions wrongly 1 mV either side of each threshold on their
  block bench.
- The crossed corners were last run at the former integration step and before the core's
  wiring change.
