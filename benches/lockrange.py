import harness as h
import measure

# SEARCH
# Each edge is bisected to 100 MHz inside a window 0.75 GHz either side of its tabled value. The
# inner end must capture and the outer one must not, so a stale table fails the bench.
F_TARGET = 60e9
HALF_WINDOW = 0.75e9
RESOLUTION = 100e6
SWING_OFFSET = 250e6
SWING_SPAN = 4e-9


def main():
    corner = h.Corner()
    point = h.point(corner)
    h.note(f"coarse code {point.coarse}, fine code {point.fine}, tabled edges "
           f"{point.edges[0] / 1e9:g} and {point.edges[1] / 1e9:g} GHz")

    def trial(f_out):
        w, state, free = h.capture(corner, f"trial_{f_out / 1e6:.0f}", f_out, point.fine)
        h.note(f"trial {f_out / 1e9:.3f} GHz: locked {state.locked}, excursion "
               f"{state.excursion:.3f} rad, drift {state.drift / 1e6:.1f} MHz, free running "
               f"{free / 1e9:.2f} GHz")
        return state.locked, w

    if not trial(F_TARGET)[0]:
        raise h.BenchError(f"no capture at {F_TARGET / 1e9:g} GHz with fine code {point.fine}")

    # EDGES
    found = []
    for tabled, sign in zip(point.edges, (-1, 1)):
        inside, outside = tabled - sign * HALF_WINDOW, tabled + sign * HALF_WINDOW
        try:
            edge = measure.bisect_edge(lambda f: trial(f)[0], inside, outside, RESOLUTION)
        except measure.MeasurementError as stale:
            raise h.BenchError(f"the tabled edge {tabled / 1e9:g} GHz is stale: {stale}") from None
        found.append((edge.locked + edge.unlocked) / 2)
    lower, upper = found
    middle = (lower + upper) / 2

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

    h.figure("coarse_code", point.coarse)
    h.figure("fine_code", point.fine)
    h.figure("lower_ghz", lower / 1e9)
    h.figure("upper_ghz", upper / 1e9)
    h.figure("lr_ghz", (upper - lower) / 1e9)
    h.figure("centre_ghz", middle / 1e9)
    h.figure("swing_mvpp", min(s.differential_pp for s in swings) * 1e3)
    h.figure("swing_centre_mvpp", swings[1].differential_pp * 1e3)
    h.figure("side_peak_mv", max(s.peak_max for s in swings) * 1e3)


if __name__ == "__main__":
    h.entry(main, "lockrange")
