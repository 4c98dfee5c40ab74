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

Every figure below comes from the schematic (no layout is drawn or extracted yet) in the
`signoff run signoff/pucora.toml` of 2026-12-20 on a clean clone, unless its line names another
run. "None" means the bench stopped without a figure at that corner; the reason stands in
`signoff/pending`. The verdict of that run is SIGNOFF OPEN: every row not met is on the pending
list.

| Row | Figure | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| lock_range_typical | `lockrange.lr_ghz` | at least 1.5 GHz at typical | 5.78 | | | met, margin 4.28 GHz |
| lock_range_stretch | `lockrange.lr_ghz` | at least 2.0 GHz at typical | 5.78 | | | met |
| lock_range | `lockrange.lr_ghz` | at least 1.0 GHz | 5.78 | none | 4.69 | pending |
| swing | `lockrange.swing_mvpp` | at least 300 mVpp | 517 | none | 627 | pending |
| whole_locks_typical | `whole.locked` | 1 at typical | 1 | | | met |
| whole_locks | `whole.locked` | 1 | 1 | 0 | 1 | pending |
| whole_decisions | `whole.decision_mismatches` | 0 | | | | pending, needs the model |
| startup | `startup.time_ns` | at most 10 ns | 5.53 | 6.42 | 4.74 | met, margin 3.58 ns |
| stability | `startup.locked_ripple_pct` | at most 10 % | 2.18 | 11.4 | none: not locked (85.1 % envelope ripple) | pending |
| lock_detector | `lockdet.margin_mv` | at least 40 mV | 90.0 | none | 88.6 | pending |
| lock_detector_mismatch | `lockdet.correct` | 1 in every sample | 12 of 16 samples correct, sample 13 wrong, 3 none | | | pending |
| power | `power.total_mw` | at most 20 mW at typical | 14.75 | | | met, margin 5.25 mW |
| logic_reset | `logic.reset_unknowns` | 0 | 0 | | | met |
| track_hold_gain (own row) | `track_hold.g` | at least 0.4 | 0.292 | 0.425 | 0.197 | pending |
| track_hold_clock (own row) | `track_hold.clock_peak_v` | at least 0.5 V | 0.581 | 0.538 | 0.602 | met, margin 38 mV |
| calibration, model_agreement, logic_bench, flow rows | | | | | | not built |

Further figures of the same run, schematic:

- Lock range at typical, fine code 8: 56.68 to 62.46 GHz, centre 59.57 GHz. The swing row takes
  the smallest of the centre and 250 MHz either side (520 mVpp at the centre), and the largest
  per-side peak of the three is 130.5 mV. fast_hot: 59.88 to 64.57 GHz.
- Free running from the supply ramp (startup bench): 64.0 GHz and 678 mVpp at typical, 60.7 GHz
  at slow_cold, 67.3 GHz at fast_hot.
- Whole run at typical (62 GHz, START 4): injection enabled at 18.15 ns, codes 4, 5 and 6
  decided 0, 1 and 1, locked at the end.
- Lock detector at typical: 99.7 mV locked at the centre, 9.7 mV 1 GHz below the lower edge and
  -5.2 mV 1 GHz above the upper edge.
- Injection pair (`signoff sim signoff/pucora.toml injection`, run on 2026-12-20 at each corner,
  schematic): I3 of 0.53, 0.39 and 0.56 mA, tail of 5.42, 3.24 and 6.52 mA and lowest tail VDS
  of 0.32, 0.22 and 0.44 V at typical, slow_cold and fast_hot.

### Run times

Measured in the same run, with eight cores shared by all benches: lockrange 22 to 23 min a corner
(3.9 min at slow_cold, where it stopped), whole 32 to 35 min, startup 8 to 10 min, lockdet 10 to
11 min a corner and 8 to 10 min a mismatch sample (16 samples), track_hold 6 min, power 5 min,
logic under 1 min. The sign-off spec check took 48 min and the whole `.ci/run` 56 min; an earlier
run of the same circuit that day took 53 min.

Summed over the ngspice runs of that check (one thread each, start of deck to end of output, so
time spent waiting for a core is counted): lockrange 39 runs and 114 core-minutes, lockdet 19 runs
and 170, whole 3 runs and 100, startup 28, track_hold 18, power 5; 435 in all, against 200
core-minutes in the plan's CPU budget. The whole run (about 33 min, against 12 in the plan) and
the lockdet mismatch samples cost the most.

## Running it

The tools are those of this machine: ngspice 45 with XSPICE and its Icarus co-simulation library
(`ivlng.so`), Icarus Verilog, KLayout with the kit's PCells, Python 3 with NumPy and pytest, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

| Command | What it does |
|---|---|
| `make typical` | Builds the logic and the drawn core and runs the whole circuit with its logic at typical, printing its figures and its run time |
| `make check` | The test command: builds the logic and the drawn core, runs the unit and RTL tests, prints `signoff/pending`, then runs `signoff run` on `signoff/pucora.toml` and `signoff/core.toml` |
| `make bench BENCH=lockrange CORNER=slow_cold` | One bench at one corner while designing |
| `make layout`, `make extract` | The core's GDS under `build/layout/`, and its extraction with fingers and resistor stripes joined (`build/extracted/core_merged.spice`) |
| `make bands` | Design run: the capture band against fine code at every corner |
| `make crossed` | Design run: each block's shortest bench at the crossed corners of `benches/design.toml` |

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
| `core` | `ip/core.spice`, `layout/core.py` | Cross-coupled npn13G2 pair with a resistor tail, injection pair (Nx = 8, 6 mA tail), 4-bit fine bank of 15 equal units; drawn, and simulated from its extraction |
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
| COARSE2..0 | digital in | Primary coarse code, a per-part trim of the process spread set once at test (the benches use 2, 4 and 6 at slow_cold, typical and fast_hot) |
| CAL_CLK | digital in | 250 MHz calibration clock, comparators decide on its falling edge |
| VRA_P, VRA_N | analog in | Amplitude threshold pair (60 mV differential around 0.3 V in the benches) |
| VRL_P, VRL_N | analog in | Lock threshold pair (70 mV differential around 0.3 V) |
| AMP_OK, LOCK_OK | digital out | Latched comparator decisions |
| INJ_EN, FINE3..0 | digital in | From the calibration logic |

The calibration logic adds RST_N and START3..0 as inputs and CAL_DONE and CAL_LOCKED as outputs.

## Layout of the project

| Path | Contents |
|---|---|
| `ip/` | Circuits, one block a file |
| `layout/` | The core's layout script, the merge of its extraction, and the picture of it |
| `rtl/` | Calibration logic and its co-simulation wrapper |
| `benches/` | Command benches and decks that signoff runs, `harness.py` for deck assembly, `points.py` for the operating point of each corner, `design.toml` for the design runs |
| `benches/blocks/` | Block benches of the comparator, bank driver and amplitude detector |
| `measure/` | Waveform measurements (lock, phase, swing, envelope, power, decisions) |
| `tests/` | Unit tests of `measure`, RTL tests in `tests/rtl/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design review table |
