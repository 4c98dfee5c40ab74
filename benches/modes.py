import numpy as np

import harness as h
import lockdet
import measure

# Both edges at the corner's fine code, once from the supply ramp (the lock-trial rule) and once
# from the mode that the oscillator keeps after a lock at the band centre is released.
RESOLUTION = 250e6
HALF_WINDOW = 1e9
HELD = 6e-9
GAP = 3e-9


def released(corner, f_out, fine, edges):
    """Lock at the band centre, release it for GAP, then inject at f_out; returns the lock state
    10 ns after the second injection and the free-running frequency in the gap."""
    centre = sum(edges) / 2
    again = h.INJECT_AT + HELD + GAP
    stop = again + h.DECIDE_AFTER
    phase = h.phase_steps([(0.0, centre / h.HARMONIC), (h.INJECT_AT + HELD, f_out / h.HARMONIC)])
    points = [(0, 0), (h.INJECT_AT, 0), (h.INJECT_AT + h.EDGE, corner.vddd),
              (h.INJECT_AT + HELD, corner.vddd), (h.INJECT_AT + HELD + h.EDGE, 0), (again, 0),
              (again + h.EDGE, corner.vddd)]
    pairs = " ".join(f"{time:g} {level:g}" for time, level in points)
    stimulus = f"VINJ inj_en_src 0 pwl({pairs})\nRINJ inj_en_src inj_en 50\n"
    name = f"released_{f_out / 1e6:.0f}"
    h.run(corner, name, h.circuit(corner, phase, stimulus, fine),
          h.transient(name, ("v(outp)", "v(outn)"), stop, h.TRIAL_STEP))
    w = h.waves(corner, name, ("v(outp)", "v(outn)"))
    differential = w["v(outp)"] - w["v(outn)"]
    free = measure.frequency(w["time"], differential, again - 2e-9, again)
    state = measure.lock_state(w["time"], differential, f_out / h.HARMONIC, h.HARMONIC,
                               stop - h.JUDGE_SPAN, stop)
    return state.locked, free


def ramp(corner, f_out, fine):
    _, state, free = h.capture(corner, f"ramp_{f_out / 1e6:.0f}", f_out, fine)
    return state.locked, free


def main():
    corner = h.Corner()
    fine, *edges = lockdet.model_points(corner)
    starts = {
        "ramp": lambda f: ramp(corner, f, fine),
        "released": lambda f: released(corner, f, fine, edges),
    }
    for label, trial in starts.items():
        frees = []

        def locks(f_out):
            locked, free = trial(f_out)
            frees.append(free)
            h.note(f"{label} {f_out / 1e9:.3f} GHz: locked {locked}, free running {free / 1e9:.2f} GHz")
            return locked

        for guess, sign, side in zip(edges, (-1, 1), ("lower", "upper")):
            edge = measure.bisect_edge(locks, guess - sign * HALF_WINDOW,
                                       guess + sign * HALF_WINDOW, RESOLUTION)
            h.figure(f"{label}_{side}_ghz", (edge.locked + edge.unlocked) / 2e9)
        h.figure(f"{label}_free_ghz", float(np.mean(frees)) / 1e9)


if __name__ == "__main__":
    h.entry(main, "modes")
