from typing import NamedTuple


class Point(NamedTuple):
    coarse: int         # COARSE trim of this corner
    fine: int           # fine code that calibration settles on at 60 GHz


# OPERATING POINTS
# Only what the model cannot give. COARSE is a trim set at test, and the model's parameter runs
# are taken at it. It puts 60 GHz near the middle of the model's band at the middle codes. The
# fine code serves the parameter runs and the short benches that run no model (startup, power,
# jump); lockdet fails when calibration around the model settles elsewhere at 60 GHz. Capture
# edges come from the model at each run.
POINTS = {
    "typical": Point(coarse=3, fine=7),
    "slow_cold": Point(coarse=0, fine=7),
    "fast_hot": Point(coarse=7, fine=7),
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
    "tt_cold_low": "typical",
    "tt_cold_high": "typical",
    "tt_hot_low": "typical",
    "tt_hot_high": "typical",
    "ss_hot_high": "slow_cold",
    "ff_cold_low": "fast_hot",
    "ff_cold_high": "fast_hot",
}
