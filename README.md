# pucora

pucora is the 60 GHz local-oscillator core of a contactless vital-sign radar on IHP SG13G2. It is
a subharmonically injection-locked oscillator that locks to the third harmonic of a 20 GHz
reference. Its tank is a pair of magnetically coupled LC resonators, which hold the tank phase
near zero over a wider band than one resonator and so widen the lock range. An amplitude detector
and a sampling lock detector, each read by a StrongARM comparator, let the calibration logic pick
the fine tank code at power-up without a 60 GHz divider.

```
               +--> injection pair (INJ_EN) ----------------+
  REF 20 GHz --+                                            v
               |    oscillator pair --> primary L1 + coarse bank --> amplitude detector --> StrongARM --> AMP_OK
               |                              | k                                                          |
               |                     secondary L2 + fine bank --> OUTP/OUTN --> mixer LO port               |
               |                              |                                                             v
               +--> RC phase shift --> buffer --> clock transformer --> track-and-hold --> RC low-pass --> StrongARM --> LOCK_OK --> calibration logic
                                                                                                       CAL_CLK -->  |
                                                                     INJ_EN, FINE[3:0], CAL_DONE, CAL_LOCKED  <-----+
```

## Results

The datasheet (`doc/datasheet.md`) states the IP's pins, conditions, trim, calibration sequence
and curves, and every row at every corner. The core (oscillator pair, injection pair, fine bank)
is drawn by `layout/core.py`; it passes the kit's DRC and LVS in `signoff/core.toml`, and every
transistor bench simulates its extraction (Magic's capacitance where Magic puts it, with MOS
fingers joined back by `layout/merge.py`). The other blocks are schematics with estimated wire
loads. The calibration rows run the logic around the model, whose parameters come from block
runs at the same corner. Every transient integrates with trap at a 0.5 ps step (xmu 0.498 in the
top-level benches), which reads the free-running frequency 0.21% under a 0.25 ps step
(`make convergence`). The tank's noise is a seeded table of samples that sets no breakpoints
(`ip/tank_noise.py`, which `make noise` runs into `build/` before any test or simulation). A lock trial counts as locked when the output holds its mean phase
against three times REF and carries no other tone of a quarter of the carrier or more near it
(datasheet, Simulation). The figures come from one run of `.ci/run` on a clean clone on
2026-12-24 at commit 07f0491. Every row not met stands in `signoff/pending` with its reason.

| Row | Figure | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| lock_range_typical | `lockrange.lr_ghz` | at least 1.5 GHz | 6.93 (56.95 to 63.88, code 7) | | | met, margin 5.43 GHz |
| lock_range_stretch | `lockrange.lr_ghz` | at least 2.0 GHz | 6.93 | | | met |
| lock_range | `lockrange.lr_ghz` | at least 1.0 GHz | 6.93 | 10.19 (54.89 to 65.08, code 7) | 4.82 (58.58 to 63.40, code 7) | met, margin 3.82 GHz |
| swing | `lockrange.swing_mvpp` | at least 300 mVpp | 516 | 402 | 642 | met, margin 102 mVpp |
| swing_slow_hot (own row, `signoff/crossings.toml`, ss_hot) | `lockrange.swing_mvpp` | at least 300 mVpp | | ss_hot: 244.8 at 58.00 GHz, centre of a 49.68 to 66.32 GHz band (`signoff/pending`) | | pending |
| calibrated_58 (own row) | `startup.calibrated_58_locked` | 1 | 1: codes 7 to 14 accepted (33.6 to 44.3 mV), ended on code 10, other tone 0.016 of the carrier | | | met |
| calibration_locked_60 | `calibration.locked_60` | 1 | 1 | 1 | 1 | met (model) |
| calibration_cycles_60 | `calibration.cycles_60` | at most 64 | 57 | 57 | 57 | met, margin 7 cycles (model) |
| calibration_locked_58, cycles_58 | `calibration` | 1, at most 64 | 1, 57 | | | met (model) |
| calibration_locked_62, cycles_62 | `calibration` | 1, at most 64 | 1, 57 | | | met (model) |
| whole_locks_typical | `whole.locked` | 1 at typical | 1 | | | met |
| whole_locks | `whole.locked` | 1 | 1 | 1 | 1 | met |
| whole_decisions | `whole.decision_mismatches` | 0 | 1 | 2 | 0 | pending |
| startup | `startup.time_ns` | at most 10 ns | 5.23 | 6.52 | 4.88 | met, margin 3.48 ns |
| stability | `startup.locked_ripple_pct` | at most 10 % | 2.81 | 4.18 | 2.68 | met, margin 5.82 % |
| lock_detector | `lockdet.margin_mv` | at least 40 mV | 116.2 | 82.6 | 107.9 | met, margin 42.6 mV |
| lock_detector_mismatch | `lockdet.correct` | 1 in every sample | 1 in all 16 samples (margins 57.1 to 144.8 mV) | | | met |
| power | `power.total_mw` | at most 20 mW | 16.49 | | | met, margin 3.51 mW |
| model_agreement | `lockrange.model_error_pct` | at most 20 % | 17.3 (model 5.73 GHz) | | | met, margin 2.7 % |
| logic_bench | `logic.failures` | 0 | 0 | | | met |
| logic_reset | `logic.reset_unknowns` | 0 | 0 | | | met |
| flow_routed | `flow.violations` | 0 | 0 | | | met |
| flow_slack_slow | `flow.slack_slow_ns` | at least 0 ns | 0.0003 | | | met, margin 0.3 ps |
| flow_slack_fast | `flow.slack_fast_ns` | at least 0 ns | 0.130 | | | met, margin 130 ps |
| jump_locks (own row) | `jump.locked` | 1 | 1 | 1 | 1 | met |
| track_hold_gain (own row) | `track_hold.g` | at least 0.4 | 0.404 | 0.492 | 0.302 | pending after three attempts |
| track_hold_clock (own row) | `track_hold.clock_peak_v` | at least 0.5 V | 0.723 | 0.685 | 0.720 | met, margin 185 mV |
| core_lock_range_typical (`signoff/core.toml`) | `lockrange.lr_ghz` | at least 1.5 GHz | 6.93 | | | met, margin 5.43 GHz |
| core DRC, LVS | | clean, matched | 0 errors, 180 devices and 13 ports matched, 7197 um2 (layout unchanged) | | | met |

