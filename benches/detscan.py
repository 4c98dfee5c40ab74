import os
from concurrent.futures import ThreadPoolExecutor

import harness as h
import lockdet
import measure

# The lock detector's output 10 ns after injection against output frequency and fine code, each
# point from its own supply ramp as in lockdet. A design run: it shows where in the lock band the
# held output clears VRL. DETSCAN_POINTS ("code:GHz,..."), DETSCAN_COARSE and DETSCAN_JOBS narrow
# or spread the run outside CI; by default the corner's fine code from 56 to 62 GHz.
GRID_GHZ = (56, 57, 58, 59, 60, 61, 62)
SWING_SPAN = 4e-9


def settings(corner):
    text = os.environ.get("DETSCAN_POINTS", "")
    pairs = [item.split(":") for item in text.split(",") if item]
    if any(len(pair) != 2 for pair in pairs):
        raise h.BenchError(f"DETSCAN_POINTS {text!r} is not a list of code:GHz pairs")
    points = [(int(code), float(ghz)) for code, ghz in pairs]
    coarse = os.environ.get("DETSCAN_COARSE", "")
    jobs = int(os.environ.get("DETSCAN_JOBS", "1"))
    fine = h.point(corner).fine
    return points or [(fine, ghz) for ghz in GRID_GHZ], int(coarse) if coarse else None, jobs


def main():
    corner = h.Corner()
    points, coarse, jobs = settings(corner)
    if coarse is not None:
        name = h.CROSSED.get(corner.name, corner.name)
        h.POINTS[name] = h.point(corner)._replace(coarse=coarse)
    h.note(f"coarse code {h.point(corner).coarse}, {jobs} trials at a time")

    def one(point):
        code, ghz = point
        return lockdet.point_run(corner, f"code{code}_{ghz:g}", ghz * 1e9, code)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, points))
    for (code, ghz), result in zip(points, results):
        key = f"code{code}_{round(ghz * 1000)}mhz"
        h.figure(f"{key}_locked", int(result.locked))
        h.figure(f"{key}_mv", result.detector * 1e3)
        # -1 marks a decision that the comparator had not resolved by its bound
        h.figure(f"{key}_lock_ok", -1 if result.decision is None else result.decision)

        # SWING
        # Over the 4 ns before the decision, from the same run
        w = h.waves(corner, f"lockdet_code{code}_{ghz:g}", ("v(outp)", "v(outn)"))
        swing = measure.differential_swing(w["time"], w["v(outp)"], w["v(outn)"],
                                           lockdet.DECISION - SWING_SPAN, lockdet.DECISION)
        h.figure(f"{key}_swing_mvpp", swing.differential_pp * 1e3)


if __name__ == "__main__":
    h.entry(main, "detscan")
