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

![Core layout](core_layout.png)

The core (oscillator pair, injection pair and fine bank, 5863 um2) is drawn. The coils and the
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
| VRA_P, VRA_N | in | Amplitude threshold, 30 mV differential around 0.3 V |
| VRL_P, VRL_N | in | Lock threshold, 39 mV differential around 0.3 V |
| AMP_OK, LOCK_OK | out | Comparator decisions, latched on the falling edge of CAL_CLK |
| RST_N | in | Calibration reset, active low |
| START3..0 | in | First fine code of the calibration sweep |
| INJ_EN | out | Injection enable from the logic |
| FINE3..0 | out | Fine code from the logic, to the fine bank drivers |
| CAL_DONE, CAL_LOCKED | out | Calibration finished, and the chosen code's own lock decision |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDD | 1.14 | 1.2 | 1.26 | V |
| Junction temperature | -20 | 27 | 85 | C |
| REF frequency (third harmonic in the lock band) | | 20 | | GHz |
| REF amplitude, EMF behind 50 ohm | | 450 | | mVpp |
| CAL_CLK | | 250 | | MHz |
| IBIAS | | 50 | | uA |

The corners simulated are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -20 C, worst-case
resistors, capacitors and HBTs) and fast_hot (ff, 1.26 V, 85 C, best-case passives).

## Trim and thresholds

- COARSE moves the whole band by about 0.5 GHz a step and is a per-part trim of the process
  spread, chosen at test so that 60 GHz sits inside the lock detector's window at the middle fine
  codes. The simulated parts use COARSE 0 at slow_cold, 4 at typical and 6 at fast_hot.
- The fine bank moves the upper capture edge by about 3 GHz from code 0 to code 8 and little
  after, and hardly moves the lower edge.
- VRL (39 mV) lies midway between the lowest locked output at the band centre (66.2 mV in 16
  mismatch samples at typical) and the highest output 1 GHz beyond an edge (11.1 mV). VRA (30 mV)
  lies well above the quiet amplitude detector (under 0.1 mV) and well below a running one.

## Calibration

The logic runs on CAL_CLK. The comparators latch on the falling edge and the logic samples them
on the next rising edge.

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
within that dwell.

## Results

RUN_SENTENCE

RESULTS_TABLE

CORE_SENTENCE

Further figures from the same run:

FURTHER

## Curves

The curves are drawn by `doc/plots.py` from the figures of the runs named under each.

![Capture band against fine code](lock_band.png)

Capture band against fine code at each corner's COARSE. The shaded band is the model's capture
from the supply ramp's mode, with its parameters from the block runs of the clean-clone run. The
red bars are the transistors' edges as brackets from `make bands` (2026-12-20, drawn core
extracted, 2 GHz grid bisected to 0.5 GHz, an arrow where the lower edge lay below the grid),
and at slow_cold the code 8 edges with COARSE 0 from a bands run of the same day.

![Lock detector output against frequency](detector.png)

Held lock-detector output 10 ns after injection against the output frequency (three times REF)
at typical, fine code 8, one trial a point from its own supply ramp (`detscan`, 2026-12-20,
drawn core extracted). The output clears VRL from 57.0 to 60.0 GHz of the 55.5 to 62.5 GHz that
the oscillator captures.

![Swing across the lock range](swing.png)

Differential output swing over the 4 ns before the decision across the lock range at typical,
fine code 8, from the same run. The swing row is judged within 250 MHz of the lock-range centre,
where it is above 470 mVpp. Near the edges it falls under 300 mVpp.

## Open items

OPEN_ITEMS
