import harness as h
import measure

# Injection waits for a settled free-running amplitude, so start-up and the free-running
# frequency are read first, then lock is judged 10 ns after injection as in every trial.
F_OUT = 60e9
INJECT_AT = 15e-9
STOP = INJECT_AT + h.DECIDE_AFTER
FREE_WINDOW = (11e-9, 15e-9)
LOCKED_WINDOW = (STOP - h.JUDGE_SPAN, STOP)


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


if __name__ == "__main__":
    h.entry(main, "startup")
