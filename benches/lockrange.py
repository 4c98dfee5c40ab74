import sys

import harness as h
import measure
import model
import tank

# SEARCH
# The fine code is the one that calibration around the model settles on at 60 GHz. Each edge is
# bisected to 100 MHz in a 0.4 GHz window that starts at the model's capture edge and reaches
# outward. Where the window does not hold the edge, it moves by its width, at most WINDOW_MOVES
# times, and the model's error shows in model_error_pct. With --wide the window doubles at each
# move, for a crossing of supply and temperature where the model's band lies some GHz from the
# transistors'; the locked corners keep the fixed window, so their bisection grid stays. The
# bisected band must hold 60 GHz, so no trial of its own is spent there.
F_TARGET = 60e9
WINDOW = 0.4e9
WINDOW_MOVES = 8
WIDE_GROWTH = 2
RESOLUTION = 100e6
SWING_OFFSET = 250e6
SWING_SPAN = 4e-9


def main():
    corner = h.Corner()
    parameters = tank.parameters(corner)
    fine, found = model.chosen_code(parameters, F_TARGET)
    if not found:
        raise h.BenchError(f"the model accepts no fine code at {F_TARGET / 1e9:g} GHz")
    predicted = model.lock_band(parameters, fine, start="ramp")
    coarse = h.point(corner).coarse
    h.note(f"coarse code {coarse}, fine code {fine} from the model, model edges "
           f"{predicted[0] / 1e9:.3f} and {predicted[1] / 1e9:.3f} GHz")

    def trial(f_out):
        w, state, free = h.capture(corner, f"trial_{f_out / 1e6:.0f}", f_out, fine)
        h.note(f"trial {f_out / 1e9:.3f} GHz: {h.judged(state)}, free running "
               f"{free / 1e9:.2f} GHz")
        return state.locked, w

    # EDGES
    growth = WIDE_GROWTH if "--wide" in sys.argv[1:] else 1
    found = []
    for guess, sign in zip(predicted, (-1, 1)):
        window = measure.bracket_edge(lambda f: trial(f)[0], guess, guess + sign * WINDOW,
                                      WINDOW_MOVES, growth)
        if len(window.trials) > 2:
            h.note(f"the window about the model's edge {guess / 1e9:.3f} GHz moved to "
                   f"{window.locked / 1e9:.3f} to {window.unlocked / 1e9:.3f} GHz")
        edge = measure.bisect_edge(lambda f: trial(f)[0], window.locked, window.unlocked,
                                   RESOLUTION, verify=False)
        found.append((edge.locked + edge.unlocked) / 2)
    lower, upper = found
    if not lower < F_TARGET < upper:
        raise h.BenchError(f"{F_TARGET / 1e9:g} GHz lies outside the capture band {lower / 1e9:.3f} "
                           f"to {upper / 1e9:.3f} GHz of fine code {fine}")
    middle = (lower + upper) / 2
    model_range = predicted[1] - predicted[0]

    h.figure("coarse_code", coarse)
    h.figure("fine_code", fine)
    h.figure("lower_ghz", lower / 1e9)
    h.figure("upper_ghz", upper / 1e9)
    h.figure("lr_ghz", (upper - lower) / 1e9)
    h.figure("model_lr_ghz", model_range / 1e9)
    h.figure("model_error_pct", 100 * abs(model_range - (upper - lower)) / (upper - lower))
    h.figure("centre_ghz", middle / 1e9)
    # The drawn core's own configuration judges the lock range alone, so it spares the swing.
    if "--no-swing" in sys.argv[1:]:
        return

    # SWING
    swings = []
    for f_out in (middle - SWING_OFFSET, middle, middle + SWING_OFFSET):
        locked, w = trial(f_out)
        if not locked:
            raise h.BenchError(f"no lock at {f_out / 1e9:.3f} GHz inside the bisected range")
        stop = w["time"][-1]
        swing = measure.differential_swing(w["time"], w["v(outp)"], w["v(outn)"],
                                           stop - SWING_SPAN, stop)
        swings.append(swing)
        h.note(f"swing at {f_out / 1e9:.3f} GHz: {swing.differential_pp * 1e3:.0f} mVpp, "
               f"per side {swing.peak_p * 1e3:.0f} and {swing.peak_n * 1e3:.0f} mV peak")

    h.figure("swing_mvpp", min(s.differential_pp for s in swings) * 1e3)
    h.figure("swing_centre_mvpp", swings[1].differential_pp * 1e3)
    h.figure("side_peak_mv", max(s.peak_max for s in swings) * 1e3)


if __name__ == "__main__":
    h.entry(main, "lockrange")
