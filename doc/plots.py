import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import model  # noqa: E402

sys.path.insert(0, str(HERE.parent / "benches"))
from harness import VRL  # noqa: E402
SIZE = (5.0, 3.2)
DPI = 110

# TRANSISTOR BANDS
# Capture edges in GHz as (lowest, highest) of the bracket that a run left, None where the edge
# lay below the grid. At the code that calibration around the model settles on at 60 GHz (7 at
# each corner): the lockrange runs of the clean-clone run of .ci/run of 2026-12-24 at 07f0491
# (trap at 0.5 ps with xmu 0.498, tank noise from its table, lock judged on the mean phase and a
# second tone), each edge the middle of its last 100 MHz bracket, with the drawn core extracted
# and the other blocks as schematics.
TRANSISTOR_BANDS = {
    "typical": {7: ((56.95, 56.95), (63.88, 63.88))},
    "slow_cold": {7: ((54.89, 54.89), (65.08, 65.08))},
    "fast_hot": {7: ((58.58, 58.58), (63.40, 63.40))},
}

# MODEL BANDS
# Capture band from the supply ramp's mode at every fine code, from the model's parameter files
# of a signoff run (model_parameters.json in each corner's calibration folder), given on the
# command line as CORNER=PATH.
MODEL_BANDS = {}


def model_bands(corner, path):
    parameters = model.load(json.loads(pathlib.Path(path).read_text()))
    bands = {}
    for code in range(16):
        try:
            lower, upper = model.lock_band(parameters, code)
        except ValueError:
            continue
        bands[code] = (lower / 1e9, upper / 1e9)
    MODEL_BANDS[corner] = bands

# DETECTOR AND SWING
# detscan at typical, COARSE 3, fine code 7, RC phase shift at 86 ohm, one trial a point from its
# own supply ramp (make detscan, 2026-12-24, at 07f0491: the retrimmed replica and the lock
# detector shorted until injection), trap at 0.5 ps, lock judged on the mean phase and a second
# tone, drawn core extracted, other blocks schematic: output GHz, captured, held output mV, swing
# mVpp.
DETSCAN = [
    (56, 0, 4.23, 258.0), (56.5, 0, 6.00, 227.8), (57, 1, 2.40, 216.1), (57.5, 1, 11.02, 265.3),
    (58, 1, 32.98, 334.4), (58.5, 1, 68.73, 403.8), (59, 1, 104.09, 456.7),
    (59.5, 1, 127.64, 492.7), (60, 1, 131.12, 513.0), (60.5, 1, 117.44, 520.3),
    (61, 1, 94.67, 516.2), (61.5, 1, 66.83, 500.7), (62, 1, 33.74, 471.9), (62.5, 1, -2.85, 421.2),
    (63, 1, -27.78, 328.8), (63.5, 1, -16.74, 240.0), (64, 0, -12.72, 209.6),
    (64.5, 0, -6.75, 235.3),
]
VRL_MV = VRL * 1e3
SWING_LIMIT_MVPP = 300


def bands():
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.2), sharey=True)
    for axis, corner in zip(axes, ("slow_cold", "typical", "fast_hot")):
        model = MODEL_BANDS.get(corner, {})
        if model:
            codes = sorted(model)
            axis.fill_between(codes, [model[c][0] for c in codes], [model[c][1] for c in codes],
                              color="#9ecae1", label="model")
        for code, (lower, upper) in TRANSISTOR_BANDS[corner].items():
            for low, high in (lower, upper):
                if low == high:
                    axis.plot(code, low, marker="_", color="#d62728", markersize=10, mew=3)
                elif low is None:
                    axis.annotate("", (code, high - 1.0), (code, high),
                                  arrowprops={"arrowstyle": "->", "color": "#d62728"})
                else:
                    axis.plot([code, code], [low, high], color="#d62728", linewidth=3)
        axis.plot([], [], color="#d62728", linewidth=3, label="transistors")
        axis.axhline(60, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("fine code")
        axis.set_xlim(-0.5, 15.5)
    axes[0].set_ylabel("capture band, GHz")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(HERE / "lock_band.png", dpi=DPI)


def detector():
    figure, axis = plt.subplots(figsize=SIZE)
    ghz = [row[0] for row in DETSCAN]
    axis.plot(ghz, [row[2] for row in DETSCAN], marker="o", markersize=3)
    for row in DETSCAN:
        if not row[1]:
            axis.plot(row[0], row[2], marker="x", color="#d62728")
    axis.axhline(VRL_MV, color="grey", linestyle="--", linewidth=0.8)
    axis.text(55.6, VRL_MV + 3, "VRL", fontsize=7, color="grey")
    axis.set_xlabel("output frequency (3 x REF), GHz")
    axis.set_ylabel("held detector output, mV")
    axis.set_title("lock detector, typical, fine code 7 (x: not captured)", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "detector.png", dpi=DPI)


def swing():
    figure, axis = plt.subplots(figsize=SIZE)
    locked = [row for row in DETSCAN if row[1]]
    axis.plot([row[0] for row in locked], [row[3] for row in locked], marker="o", markersize=3)
    axis.axhline(SWING_LIMIT_MVPP, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("output frequency, GHz")
    axis.set_ylabel("differential swing, mVpp")
    axis.set_title("swing across the lock range, typical, fine code 7", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "swing.png", dpi=DPI)


if __name__ == "__main__":
    for argument in sys.argv[1:]:
        model_bands(*argument.split("=", 1))
    bands()
    detector()
    swing()
