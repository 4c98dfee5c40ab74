from typing import NamedTuple


class Point(NamedTuple):
    coarse: int         # COARSE trim of this corner
    fine: int           # fine code that calibration settles on at 60 GHz
    edges: tuple        # capture edges at that code, Hz


# OPERATING POINTS
# COARSE puts 60 GHz near the middle of the model's band at the middle codes (4, 0 and 7 at
# typical, slow_cold and fast_hot), and calibration around the model settles on code 7 at every
# corner. The edges are the transistors' at that code, bisected to 100 MHz by the lock-trial rule
# (convergence runs at 0.5 ps, 2026-12-21, drawn core with its wiring). Every bench that takes
# an entry checks it against the circuit (the fine code locks 60 GHz, each point beyond an edge
# does not capture), so a stale entry fails the bench.
POINTS = {
    "typical": Point(coarse=4, fine=7, edges=(56.45e9, 63.15e9)),
    "slow_cold": Point(coarse=0, fine=7, edges=(55.30e9, 63.67e9)),
    "fast_hot": Point(coarse=7, fine=7, edges=(58.22e9, 63.83e9)),
}

# CROSSED CORNERS
# A part's COARSE follows its capacitors, so a crossed corner takes the trim and fine code of
# the locked corner whose capacitors it shares.
CROSSED = {
    "ss_cold_high": "slow_cold",
    "ss_hot": "slow_cold",
    "ff_hot_low": "fast_hot",
    "ss_bcs": "fast_hot",
    "ff_wcs": "slow_cold",
}
