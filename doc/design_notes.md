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
- Fix: 4 ps steps with sigma raised for the sinc^4 roll-off at 60 GHz (27 s).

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
  is still visible and the lock-detector rows are open.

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
- Fix: open. The lockrange fine code and window, the lockdet edges and the whole operating point
  are to be set per corner with the corner work; listed in `signoff/pending`.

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

- Seen (same run, lockdet mismatch sample 13): 1 GHz below the lower edge the detector held
  17.3 mV, under the 70 mV threshold, yet LOCK_OK was 1.
- Cause: not found yet. The comparator's offset sigma is 2.6 mV, so the likely causes are the
  kickback on the detector output seen earlier or a slip that crossed the threshold at the
  decision instant; the averaged detector figure does not show either.
- Fix: open; lock_detector_mismatch is listed.

## Track-and-hold gain under 0.4

- Seen (same run): G of 0.292 at typical, 0.197 at fast_hot and 0.425 at slow_cold, with
  0.54 to 0.60 V of clock peak on the gates.
- Cause, estimated and not yet simulated: with about 0.1 V of overdrive at a 0.5 V clock peak the
  switches conduct for about 10 ps of each 20 GHz cycle, more than half a 60 GHz period, so the
  held value is an average of the signal. The lower threshold at fast_hot widens the window.
- Fix: open; track_hold_gain is listed. A narrower window needs a gate level that tracks the
  switch threshold more closely, or a steeper clock edge.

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
