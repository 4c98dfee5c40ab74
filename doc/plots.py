import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import model  # noqa: E402
SIZE = (5.0, 3.2)
DPI = 110

# TRANSISTOR BANDS
# Capture edges in GHz as (lowest, highest) of the bracket that a run left, None where the edge
# lay below the grid. At the code that calibration around the model settles on at 60 GHz (7, 7
# and 6): the lockrange runs of the clean-clone run of .ci/run of 2026-12-23 at 8015901 (trap at
# 0.5 ps with xmu 0.498, tank noise from its table, lock judged on the mean phase and a second
# tone), each edge the middle of its last 100 MHz bracket, with the drawn core extracted and the
# other blocks as schematics.
TRANSISTOR_BANDS = {
    "typical": {7: ((57.22, 57.22), (63.52, 63.52))},
    "slow_cold": {7: ((55.63, 55.63), (63.79, 63.79))},
    "fast_hot": {6: ((58.77, 58.77), (62.92, 62.92))},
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
# own supply ramp, 2026-12-21, with the former VBE reference of the oscillator tail, trap at 0.5 ps, drawn core extracted: output GHz, captured, held
# output mV, swing mVpp.
DETSCAN = [
    (56, 0, 6.50, 265.2), (56.5, 0, 8.70, 232.4), (57, 0, 5.40, 218.5), (57.5, 1, 13.90, 266.3),
    (58, 1, 36.90, 336.4), (58.5, 1, 73.50, 406.5), (59, 1, 108.50, 459.4), (59.5, 1, 130.10, 495.2),
    (60, 1, 130.90, 515.2), (60.5, 1, 115.70, 522.5), (61, 1, 92.50, 518.2), (61.5, 1, 64.90, 502.4),
    (62, 1, 32.50, 473.4), (62.5, 1, -2.40, 422.2), (63, 1, -20.80, 327.5), (63.5, 1, -11.40, 238.4),
    (64, 0, 86.10, 213.0), (64.5, 0, 3.20, 240.7),
]
VRL_MV = 39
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
