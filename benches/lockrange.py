from concurrent.futures import ThreadPoolExecutor

import harness as h
import measure

# TRIAL
# Free running until INJ_EN rises, then judged over the last 4 ns. A slip 100 MHz beyond an edge
# of a 2 GHz range repeats every 1.6 ns, so the window holds at least two.
FINE_CODE = 8
INJECT_AT = 5e-9
STOP = 12e-9
JUDGE_FROM = 8e-9
SWING_FROM = 10e-9
STEP = 1e-12

# SEARCH
# A fixed window around 60 GHz. The search fails when 60 GHz does not lock or a window end does.
CENTRE_GUESS = 60e9
WINDOW = (55e9, 65e9)
RESOLUTION = 100e6
SWING_OFFSET = 250e6


def trial(corner, f_out, fine_code=FINE_CODE):
    name = f"trial_{fine_code}_{f_out / 1e6:.0f}"
    w = h.injected(corner, name, f_out, INJECT_AT, fine_code, STOP, STEP)
    t = w["time"]
    differential = w["v(outp)"] - w["v(outn)"]
    state = measure.lock_state(t, differential, f_out / h.HARMONIC, h.HARMONIC, JUDGE_FROM, STOP)
    h.note(f"trial {f_out / 1e9:.3f} GHz: locked {state.locked}, excursion {state.excursion:.3f} rad, "
           f"drift {state.drift / 1e6:.1f} MHz")
    return state.locked, (t, w["v(outp)"], w["v(outn)"])


def edge(corner, outside):
    found = measure.bisect_edge(lambda f: trial(corner, f)[0], CENTRE_GUESS, outside,
                                RESOLUTION, verify=False)
    return found


def main():
    corner = h.Corner()
    h.note(f"fine code {FINE_CODE}, coarse code {h.COARSE_CODE}, window {WINDOW[0] / 1e9:g} "
           f"to {WINDOW[1] / 1e9:g} GHz")

    # ENDS OF THE SEARCH
    with ThreadPoolExecutor(3) as pool:
        centre, low, high = pool.map(lambda f: trial(corner, f)[0], (CENTRE_GUESS, *WINDOW))
    if not centre:
        raise h.BenchError(f"no lock at {CENTRE_GUESS / 1e9:g} GHz, so there is no edge to bisect")
    if low or high:
        raise h.BenchError("a window end locks, so the lock range is wider than the window")

    # EDGES
    with ThreadPoolExecutor(2) as pool:
        lower, upper = pool.map(lambda f: edge(corner, f), WINDOW)
    lower_edge = (lower.locked + lower.unlocked) / 2
    upper_edge = (upper.locked + upper.unlocked) / 2
    middle = (lower_edge + upper_edge) / 2

    # SWING
    points = (middle - SWING_OFFSET, middle, middle + SWING_OFFSET)
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(lambda f: trial(corner, f), points))
    swings = []
    for f_out, (locked, (t, outp, outn)) in zip(points, results):
        if not locked:
            raise h.BenchError(f"no lock at {f_out / 1e9:.3f} GHz inside the bisected range")
        swing = measure.differential_swing(t, outp, outn, SWING_FROM, STOP)
        swings.append(swing)
        h.note(f"swing at {f_out / 1e9:.3f} GHz: {swing.differential_pp * 1e3:.0f} mVpp, "
               f"per side {swing.peak_p * 1e3:.0f} and {swing.peak_n * 1e3:.0f} mV peak")

    h.figure("fine_code", FINE_CODE)
    h.figure("lower_ghz", lower_edge / 1e9)
    h.figure("upper_ghz", upper_edge / 1e9)
    h.figure("lr_ghz", (upper_edge - lower_edge) / 1e9)
    h.figure("centre_ghz", middle / 1e9)
    h.figure("swing_mvpp", min(s.differential_pp for s in swings) * 1e3)
    h.figure("swing_centre_mvpp", swings[1].differential_pp * 1e3)
    h.figure("side_peak_mv", max(s.peak_max for s in swings) * 1e3)


if __name__ == "__main__":
    h.entry(main, "lockrange")
