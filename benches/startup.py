import harness as h
import measure

# Injection waits for a settled free-running amplitude, so start-up and the free-running
# frequency are read first, then lock is judged 10 ns after injection as in every trial.
F_OUT = 60e9
INJECT_AT = 15e-9
STOP = INJECT_AT + h.DECIDE_AFTER
FREE_WINDOW = (11e-9, 15e-9)
LOCKED_WINDOW = (STOP - h.JUDGE_SPAN, STOP)

# CALIBRATION FROM POWER-UP
# At typical the whole circuit with its logic also calibrates itself from the supply ramp, with
# REF at 58 GHz out and START 0, and is judged by the state that the logic leaves it in: CAL_DONE
# and CAL_LOCKED high, and the output locked with no second tone over the last JUDGE_SPAN. The
# run stops 10 ns after the 64th CAL_CLK edge, the specification's bound on calibration.
CALIBRATION_F_OUT = 58e9
CALIBRATION_START = 0
RELEASE = 3e-9
CALIBRATION_STOP = h.CLOCK_DELAY + 64 * h.CAL_PERIOD + 10e-9
SETTLE = 0.5e-9
RIPPLE_SPAN = 5e-9
HELD_AVERAGE = 2e-9


def main():
    corner = h.Corner()
    fine = h.point(corner).fine
    name = "startup"
    w = h.injected(corner, name, F_OUT, INJECT_AT, fine, STOP)
    t = w["time"]
    differential = w["v(outp)"] - w["v(outn)"]

    # FREE RUNNING
    start = measure.startup_time(t, differential, 0.0, *FREE_WINDOW)
    free = measure.differential_swing(t, w["v(outp)"], w["v(outn)"], *FREE_WINDOW)
    f_free = measure.frequency(t, differential, *FREE_WINDOW)

    # LOCKED
    state = measure.lock_state(t, differential, F_OUT / h.HARMONIC, h.HARMONIC, *LOCKED_WINDOW)
    envelope = measure.envelope(t, differential, *LOCKED_WINDOW)
    locked = measure.differential_swing(t, w["v(outp)"], w["v(outn)"], *LOCKED_WINDOW)
    h.note(f"fine code {fine}, injection at {INJECT_AT * 1e9:g} ns, locked after it: {state.locked}")

    h.figure("time_ns", start * 1e9)
    h.figure("free_ghz", f_free / 1e9)
    h.figure("free_swing_mvpp", free.differential_pp * 1e3)
    h.figure("free_side_peak_mv", free.peak_max * 1e3)
    h.figure("locked", int(state.locked))
    h.figure("locked_swing_mvpp", locked.differential_pp * 1e3)
    # The ripple row judges the locked envelope, so an unlocked run gives it no figure: a beat
    # with a steady envelope must not pass as a stable lock.
    if state.locked:
        h.figure("locked_ripple_pct", measure.ripple_percent(envelope.amplitudes))
    else:
        h.note(f"no lock at {F_OUT / 1e9:g} GHz, so there is no locked ripple; envelope ripple "
               f"{measure.ripple_percent(envelope.amplitudes):.1f} %")

    if corner.name == "typical":
        calibration(corner)


def calibration(corner):
    f_out, stop = CALIBRATION_F_OUT, CALIBRATION_STOP
    key = f"calibrated_{round(f_out / 1e9)}"
    vectors = ["v(outp)", "v(outn)", "v(cal_clk)", "v(fine3)", "v(fine2)", "v(fine1)",
               "v(fine0)", "v(lock_ok)", "v(inj_en)", "v(cal_done)", "v(cal_locked)",
               "v(xdut.ldp)", "v(xdut.ldn)"]
    calibration_report(corner, h.logic_run(corner, key, f_out, CALIBRATION_START, stop, vectors,
                                           RELEASE, linear=True))


def calibration_report(corner, w):
    f_out, stop = CALIBRATION_F_OUT, CALIBRATION_STOP
    key = f"calibrated_{round(f_out / 1e9)}"
    t = w["time"]
    judged_from = stop - h.JUDGE_SPAN

    # SWEEP
    # Each code change is a decision: the code left and LOCK_OK as the logic read it, with the
    # held detector output over the HELD_AVERAGE before it.
    _, made = h.logic_decisions(corner, w, stop, SETTLE)
    bits = [w[f"v(fine{bit})"] for bit in (3, 2, 1, 0)]
    held = w["v(xdut.ldp)"] - w["v(xdut.ldn)"]
    for decision in made:
        output = measure.mean_level(t, held, decision.time - HELD_AVERAGE, decision.time)
        h.note(f"calibration decision at {decision.time * 1e9:.1f} ns: code {decision.code}, "
               f"LOCK_OK {decision.decision}, held output {output * 1e3:.1f} mV")

    # END STATE
    done = measure.crossing_times(t, w["v(cal_done)"], corner.vddd / 2)
    ended = done.size > 0 and done[0] < judged_from
    cal_locked = measure.read_level(t, w["v(cal_locked)"], judged_from, corner.vddd, "CAL_LOCKED")
    code = sum(measure.read_level(t, bit, judged_from, corner.vddd, f"FINE{3 - index}")
               << (3 - index) for index, bit in enumerate(bits))
    differential = w["v(outp)"] - w["v(outn)"]
    state = measure.lock_state(t, differential, f_out / h.HARMONIC, h.HARMONIC, judged_from, stop)
    envelope = measure.envelope(t, differential, stop - RIPPLE_SPAN, stop)
    h.note(f"calibration at {f_out / 1e9:g} GHz from START {CALIBRATION_START}: CAL_DONE at "
           + (f"{done[0] * 1e9:.1f} ns" if done.size else "no time")
           + f", CAL_LOCKED {cal_locked}, FINE {code}; output {h.judged(state)}")
    if ended:
        h.figure(f"{key}_done_ns", done[0] * 1e9)
    h.figure(f"{key}_code", code)
    h.figure(f"{key}_accepted", sum(d.decision for d in made))
    h.figure(f"{key}_tone", state.tone)
    h.figure(f"{key}_ripple_pct", measure.ripple_percent(envelope.amplitudes))
    h.figure(f"{key}_locked", int(ended and cal_locked == 1 and state.locked))


if __name__ == "__main__":
    h.entry(main, "startup")
