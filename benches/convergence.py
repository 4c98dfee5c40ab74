import os
from concurrent.futures import ThreadPoolExecutor

import harness as h
import lockdet
import measure

# SETTINGS
# The same lock trials at several integration steps: the free-running frequency and swing before
# injection, and both capture edges bisected to 100 MHz in a window about a guess.
# CONVERGENCE_STEPS_PS, _METHOD, _FINE, _EDGES_GHZ, _INJECT_NS and _JOBS set the run; trials go
# side by side only outside CI.
CENTRE = 60e9
HALF_WINDOW = 0.4e9
WINDOW_MOVES = 4
RESOLUTION = 100e6
FREE_SPAN = 4e-9


def settings(corner):
    steps = [float(step) * 1e-12
             for step in os.environ.get("CONVERGENCE_STEPS_PS", "1,0.5,0.25").split(",")]
    method = os.environ.get("CONVERGENCE_METHOD", h.METHOD)
    fine = int(os.environ.get("CONVERGENCE_FINE", h.point(corner).fine))
    guesses = os.environ.get("CONVERGENCE_EDGES_GHZ", "")
    edges = ([float(f) * 1e9 for f in guesses.split(",")] if guesses
             else list(lockdet.model_points(corner)[1:]))
    if len(edges) != 2:
        raise h.BenchError(f"two edge guesses are needed, not {guesses!r}")
    inject_at = float(os.environ.get("CONVERGENCE_INJECT_NS", h.INJECT_AT * 1e9)) * 1e-9
    jobs = int(os.environ.get("CONVERGENCE_JOBS", "1"))
    return steps, method, fine, edges, inject_at, jobs


def main():
    corner = h.Corner()
    steps, method, fine, guesses, inject_at, jobs = settings(corner)
    h.note(f"method {method}, fine code {fine}, steps {[s * 1e12 for s in steps]} ps, "
           f"edge guesses {[g / 1e9 for g in guesses]} GHz, injection at {inject_at * 1e9:g} ns, "
           f"{jobs} trials at a time")

    def trial(step, f_out):
        name = f"step{step * 1e15:.0f}fs_{f_out / 1e6:.0f}"
        w, state, free = h.capture(corner, name, f_out, fine, step=step, method=method,
                                   inject_at=inject_at)
        h.note(f"{step * 1e12:g} ps, {f_out / 1e9:.3f} GHz: {h.judged(state)}, free running "
               f"{free / 1e9:.3f} GHz")
        return state.locked, w

    def free_running(step):
        locked, w = trial(step, CENTRE)
        t, p, n = w["time"], w["v(outp)"], w["v(outn)"]
        span = (inject_at - FREE_SPAN, inject_at)
        frequency = measure.frequency(t, p - n, *span)
        swing = measure.differential_swing(t, p, n, *span)
        return locked, frequency, swing.differential_pp

    def edge(step, guess, sign):
        search = lambda f: trial(step, f)[0]
        window = measure.bracket_edge(search, guess - sign * HALF_WINDOW, guess + sign * HALF_WINDOW,
                                      WINDOW_MOVES)
        found = measure.bisect_edge(search, window.locked, window.unlocked, RESOLUTION, verify=False)
        return (found.locked + found.unlocked) / 2

    with ThreadPoolExecutor(jobs) as pool:
        # The finest step goes first, because its trials take longest.
        order = sorted(steps)
        free = {step: pool.submit(free_running, step) for step in order}
        edges = {(step, sign): pool.submit(edge, step, guess, sign)
                 for step in order for guess, sign in zip(guesses, (-1, 1))}
        results = {step: (free[step].result(), edges[(step, -1)].result(), edges[(step, 1)].result())
                   for step in steps}

    for step in steps:
        (locked, frequency, swing), lower, upper = results[step]
        label = f"{step * 1e15:.0f}fs"
        h.figure(f"locked_60_{label}", int(locked))
        h.figure(f"free_ghz_{label}", frequency / 1e9)
        h.figure(f"free_swing_mvpp_{label}", swing * 1e3)
        h.figure(f"lower_ghz_{label}", lower / 1e9)
        h.figure(f"upper_ghz_{label}", upper / 1e9)
        h.figure(f"lr_ghz_{label}", (upper - lower) / 1e9)
    finest = min(steps)
    for step in steps:
        error = results[step][0][1] / results[finest][0][1] - 1
        h.figure(f"free_error_pct_{step * 1e15:.0f}fs", 100 * error)


if __name__ == "__main__":
    h.entry(main, "convergence")
