from typing import NamedTuple


class Point(NamedTuple):
    coarse: int         # COARSE trim of this corner
    fine: int           # fine code that calibration settles on at 60 GHz
    edges: tuple        # capture edges at that code, Hz
    whole_ref: float    # whole run: output frequency, Hz
    whole_start: int    # whole run: first code of the sweep


# OPERATING POINTS
# Fine codes and capture edges at 60 GHz come from the band runs of 2026-12-20 (make bands, with
# the drawn core): 60 GHz is captured from code 4 up at typical and at every code at fast_hot, so
# calibration settles on 8 and 7 there. At slow_cold COARSE 0 centres the band (code 8 captures
# 53.75 to 62.75 GHz), where COARSE 2 left 60 GHz near the upper edge of every code and the lock
# detector read it as unlocked; codes 4, 8 and 12 read 50 to 56 mV at 60 GHz against the
# 39 mV threshold, so code 8 stands for calibration's choice. The fast_hot edges were taken at
# code 8. The whole run's REF and START put a rejected and an accepted code in its 64 ns. They
# stand in until the model predicts them. Every bench that takes an entry checks it against the
# circuit (the fine code locks 60 GHz, each edge point captures or does not, the whole run holds
# an accepted and a rejected code), so a stale entry fails the bench.
POINTS = {
    "typical": Point(coarse=4, fine=8, edges=(55.25e9, 62.75e9), whole_ref=60e9, whole_start=0),
    "slow_cold": Point(coarse=0, fine=8, edges=(53.75e9, 62.75e9), whole_ref=60.5e9, whole_start=0),
    "fast_hot": Point(coarse=7, fine=7, edges=(57.25e9, 63.0e9), whole_ref=61.5e9, whole_start=0),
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
