import numpy as np

import harness as h
import measure

FINE_CODE = 8
BEYOND = 1e9
STEP = 1e-12

# LOCK EDGES
# Edges of the lock range at fine code 8, coarse code 4, from the lockrange bench on the schematic
# (fast_hot from its first bisection steps, slow_cold, where that bench found no lock at 60 GHz,
# from typical). They stand in until the model predicts them. The bench checks that the centre
# locks and that both points beyond the edges do not, so a stale entry fails rather than passes.
EDGES = {
    "typical": (56.68e9, 62.46e9),
    "slow_cold": (56.68e9, 62.46e9),
    "fast_hot": (59.69e9, 64.69e9),
}

# SEGMENTS
# REF steps phase-continuously from the centre to below the lower edge, then above the upper one.
# Each segment ends 0.9 ns after a falling CAL_CLK edge, where the comparator has decided.
# Injection is off for the first ns of every segment, so each point starts free running as in
# calibration. Stepped while locked, the oscillator holds lock well beyond the capture edges.
INJECT_AT = 5e-9
SEGMENT_ENDS = (20.9e-9, 32.9e-9, 44.9e-9)
INJECTION_GAP = 1e-9
AVERAGE = 2e-9
JUDGE = 4e-9


def injection(vddd):
    points = [(0.0, 0.0), (INJECT_AT, 0.0), (INJECT_AT + h.EDGE, vddd)]
    for end in SEGMENT_ENDS[:-1]:
        points += [(end, vddd), (end + h.EDGE, 0.0), (end + INJECTION_GAP, 0.0),
                   (end + INJECTION_GAP + h.EDGE, vddd)]
    pairs = " ".join(f"{time:g} {value:g}" for time, value in points)
    return f"VINJ inj_en_src 0 pwl({pairs})\nRINJ inj_en_src inj_en 50\n"


def main():
    corner = h.Corner()
    if corner.name not in EDGES:
        raise h.BenchError(f"no lock edges for corner {corner.name}")
    lower, upper = EDGES[corner.name]
    centre = (lower + upper) / 2
    points = (centre, lower - BEYOND, upper + BEYOND)
    starts = (0.0,) + SEGMENT_ENDS[:-1]
    phase = h.phase_steps([(start, f / h.HARMONIC) for start, f in zip(starts, points)])

    name = "lockdet"
    netlist = h.circuit(corner, phase, injection(corner.vddd), FINE_CODE)
    vectors = ["v(outp)", "v(outn)", "v(xdut.ldp)", "v(xdut.ldn)", "v(lock_ok)"]
    control = h.transient(name, vectors, SEGMENT_ENDS[-1], STEP)
    h.run(corner, name, netlist, control)
    w = h.waves(corner, name, vectors)
    t = w["time"]
    differential = w["v(outp)"] - w["v(outn)"]
    detector = w["v(xdut.ldp)"] - w["v(xdut.ldn)"]

    outputs = []
    decisions = []
    for label, f_out, end, expected in zip(("centre", "below", "above"), points, SEGMENT_ENDS,
                                           (True, False, False)):
        state = measure.lock_state(t, differential, f_out / h.HARMONIC, h.HARMONIC, end - JUDGE, end)
        if state.locked != expected:
            raise h.BenchError(f"{label} point {f_out / 1e9:.3f} GHz is "
                               f"{'locked' if state.locked else 'not locked'}, so the edge table "
                               f"is wrong for {corner.name}")
        window = (t >= end - AVERAGE) & (t <= end)
        if window.sum() < 10:
            raise h.BenchError(f"too few samples to average the {label} detector output")
        outputs.append(float(np.mean(detector[window])))
        level = float(np.interp(end, t, w["v(lock_ok)"]))
        if 0.2 * corner.vddd < level < 0.8 * corner.vddd:
            raise h.BenchError(f"LOCK_OK is undecided at the end of the {label} segment")
        decisions.append(int(level > corner.vddd / 2))
        h.note(f"{label} {f_out / 1e9:.3f} GHz: detector {outputs[-1] * 1e3:.1f} mV, "
               f"LOCK_OK {decisions[-1]}")

    margin = measure.detector_margin(outputs[0] * 1e3, outputs[1] * 1e3, outputs[2] * 1e3)
    h.note(f"worse edge: {margin.edge}")
    h.figure("locked_mv", outputs[0] * 1e3)
    h.figure("below_mv", outputs[1] * 1e3)
    h.figure("above_mv", outputs[2] * 1e3)
    h.figure("margin_mv", margin.margin)
    h.figure("correct", int(decisions == [1, 0, 0]))


if __name__ == "__main__":
    h.entry(main, "lockdet")
