from typing import NamedTuple

import numpy as np

import harness as h
import measure
import model
import tank

# POINTS
# The fine code is the one that calibration around the model settles on at 60 GHz, and both
# edges are the model's capture edges at that code from the supply ramp. Each point starts from
# its own supply ramp, as calibration does, and the comparator decides on the falling CAL_CLK
# edge 10 ns after injection. At a corner the edges are checked both ways: a point INSIDE each
# edge must capture and the point BEYOND it must not, so a stale edge fails the bench. A
# mismatch sample is judged at the nominal model's points. Mismatch can move an edge by more than
# BEYOND, so there a captured beyond point is taken again a further BEYOND out, at most FURTHER
# times, and the row judges the first point beyond each edge that is not captured.
F_TARGET = 60e9
INSIDE = 0.25e9
BEYOND = 1e9
FURTHER = 2
DECISION = h.INJECT_AT + h.DECIDE_AFTER
STOP = DECISION + h.CAL_PERIOD / 2 + 0.1e-9     # past the rising edge where the logic reads
AVERAGE = 2e-9
VECTORS = ("v(outp)", "v(outn)", "v(xdut.ldp)", "v(xdut.ldn)", "v(xdut.ado)", "v(xdut.adr)",
           "v(lock_ok)", "v(cal_clk)") + h.latch_nodes("xcmpl")


class Result(NamedTuple):
    locked: bool
    detector: float       # held LDP - LDN over the AVERAGE before the decision, V
    common: float         # detector common mode at the decision, V
    decision: object      # LOCK_OK as the logic reads it, or None when unresolved
    split: object         # latch split after the falling edge, s, or None
    running: float        # amplitude detector output just before injection, V


def mean(t, values, start, stop, what):
    window = (t >= start) & (t <= stop)
    if window.sum() < 10:
        raise h.BenchError(f"too few samples to average the {what}")
    return float(np.mean(values[window]))


def point_run(corner, label, f_out, fine):
    name = f"lockdet_{label}"
    netlist = h.circuit(corner, h.steady(f_out),
                        h.level("INJ", "inj_en", corner.vddd, start=h.INJECT_AT), fine,
                        clock_delay=h.falling_edge_delay(DECISION))
    h.run(corner, name, netlist, h.transient(name, VECTORS, STOP, h.TRIAL_STEP))
    w = h.waves(corner, name, VECTORS)
    t = w["time"]
    state = measure.lock_state(t, w["v(outp)"] - w["v(outn)"], f_out / h.HARMONIC, h.HARMONIC,
                               DECISION - h.JUDGE_SPAN, DECISION)
    detector = mean(t, w["v(xdut.ldp)"] - w["v(xdut.ldn)"], DECISION - AVERAGE, DECISION,
                    f"{label} detector output")
    running = mean(t, w["v(xdut.ado)"] - w["v(xdut.adr)"], h.INJECT_AT - AVERAGE, h.INJECT_AT,
                   f"{label} amplitude detector output")
    common = float(np.interp(DECISION, t, (w["v(xdut.ldp)"] + w["v(xdut.ldn)"]) / 2))
    falling = h.falling_edge(corner, w, DECISION + h.CAL_PERIOD / 4)
    read = h.comparator_read(corner, w, falling, "v(lock_ok)", "xcmpl")
    split = "none" if read.split is None else f"{read.split * 1e9:.3f} ns"
    h.note(f"{label} {f_out / 1e9:.3f} GHz: locked {state.locked}, detector {detector * 1e3:.1f} mV, "
           f"common mode {common * 1e3:.0f} mV at the decision, latch split {split}, LOCK_OK "
           f"{'unresolved' if read.value is None else read.value}, amplitude detector "
           f"{running * 1e3:.1f} mV before injection")
    return Result(state.locked, detector, common, read.value, read.split, running)


