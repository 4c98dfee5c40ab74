import numpy as np

import harness as h
import measure

# POINTS
# The centre of the tabled range and 1 GHz beyond each edge, each from its own supply ramp so
# that every point starts from the free-running state that calibration starts from. The
# comparator decides on the falling CAL_CLK edge 10 ns after injection. Mismatch can move an edge
# by more than 1 GHz, so in a mismatch sample a beyond point that the output captures is taken
# again a further 1 GHz out, at most FURTHER times, and the sample's row judges the decisions at
# the centre and at the first point beyond each edge that the output does not capture. At a
# corner a captured beyond point fails the bench, because the corner's edge table is stale.
BEYOND = 1e9
FURTHER = 2
DECISION = h.INJECT_AT + h.DECIDE_AFTER
SETTLE = 1.3e-9
AVERAGE = 2e-9
VECTORS = ("v(outp)", "v(outn)", "v(xdut.ldp)", "v(xdut.ldn)", "v(lock_ok)")


def point_run(corner, label, f_out, fine):
    name = f"lockdet_{label}"
    netlist = h.circuit(corner, h.steady(f_out),
                        h.level("INJ", "inj_en", corner.vddd, start=h.INJECT_AT), fine,
                        clock_delay=h.falling_edge_delay(DECISION))
    h.run(corner, name, netlist, h.transient(name, VECTORS, DECISION + SETTLE, h.TRIAL_STEP))
    w = h.waves(corner, name, VECTORS)
    t = w["time"]
    state = measure.lock_state(t, w["v(outp)"] - w["v(outn)"], f_out / h.HARMONIC, h.HARMONIC,
                               DECISION - h.JUDGE_SPAN, DECISION)
    window = (t >= DECISION - AVERAGE) & (t <= DECISION)
    if window.sum() < 10:
        raise h.BenchError(f"too few samples to average the {label} detector output")
    detector = float(np.mean(w["v(xdut.ldp)"][window] - w["v(xdut.ldn)"][window]))
    common = float(np.interp(DECISION, t, (w["v(xdut.ldp)"] + w["v(xdut.ldn)"]) / 2))
    level = float(np.interp(DECISION + SETTLE, t, w["v(lock_ok)"]))
    if 0.2 * corner.vddd < level < 0.8 * corner.vddd:
        raise h.BenchError(f"LOCK_OK is undecided {SETTLE * 1e9:g} ns after the {label} decision")
    decision = int(level > corner.vddd / 2)
    h.note(f"{label} {f_out / 1e9:.3f} GHz: locked {state.locked}, detector {detector * 1e3:.1f} mV, "
           f"common mode {common * 1e3:.0f} mV at the decision, LOCK_OK {decision}")
    return state.locked, detector, common, decision


def main():
    corner = h.Corner()
    point = h.point(corner)
    lower, upper = point.edges

    locked, centre, common, decision = point_run(corner, "centre", (lower + upper) / 2, point.fine)
    if not locked:
        raise h.BenchError(f"the centre {(lower + upper) / 2e9:.3f} GHz is not locked, so the edge "
                           f"table is stale for {corner.name}")
    commons, right = [common], [decision == 1]
    beyond = {}
    for side, edge, sign in (("below", lower, -1), ("above", upper, 1)):
        for step in range(1, (FURTHER if corner.mismatch else 0) + 2):
            label = side if step == 1 else f"{side}_{step}"
            locked, detector, common, decision = point_run(corner, label,
                                                           edge + sign * step * BEYOND, point.fine)
            commons.append(common)
            if not locked:
                beyond[side] = detector
                right.append(decision == 0)
                break
        else:
            raise h.BenchError(f"the output still locked {step} GHz {side} the tabled edge, so "
                               f"the edge table is stale for {corner.name}")

    margin = measure.detector_margin(centre * 1e3, beyond["below"] * 1e3, beyond["above"] * 1e3)
    h.note(f"worse edge: {margin.edge}")
    h.figure("locked_mv", centre * 1e3)
    h.figure("below_mv", beyond["below"] * 1e3)
    h.figure("above_mv", beyond["above"] * 1e3)
    h.figure("margin_mv", margin.margin)
    h.figure("common_min_mv", min(commons) * 1e3)
    h.figure("correct", int(all(right)))


if __name__ == "__main__":
    h.entry(main, "lockdet")
