from typing import NamedTuple

import numpy as np

import harness as h
import measure
import model
import tank

# POINTS
# The fine code is the one that calibration around the model settles on at 60 GHz (a mismatch
# sample takes its corner's). Each point starts from its own supply ramp, as calibration does,
# and the comparator decides on the falling CAL_CLK edge 10 ns after injection. At a corner the
# judged points lie beyond the transistors' own edges: from the model's edge, a window of STEP
# moves out while its outer end still locks and in while its inner end does not, at most MOVES
# times, and the row judges its outer end, the first point that does not lock beside one that
# does, at most STEP beyond the transistors' edge. A mismatch sample, whose trials cost the CI
# run most of its time, is judged at the first point that does not lock stepping out by STEP
# from STEP beyond the nominal model's edge, which lies within STEP of its own edge only when the
# sample's lock reaches past that first point.
F_TARGET = 60e9
STEP = 1e9
MOVES = 8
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


def step_out(trial, edge, sign):
    """A mismatch sample's judged point: the first of edge + STEP, edge + 2 STEP, ... outward that
    does not lock, at most MOVES + 1 trials."""
    for step in range(1, MOVES + 2):
        f_out = edge + sign * step * STEP
        if not trial(f_out):
            return f_out
    raise h.BenchError(f"the output still locked {(MOVES + 1) * STEP / 1e9:g} GHz beyond the "
                       f"model's edge {edge / 1e9:.3f} GHz")


def main():
    corner = h.Corner()
    fine, lower, upper = model_points(corner)
    judged = []

    centre = point_run(corner, "centre", (lower + upper) / 2, fine)
    if not centre.locked:
        raise h.BenchError(f"the centre {(lower + upper) / 2e9:.3f} GHz of the model's band is not "
                           f"locked at {corner.name}")
    judged.append((centre, 1))

    # BEYOND THE TRANSISTORS' EDGES
    results = {}

    def trial(label):
        def run(f_out):
            results[f_out] = point_run(corner, f"{label}_{f_out / 1e6:.0f}", f_out, fine)
            return results[f_out].locked
        return run

    beyond = {}
    for side, edge, sign in (("below", lower, -1), ("above", upper, 1)):
        if corner.mismatch:
            unlocked = step_out(trial(side), edge, sign)
        else:
            try:
                found = measure.bracket_edge(trial(side), edge, edge + sign * STEP, MOVES)
            except measure.MeasurementError as error:
                raise h.BenchError(f"no lock edge {side} the model's band at {corner.name}: {error}")
            h.note(f"{side}: last locked {found.locked / 1e9:.3f} GHz, judged at the first "
                   f"unlocked {found.unlocked / 1e9:.3f} GHz")
            unlocked = found.unlocked
        # + 0.0: no -0 when the window moved in
        beyond[side] = results[unlocked], sign * (unlocked - edge) + 0.0
        judged.append((results[unlocked], 0))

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
