"""The lock comparator's untrimmed offsets carried through the calibration's choice (make offsets).

A design run outside the sign-off. It takes the held lock-detector output before each decision
of one calibration run (the notes of the startup bench's calibrated_58 run) and the lock
comparator's offset in each mismatch sample of its block bench (strongarm_offset_tb.sp), and
gives for each sample the codes that LOCK_OK accepts with VRL raised by that offset, the code
that the logic's rule chooses and CAL_LOCKED. The chosen code's own decision is taken from the
same held output as in its sweep. Whether the chosen code locks cleanly is not judged here.

    python3 benches/offsets.py CALIBRATION_LOG OFFSET_FOLDER
"""
import math
import pathlib
import re
import sys
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from harness import VRL  # noqa: E402
from model.oscillator import CODES, centre  # noqa: E402

VRL_MV = VRL * 1e3
DECISION = re.compile(r"^# calibration decision at [\d.]+ ns: code (\d+), LOCK_OK ([01]), "
                      r"held output (-?[\d.]+) mV$", re.M)
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)
RAMP = re.compile(r"^ramp_ok\s*=\s*(\S+)\s*$", re.M)


class Outcome(NamedTuple):
    accepted: tuple     # codes whose held output clears VRL plus the offset
    chosen: int         # the code the logic holds at the end
    found: bool         # whether any code was accepted
    cal_locked: bool    # the chosen code's own decision


class OffsetError(RuntimeError):
    pass


def held_outputs(text):
    """Held output in mV by code from a calibration run's notes: the sweep's decision at each of
    the 16 codes, each code once."""
    held = {}
    for code, _, output in DECISION.findall(text):
        code = int(code)
        if code in held:
            raise OffsetError(f"code {code} is decided twice in the sweep")
        held[code] = float(output)
    missing = sorted(set(range(CODES)) - set(held))
    if missing:
        raise OffsetError(f"no decision at codes {missing}")
    return held


def outcome(held, offset_mv, vrl_mv=VRL_MV):
    """The logic's choice when LOCK_OK rises only above VRL plus offset_mv."""
    if sorted(held) != list(range(CODES)):
        raise OffsetError(f"held outputs are given at codes {sorted(held)}, not 0 to {CODES - 1}")
    accepted = {code: held[code] > vrl_mv + offset_mv for code in held}
    chosen, found = centre(accepted)
    return Outcome(tuple(code for code in range(CODES) if accepted[code]), chosen, found,
                   found and accepted[chosen])


def offsets(folder):
    """(sample, offset in mV) of each typical_sample_K run of the offset bench under folder."""
    found = []
    for run in sorted(pathlib.Path(folder).glob("typical_sample_*"),
                      key=lambda path: int(path.name.rsplit("_", 1)[1])):
        log = run / "run.log"
        if not log.is_file():
            raise OffsetError(f"{log} is missing")
        text = log.read_text()
        values, ramps = OFFSET.findall(text), RAMP.findall(text)
        if len(values) != 1 or len(ramps) != 1:
            raise OffsetError(f"{log} holds no single offset_mv and ramp_ok")
        try:
            value, ramp = float(values[0]), float(ramps[0])
        except ValueError:
            raise OffsetError(f"{log}: {values[0]!r} or {ramps[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise OffsetError(f"{log}: offset {value} is not finite")
        if ramp != 1:
            raise OffsetError(f"{log}: the first high decision fell outside the ramp")
        found.append((int(run.name.rsplit("_", 1)[1]), value))
    if not found:
        raise OffsetError(f"no typical_sample_K run under {folder}")
    numbers = [sample for sample, _ in found]
    if numbers != list(range(1, len(numbers) + 1)):
        raise OffsetError(f"samples {numbers} under {folder} are not 1 to {len(numbers)}: a run is missing")
    return found


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    log = pathlib.Path(argv[0])
    if not log.is_file():
        raise SystemExit(f"offsets: {log} is missing")
    try:
        held = held_outputs(log.read_text())
        samples = offsets(argv[1])
    except OffsetError as error:
        raise SystemExit(f"offsets: {error}") from None
    print("held output by code, mV: " + ", ".join(f"{code} {held[code]:.1f}" for code in range(CODES)))
    ended = 0
    for sample, offset in samples:
        result = outcome(held, offset)
        ended += result.cal_locked
        codes = " ".join(str(code) for code in result.accepted) or "none"
        print(f"sample {sample}: offset {offset:+.2f} mV, accepted {codes} "
              f"({len(result.accepted)}), chosen {result.chosen}, CAL_LOCKED {int(result.cal_locked)}")
    print(f"CAL_LOCKED high in {ended} of {len(samples)} samples")


if __name__ == "__main__":
    main(sys.argv[1:])
