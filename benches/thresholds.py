import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import measure  # noqa: E402

# VRL and VRA from a design run with a seed set other than the sign-off's (make thresholds). The
# lock detector's outputs come from the trial notes of lockdet runs, so a run that failed
# still gives the trials it made: the centre must decide high and every uncaptured point beyond
# an edge low. The amplitude detector must decide high in every trial before
# injection, with the oscillator running, and low in its block bench with the tank quiet.
USAGE = ("usage: thresholds.py FOLDER... (spec/lockdet and spec/amp_detector_block folders of "
         "design runs)")
TRIAL = re.compile(r"^# (\w+) [\d.]+ GHz: locked (True|False), detector (-?[\d.]+) mV, .*"
                   r"amplitude detector (-?[\d.]+) mV before injection$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def text(path):
    if not path.is_file():
        raise SystemExit(f"thresholds: {path} is missing")
    return path.read_text()


def lockdet_run(path):
    """(centre outputs, beyond outputs, running amplitude outputs) of one lockdet run, mV."""
    trials = TRIAL.findall(text(path))
    centre = [float(detector) for label, locked, detector, _ in trials
              if label == "centre" and locked == "True"]
    if len(centre) != 1:
        raise SystemExit(f"thresholds: {path} holds no locked centre trial")
    beyond = [float(detector) for label, locked, detector, _ in trials
              if label.startswith(("below", "above")) and locked == "False"]
    return centre, beyond, [float(running) for *_, running in trials]


def amplitude_run(path):
    values = dict(FIGURE.findall(text(path)))
    try:
        return [float(values["diff_0"]) * 1e3]
    except (KeyError, ValueError):
        raise SystemExit(f"thresholds: {path} holds no diff_0 figure") from None


def collect(folders):
    """Per side, the corner values and the sample values of each set."""
    sets = {key: ([], []) for key in ("locked", "beyond", "running", "quiet")}
    for folder in folders:
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            sample = int("_sample_" in run.name)
            if folder.name == "lockdet":
                found = zip(("locked", "beyond", "running"), lockdet_run(run / "command.log"))
            else:
                found = [("quiet", amplitude_run(run / "run.log"))]
            for key, values in found:
                sets[key][sample].extend(values)
    for key, (corners, samples) in sets.items():
        if not corners or len(samples) < 2:
            raise SystemExit(f"thresholds: the {key} outputs need corner runs and sample runs")
    return sets


def report(name, result):
    print(f"{name} = {result.level:.1f} mV: worst high {result.worst_high:.1f} mV, worst low "
          f"{result.worst_low:.1f} mV, {result.high_sigma:.1f} sigma under the high samples' mean "
          f"and {result.low_sigma:.1f} sigma over the low samples' mean")


def main(argv):
    folders = [pathlib.Path(argument) for argument in argv]
    if not folders or any(folder.name not in ("lockdet", "amp_detector_block")
                          or not folder.is_dir() for folder in folders):
        raise SystemExit(USAGE)
    sets = collect(folders)
    try:
        for name, high, low in (("VRL", "locked", "beyond"), ("VRA", "running", "quiet")):
            report(name, measure.midway(sets[high][0], sets[low][0], sets[high][1], sets[low][1]))
    except measure.MeasurementError as error:
        raise SystemExit(f"thresholds: {error}") from None
    print(f"from {len(sets['locked'][0])} corner and {len(sets['locked'][1])} sample lockdet runs, "
          f"{len(sets['quiet'][0])} corner and {len(sets['quiet'][1])} sample amplitude detector runs")


if __name__ == "__main__":
    main(sys.argv[1:])
