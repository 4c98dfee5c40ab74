import os
from concurrent.futures import ThreadPoolExecutor

import harness as h
import measure

# SEARCH
# A 2 GHz grid finds the captured run at each code, then each edge is bisected to 500 MHz.
# BANDS_CODES, BANDS_COARSE and BANDS_GRID_GHZ narrow the run, BANDS_JOBS runs trials side by
# side outside CI.
CODES = (0, 4, 8, 12, 15)
GRID = tuple(f * 1e9 for f in range(56, 65, 2))
RESOLUTION = 500e6


def settings():
    codes = tuple(int(code) for code in os.environ.get("BANDS_CODES", "").split(",") if code)
    coarse = os.environ.get("BANDS_COARSE", "")
    jobs = int(os.environ.get("BANDS_JOBS", "1"))
    grid = tuple(float(f) * 1e9 for f in os.environ.get("BANDS_GRID_GHZ", "").split(",") if f)
    return codes or CODES, int(coarse) if coarse else None, jobs, grid or GRID


def main():
    corner = h.Corner()
    codes, coarse, jobs, grid = settings()
    coarse = h.point(corner).coarse if coarse is None else coarse
    h.note(f"coarse code {coarse}, fine codes {codes}, {jobs} trials at a time")

    def trial(code, f_out):
        _, state, free = h.capture(corner, f"band_{coarse}_{code}_{f_out / 1e6:.0f}", f_out, code,
                                   coarse_code=coarse)
        h.note(f"code {code} at {f_out / 1e9:.3f} GHz: {h.judged(state)}, free running "
               f"{free / 1e9:.2f} GHz")
        return state.locked, free

    with ThreadPoolExecutor(jobs) as pool:
        # GRID
        tasks = [(code, f) for code in codes for f in grid]
        results = dict(zip(tasks, pool.map(lambda task: trial(*task), tasks)))

        # EDGES
        def edges(code):
            locked = [f for f in grid if results[(code, f)][0]]
            if not locked or len(grid) < 2:
                return None
            # The widest run of adjacent captured grid points is the band.
            runs, current = [], [locked[0]]
            for f in locked[1:]:
                if f - current[-1] < 2.5e9:
                    current.append(f)
                else:
                    runs.append(current)
                    current = [f]
            runs.append(current)
            band = max(runs, key=len)
            found = []
            for inside, outside in ((band[0], band[0] - 2e9), (band[-1], band[-1] + 2e9)):
                if outside < grid[0] or outside > grid[-1]:
                    found.append(None)
                    continue
                edge = measure.bisect_edge(lambda f: trial(code, f)[0], inside, outside, RESOLUTION,
                                           verify=False)
                found.append((edge.locked + edge.unlocked) / 2)
            return found

        found = dict(zip(codes, pool.map(edges, codes)))

    for code in codes:
        free = [results[(code, f)][1] for f in grid]
        h.figure(f"code{code}_free_ghz", sum(free) / len(free) / 1e9)
        if (code, 60e9) in results:
            h.figure(f"code{code}_locks_60", int(results[(code, 60e9)][0]))
        if found[code] is None:
            h.note(f"code {code}: no band bisected")
            continue
        lower, upper = found[code]
        if lower is not None:
            h.figure(f"code{code}_lower_ghz", lower / 1e9)
        if upper is not None:
            h.figure(f"code{code}_upper_ghz", upper / 1e9)
        if lower is not None and upper is not None:
            h.figure(f"code{code}_lr_ghz", (upper - lower) / 1e9)


if __name__ == "__main__":
    h.entry(main, "bands")
