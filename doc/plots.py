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
# lay below the grid. Codes 0, 4, 8, 12 and 15 at typical and fast_hot: make bands, 2026-12-20,
# 2 GHz grid bisected to 0.5 GHz. Code 8 at slow_cold: bands at COARSE 0, the same day. The
# calibrated codes (9, 7 and 7): lockrange in the clean-clone run of .ci/run, 2026-12-20,
# bisected to 100 MHz. All with the drawn core extracted and the other blocks as schematics.
TRANSISTOR_BANDS = {
    "typical": {0: ((None, 56.0), (59.5, 60.0)), 4: ((None, 56.0), (61.5, 62.0)),
                8: ((55.0, 55.5), (62.5, 63.0)), 9: ((55.10, 55.10), (62.42, 62.42)),
                12: ((None, 56.0), (62.0, 63.0)), 15: ((None, 56.0), (62.0, 63.0))},
    "slow_cold": {7: ((53.74, 53.74), (62.89, 62.89)), 8: ((53.75, 53.75), (62.75, 62.75))},
    "fast_hot": {0: ((57.5, 58.0), (60.0, 62.0)), 4: ((57.0, 57.5), (63.0, 64.0)),
                 7: ((57.10, 57.10), (63.70, 63.70)), 8: ((57.0, 57.5), (63.0, 64.0)),
                 12: ((56.0, 58.0), (62.0, 64.0)), 15: ((56.0, 58.0), (62.0, 64.0))},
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
# detscan at typical, COARSE 4, fine code 8, one trial a point from its own supply ramp,
# 2026-12-20, drawn core extracted: output GHz, captured, held output mV, swing mVpp.
DETSCAN = [
    (55.0, 0, -4.69, 182.9), (55.5, 1, -0.77, 217.0), (56.0, 1, 10.06, 270.3),
    (56.5, 1, 32.74, 334.8), (57.0, 1, 66.46, 395.9), (57.5, 1, 98.32, 442.5),
    (58.0, 1, 116.88, 470.5), (58.5, 1, 118.22, 483.7), (59.0, 1, 105.80, 485.1),
    (59.5, 1, 84.84, 475.5), (60.0, 1, 59.27, 456.2), (60.5, 1, 29.36, 424.8),
    (61.0, 1, -3.69, 375.3), (61.5, 1, -28.42, 303.5), (62.0, 1, -32.26, 233.7),
    (62.5, 1, -17.07, 187.8), (63.0, 0, -10.50, 169.5),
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
    axis.text(55.1, VRL_MV + 3, "VRL", fontsize=7, color="grey")
    axis.set_xlabel("output frequency (3 x REF), GHz")
    axis.set_ylabel("held detector output, mV")
    axis.set_title("lock detector, typical, fine code 8 (x: not captured)", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "detector.png", dpi=DPI)


def swing():
    figure, axis = plt.subplots(figsize=SIZE)
    locked = [row for row in DETSCAN if row[1]]
    axis.plot([row[0] for row in locked], [row[3] for row in locked], marker="o", markersize=3)
    axis.axhline(SWING_LIMIT_MVPP, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("output frequency, GHz")
    axis.set_ylabel("differential swing, mVpp")
    axis.set_title("swing across the lock range, typical, fine code 8", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "swing.png", dpi=DPI)


if __name__ == "__main__":
    for argument in sys.argv[1:]:
        model_bands(*argument.split("=", 1))
    bands()
    detector()
    swing()
