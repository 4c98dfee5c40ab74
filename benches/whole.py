import math
from typing import NamedTuple

import harness as h
import measure
import model
import tank

STOP = 64e-9
RELEASE = 3e-9

# The run holds three whole codes after injection is enabled: START, START+1 and START+2,
# decided at about 34, 46 and 58 ns. REF and START come from the model, which must expect the
# third code accepted, so that the run ends locked, and not every code the same, because a
# comparator stuck at one level would match such a run.
LOCK_WINDOW = (52e-9, 58e-9)
SETTLE = 0.5e-9
RUN_CODES = 3
REF_GRID = [57e9 + 0.25e9 * step for step in range(25)]   # output frequencies tried, 57 to 63 GHz
START_GRID = range(16)

# MODEL ERRORS
# The largest gaps between the model and the transistors at the corners in the clean-clone run
# of 2026-12-21 at 3edf8fd: lockdet's locked centre output, and the capture edges at lockdet's
# code against lockrange's.
HELD_ERROR = 17e-3
EDGE_ERROR = 0.55e9


class Choice(NamedTuple):
    f_out: float
    start: int
    expected: dict            # the model's decision by code, over a whole sweep
    held: list                # the model's held output behind the run's decisions, V
    clearance: list           # each run code's distance from its nearest capture edge, Hz
    score: float


def operating_point(parameters):
    """The run of the grid whose expected decisions the model's own errors are least likely to
    flip. Each code of the run scores the smaller of its held output's distance from VRL in
    units of HELD_ERROR and REF's distance from that code's nearest capture edge in units of
    EDGE_ERROR, and the run scores its worst code. Ties go to the lower frequency and START."""
    threshold = parameters["detector"]["threshold"]
    coarse = parameters["primary"]["coarse"]
    edges = {code: [edge for band in model.intervals(parameters, coarse, code) for edge in band]
             for code in START_GRID}
    cache, best = {}, None
    for f_out in REF_GRID:
        for start in START_GRID:
            outputs = []
            decisions, _ = model.calibrate(parameters, f_out, start, cache=cache, outputs=outputs)
            expected = dict(decisions)
            held = dict(zip((code for code, _ in decisions), outputs))
            codes = [(start + offset) % 16 for offset in range(RUN_CODES)]
            if not expected[codes[-1]] or all(expected[code] for code in codes):
                continue
            clearance = [min((abs(f_out - edge) for edge in edges[code]), default=math.inf)
                         for code in codes]
            score = run_score([held[code] for code in codes], clearance, threshold)
            if best is None or score > best.score:
                best = Choice(f_out, start, expected, [held[code] for code in codes], clearance,
                              score)
    if best is None:
        raise h.BenchError("the model expects no run on the grid that ends accepted after a "
                           "rejected code")
    return best


def run_score(held, clearance, threshold):
    """The worst code's score: the smaller of its held output's distance from the threshold in
    units of HELD_ERROR and its clearance from a capture edge in units of EDGE_ERROR."""
    if len(held) != len(clearance) or not held:
        raise h.BenchError("a run needs one held output and one clearance for each code")
    values = [*held, *clearance, threshold]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value)
           for value in values) or any(distance < 0 for distance in clearance):
        raise h.BenchError(f"the run's held outputs {held} or clearances {clearance} are not "
                           "numbers, or a clearance is negative")
    return min(min(abs(output - threshold) / HELD_ERROR, distance / EDGE_ERROR)
               for output, distance in zip(held, clearance))


def main():
    corner = h.Corner()
    parameters = tank.parameters(corner)
    choice = operating_point(parameters)
    f_out, start, expected = choice.f_out, choice.start, choice.expected
    h.note("model: held output " + ", ".join(f"{held * 1e3:.1f}" for held in choice.held)
           + " mV, REF " + ", ".join(f"{distance / 1e9:.2f}" for distance in choice.clearance)
           + f" GHz from the codes' capture edges, score {choice.score:.2f}")
    vectors = ["v(outp)", "v(outn)", "v(cal_clk)", "v(fine3)", "v(fine2)", "v(fine1)",
               "v(fine0)", "v(lock_ok)", "v(amp_ok)", "v(inj_en)", *h.latch_nodes("xcmpl")]
    w = h.logic_run(corner, "whole", f_out, start, STOP, vectors, RELEASE)
    report(corner, w, f_out, start, expected)


def report(corner, w, f_out, start, expected):
    t = w["time"]

    # DECISIONS
    injected, made = h.logic_decisions(corner, w, STOP, SETTLE)
    if not made:
        raise h.BenchError("the logic made no decision after injection, so it did not act")
    h.note(f"REF at {f_out / h.HARMONIC / 1e9:.4g} GHz, start code {start}, "
           f"injection enabled at {injected * 1e9:.2f} ns")
    # A decision whose latch had not split by the comparators' bound counts as a mismatch,
    # whatever the SR latch still showed.
    resolved = []
    for decision in made:
        read = h.comparator_read(corner, w, h.falling_edge(corner, w, decision.time), "v(lock_ok)",
                                 "xcmpl")
        split = "none" if read.split is None else f"{read.split * 1e9:.3f} ns"
        if read.value is not None:
            if read.value != decision.decision:
                raise h.BenchError(f"LOCK_OK reads {read.value} half a period after the falling "
                                   f"edge but {decision.decision} before the rising edge at "
                                   f"{decision.time * 1e9:.2f} ns, the same instant")
            resolved.append(decision)
        h.note(f"decision at {decision.time * 1e9:.2f} ns: code {decision.code}, "
               f"LOCK_OK {decision.decision}, latch split {split}"
               f"{', unresolved' if read.value is None else ''}, model {int(expected[decision.code])}")

    # LOCK
    state = measure.lock_state(t, w["v(outp)"] - w["v(outn)"], f_out / h.HARMONIC, h.HARMONIC,
                               *LOCK_WINDOW)
    h.figure("f_out_ghz", f_out / 1e9)
    h.figure("start_code", start)
    h.figure("injection_ns", injected * 1e9)
    h.figure("decisions", len(made))
    h.figure("accepted", sum(d.decision for d in made))
    h.figure("locked", int(state.locked))
    unresolved = len(made) - len(resolved)
    h.figure("unresolved", unresolved)
    h.figure("decision_mismatches", unresolved + (measure.decision_mismatches(resolved, expected)
                                                  if resolved else 0))
    if len({int(expected[decision.code]) for decision in made}) < 2:
        raise h.BenchError("the model expects the same decision for every code of the run, so the "
                           "run cannot tell a working lock comparator from a stuck one")


if __name__ == "__main__":
    h.entry(main, "whole")