Further figures:

- COARSE 3 at typical and 86 ohm in the RC phase shift spread the lock detector's window over
  58 to 62 GHz. Calibration around the model settled on codes 8, 7 and 11 at 58, 60 and 62 GHz
  at typical, and on code 7 at slow_cold and at fast_hot.
- The oscillator tail comes from a replica of one pair emitter whose current rises with
  temperature, trimmed so that the locked tail at typical is 3.6 mA (design notes, 'Swing under
  300 mVpp with slow transistors at 85 C' and 'Calibration at 58 GHz accepted one code after the
  replica bias'). `make swing` gives 321 to 626 mVpp locked at 60 GHz over every crossing of
  supply and temperature with typical, slow and fast transistors (datasheet).
- The whole circuit calibrating itself from power-up at 58 GHz at typical (`calibrated_58`)
  accepted codes 7 to 14 and ended on code 10 with CAL_DONE at 230.1 ns, CAL_LOCKED high and the
  output locked, its largest other tone 0.016 of the carrier.
- A switch shorts the lock detector's outputs while INJ_EN is low, so the beat of the
  free-running oscillator against REF leaves no charge for the first decision after injection.
  VRL is 30 mV, about midway between the highest output beyond an edge in lockdet (15.5 mV) and
  the top of the window at 58 GHz (44.3 mV), which leaves room for the lock comparator's
  untrimmed offset (design notes, 'VRL between the outputs beyond an edge and the window at
  58 GHz').
- lockdet judges at the model's code. At each corner a 1 GHz window moves from each of the
  model's capture edges until its inner end locks and its outer end does not, and judges the
  outer end, at most 1 GHz beyond the transistors' own edge; a mismatch sample is judged at the
  first point that does not lock stepping out 1 GHz at a time from 1 GHz beyond the nominal
  model's edge. It reads LOCK_OK where the logic samples it and counts a decision only when the
  StrongARM's latch has split within 1.5 ns. Every judged decision split within 0.70 ns. The
  centre read 122.1, 91.6 and 113.3 mV at typical, slow_cold and fast_hot, against 6.0 and
  -10.8, 9.1 and 0.1, and 5.4 and -25.8 mV at the judged points. In the 16 mismatch samples the
  centre read 60.1 to 147.6 mV and the judged points -17.2 to 15.5 mV, and every sample decided
  right.
- VRA is 26 mV, midway between the lowest running and the highest quiet amplitude-detector
  output over the corners and 16 samples of seed set 1000 (`make thresholds`, extracted core and
  schematic blocks, run before the change of COARSE and of the phase shift).
- Operating points: COARSE 0, 3 and 7 at slow_cold, typical and fast_hot, fine code 7 at each
  from calibration around the model at 60 GHz. `benches/points.py` keeps COARSE and that
  code for jump, startup, power and the model's parameter runs, and lockdet fails if the model
  settles elsewhere.
- Whole runs are chosen where the model's own errors are least likely to flip a decision: 61.5
  GHz from START 3 at typical, 61.25 GHz from START 2 at slow_cold and 59.75 GHz from START 0 at
  fast_hot. Every run ended locked, with 1, 2 and 0 decisions unlike the model's. No run of the
  grid keeps every decision more than 9 mV from VRL in the model.
- The four planted faults were caught: the swapped track-and-hold clock phase and the tenfold
  RC phase-shift capacitor by `calibration_locked_60` through the model, the off-by-one dwell by
  `logic_bench`, and the open fine unit by LVS in the core's configuration.
- The clean-clone run at 07f0491 took 111 minutes (SIGNOFF OPEN for pucora and crossings with
  every failure on the pending list, SIGNOFF PASS for the core). The crossings configuration
  alone ran 95 minutes.

### Run times

Simulation CPU minutes (the ngspice processes of a bench, noted in its log) and the longest wall
time of one run, with eight cores shared, in the clean-clone run of 2026-12-24 at commit 07f0491.
The benches that use the model include its parameter runs.

| Bench | Runs | CPU minutes | Wall minutes, longest run |
|---|---|---|---|
| lockrange | 3 corners | 41.3 to 43.9 a corner | 55.2 |
| lockrange, `signoff/crossings.toml` | ss_hot | 76.9 | 95.1 |
| lockdet | 3 corners and 16 samples | 310.0 (84 trials) | 31.5 |
| track_hold | 3 | 16.4 | 6.0 |
| whole | 3 | 50.9 | 26.1 |
| startup | 3, with the calibration run at typical | 57.5 (49.6 at typical) | 77.1 |
| jump | 3 | 13.5 | 5.3 |
| calibration | 3 | 18.0 | 8.1 |
| power | 1 | 3.0 | 3.8 |

The whole `.ci/run` (`make check`) took 111 minutes: the sign-off's spec checks 100 minutes and
its faults 11, with the core's configuration (its lockrange 34.7 CPU minutes) and the crossings
configuration beside them. The crossings configuration's one lockrange run at ss_hot takes most
of the run's length alone. `make typical` runs the whole bench alone at typical. `make
thresholds` runs lockdet at typical with 16 samples of seed set 1000, lockdet at the other
corners and the amplitude detector's block bench, about an hour on eight cores.

## Running it

The tools are those of this machine: ngspice 45 with XSPICE and its Icarus co-simulation library
(`ivlng.so`), Icarus Verilog, KLayout with the kit's PCells, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy, pytest and cocotb, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`. The datasheet's curves also need matplotlib (`make plots`), which CI does not run.

| Command | What it does |
|---|---|
| `make typical` | Builds the logic and the drawn core and runs the whole circuit with its logic at typical, printing its figures and its run time |
| `make check` | The test command: builds the logic and the drawn core, runs the unit and RTL tests, prints `signoff/pending`, then runs `signoff run` on `signoff/pucora.toml`, with `signoff/core.toml` and `signoff/crossings.toml` beside it |
| `make bench BENCH=lockrange CORNER=slow_cold` | One bench at one corner while designing |
| `signoff sim signoff/pucora.toml flow --corner typical` | The calibration logic through the stock OpenROAD flow to a routed, filled layout, timed at the slow and fast Liberty with a 5% derate |
| `make layout`, `make extract` | The core's GDS under `build/layout/` with the resistance of each high-current path, and its extraction with MOS fingers joined (`build/extracted/core_merged.spice`) |
| `make convergence` | Design run: free running and both capture edges at typical at 1, 0.5 and 0.25 ps |
| `python3 benches/drawn_core.py ground`, `bank`, `timing` | Design runs of the drawn core alone: tail currents with the drawn paths' resistance, the fine bank's capacitance per side at codes 0, 8 and 15, and the run time of each netlist |
| `make bands` | Design run: the capture band against fine code at every corner |
| `make crossed` | Design run: each block's shortest bench at the crossed corners of `benches/design.toml` |
| `make swing` | Design run: the locked swing and the oscillator tail's mean current at 60 GHz at every crossing of supply and temperature with typical, slow and fast transistors |
| `make detscan` | Design run: held lock-detector output and swing against output frequency at typical, fine code 7, for the datasheet's curves |
| `make offsets` | Design run: the lock comparator's untrimmed offset in 16 mismatch samples of its block bench, carried through the calibration's choice on the held outputs of the last sign-off run's calibration at 58 GHz |
| `make plots` | The datasheet's curves and results table from the last `make signoff` or `make check` |

`bash .ci/run` installs what the checks need and then runs `make check`.

### signoff

The project needs `signoff`, the sign-off command installed on this machine. `make check` ends with
its verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed stands on `signoff/pending` with its reason, and is not a sign-off.

## Blocks

Every block is a hand-written SPICE subcircuit in `ip/`. The coils are a lumped model in
`ip/coils.spice` that signoff includes in every simulation. The core is drawn by `layout/core.py`
and every bench simulates its extraction. The other blocks are still schematics, with estimated
wire loads beside the top level in `ip/pucora.spice`.

| Block | File | Contents |
|---|---|---|
| `core` | `ip/core.spice`, `layout/core.py` | Cross-coupled npn13G2 pair with a resistor tail, injection pair (Nx = 8, 6 mA tail), 4-bit fine bank of 15 equal units with striped pull-downs, fed at its centroid; drawn, and simulated from its extraction |
| `coarse_bank` | `ip/coarse_bank.spice` | 3-bit coarse bank on the primary |
| `bias` | `ip/bias.spice` | IBIAS mirrors, oscillator base reference, injection tail reference held at the pair's emitter level with its INJ_EN switch, VCT2 divider, track-and-hold gate level |
| `amp_detector` | `ip/amp_detector.spice` | npn13G2 emitter-follower rectifier with RC hold and replica |
| `lock_detector` | `ip/lock_detector.spice` | RC phase shift, npn13G2 clock buffer, sg13_lv track-and-hold, RC low-pass |
| `strongarm` | `ip/strongarm.spice` | Continuous-time preamp with separate signal and reference pairs, then a StrongARM and an SR latch, used twice |
| `bank_driver` | `ip/bank_driver.spice` | Inverter pairs from logic levels to bank switch gates |
| `coils` | `ip/coils.spice` | Coupled primary and secondary (Q = 12 at 60 GHz, k = 0.12), clock transformer, tank noise source |
| `pucora` | `ip/pucora.spice` | Top level and wire loads |
| `calibration` | `rtl/calibration.sv`, `ip/calibration.spice` | Calibration logic and its d_cosim wrapper for ngspice |

## Pins

| Pin | Kind | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.14 to 1.26 V) analog supply and ground |
| VDDD | supply | Comparators and bank drivers, same range as VDD |
| REF | analog in | 20 GHz sine, 450 mVpp EMF behind 50 ohm, not terminated on chip |
| OUTP, OUTN | analog out | 60 GHz LO into the mixer LO port (20 fF with 25 ohm a side) |
| IBIAS | analog in | 50 uA reference current into the pin |
| COARSE2..0 | digital in | Primary coarse code, a per-part trim of the process spread set once at test (the benches use 0, 3 and 7 at slow_cold, typical and fast_hot) |
| CAL_CLK | digital in | 250 MHz calibration clock, comparators decide on its falling edge |
| VRA_P, VRA_N | analog in | Amplitude threshold pair (26 mV differential around 0.3 V in the benches) |
| VRL_P, VRL_N | analog in | Lock threshold pair (30 mV differential around 0.3 V) |
| AMP_OK, LOCK_OK | digital out | Latched comparator decisions |
| INJ_EN, FINE3..0 | digital in | From the calibration logic |

The calibration logic adds RST_N and START3..0 as inputs and CAL_DONE and CAL_LOCKED as outputs.

## Layout of the project

| Path | Contents |
|---|---|
| `ip/` | Circuits, one block a file |
| `layout/` | The core's layout script, its floorplan and path-resistance arithmetic (`plan.py`), the merge of its extraction, and the picture of it |
| `rtl/` | Calibration logic and its co-simulation wrapper |
| `flow/` | Configuration, constraints and scripts of the logic's run through the stock OpenROAD flow |
| `model/` | The Adler-type model of the coupled tank, with `benches/tank.py` for its parameter runs |
| `benches/` | Command benches and decks that signoff runs, `harness.py` for deck assembly and the integration setting, `points.py` for each corner's COARSE and the fine code of the benches that run no model, `thresholds.py` for VRL and VRA from a design run, `offsets.py` for the comparator's offsets carried through the calibration's choice, `design.toml` for the design runs, `drawn_core.py` for the design runs of the core alone |
| `benches/blocks/` | Block benches of the comparator, bank driver and amplitude detector |
| `measure/` | Waveform measurements (lock, phase, swing, envelope, power, decisions) |
| `tests/` | Unit tests of `measure` and of the model, RTL tests in `tests/rtl/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | The datasheet, its curves and their scripts, design notes and the design review table |