def model_points(corner):
    """Fine code and capture edges from the model of the corner. A mismatch sample takes the
    nominal model's edges at the operating point's code, which the corner's own run checks
    against calibration around the model, so its parameter runs leave out the detector."""
    if corner.mismatch:
        fine = h.point(corner).fine
        parameters = tank.parameters(h.nominal(corner), detector=False)
        lower, upper = model.lock_band(parameters, fine, start="ramp", without=("detector",))
        h.note(f"fine code {fine} of the operating point, nominal model edges {lower / 1e9:.3f} "
               f"and {upper / 1e9:.3f} GHz")
        return fine, lower, upper
    parameters = tank.parameters(corner)
    fine, found = model.chosen_code(parameters, F_TARGET)
    if not found:
        raise h.BenchError(f"the model accepts no fine code at {F_TARGET / 1e9:g} GHz")
    if fine != h.point(corner).fine:
        raise h.BenchError(f"calibration around the model settles on fine code {fine} at "
                           f"{F_TARGET / 1e9:g} GHz, not the operating point's {h.point(corner).fine}")
    lower, upper = model.lock_band(parameters, fine, start="ramp")
    h.note(f"fine code {fine} from the model, model edges {lower / 1e9:.3f} and {upper / 1e9:.3f} GHz")
    return fine, lower, upper


def main():
    corner = h.Corner()
    fine, lower, upper = model_points(corner)
    judged = []

    centre = point_run(corner, "centre", (lower + upper) / 2, fine)
    if not centre.locked:
        raise h.BenchError(f"the centre {(lower + upper) / 2e9:.3f} GHz of the model's band is not "
                           f"locked at {corner.name}")
    judged.append((centre, 1))

    # EDGES BOTH WAYS
    if not corner.mismatch:
        for side, edge, sign in (("lower", lower, 1), ("upper", upper, -1)):
            inside = point_run(corner, f"inside_{side}", edge + sign * INSIDE, fine)
            if not inside.locked:
                raise h.BenchError(f"{INSIDE / 1e9:g} GHz inside the model's {side} edge "
                                   f"{edge / 1e9:.3f} GHz is not captured, so the edge is stale "
                                   f"at {corner.name}")

    # BEYOND THE EDGES
    beyond = {}
    for side, edge, sign in (("below", lower, -1), ("above", upper, 1)):
        for step in range(1, (FURTHER if corner.mismatch else 0) + 2):
            label = side if step == 1 else f"{side}_{step}"
            f_out = edge + sign * step * BEYOND
            result = point_run(corner, label, f_out, fine)
            if not result.locked:
                beyond[side] = result, abs(f_out - edge)
                judged.append((result, 0))
                break
        else:
            raise h.BenchError(f"the output still locked {step * BEYOND / 1e9:g} GHz {side} the "
                               f"model's edge at {corner.name}")

    # FIGURES
    below, below_distance = beyond["below"]
    above, above_distance = beyond["above"]
    margin = measure.detector_margin(centre.detector * 1e3, below.detector * 1e3,
                                     above.detector * 1e3)
    splits = [result.split for result, _ in judged if result.split is not None]
    unresolved = sum(result.decision is None for result, _ in judged)
    h.note(f"worse edge: {margin.edge}")
    h.figure("fine_code", fine)
    h.figure("lower_model_ghz", lower / 1e9)
    h.figure("upper_model_ghz", upper / 1e9)
    h.figure("locked_mv", centre.detector * 1e3)
    h.figure("below_mv", below.detector * 1e3)
    h.figure("above_mv", above.detector * 1e3)
    h.figure("below_beyond_ghz", below_distance / 1e9)
    h.figure("above_beyond_ghz", above_distance / 1e9)
    h.figure("margin_mv", margin.margin)
    h.figure("common_min_mv", min(result.common for result, _ in judged) * 1e3)
    h.figure("amp_running_mv", min(result.running for result, _ in judged) * 1e3)
    h.figure("unresolved", unresolved)
    if splits:
        h.figure("split_max_ns", max(splits) * 1e9)
    h.figure("correct", int(all(result.decision == wanted for result, wanted in judged)))


if __name__ == "__main__":
    h.entry(main, "lockdet")
