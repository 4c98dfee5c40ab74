import math

from . import lock
from .parameters import load

CODES = 16
CYCLES_PER_CODE = 3
PARK_CODE = 8
WAIT_LIMIT = 5                # edge count at which WAIT_AMP times out, as in the RTL


class Oscillator:
    """The coupled-tank oscillator, its lock detector and the two comparators, one calibration
    clock cycle a step, for the bench of the calibration logic."""

    def __init__(self, parameters, f_out, cache=None):
        self.parameters = load(parameters)
        self.f_out = float(f_out)
        self.coarse = self.parameters["primary"]["coarse"]
        timing, detector = self.parameters["timing"], self.parameters["detector"]
        self.period = timing["period"]
        self.time = timing["first_edge"] - self.period
        self.tau = 10e-9 / math.log(100 / detector["settle_pct"])
        self.held = detector["offset"]
        self.target = detector["offset"]
        self.inj_en = False
        self.fine = None
        self.locked = False
        self.mode = None          # None for the ramp mode, else the frequency it was left at
        # Bands and modes by fine code, which hang on the parameters alone, so one parameter
        # set's oscillators may share them.
        self.cache = {} if cache is None else cache

    def step(self, inj_en: bool, fine: int) -> tuple[bool, bool]:
        """Called once per 4 ns calibration clock cycle, at the falling edge where the comparators
        latch, from the first cycle after reset release, with the INJ_EN and FINE that the logic
        applied during the cycle now ending. Returns (AMP_OK, LOCK_OK) latched at that edge."""
        inj_en, fine = bool(inj_en), int(fine)
        if not 0 <= fine < CODES:
            raise ValueError(f"fine code {fine} is outside 0 to {CODES - 1}")

        # The logic changes its outputs on the rising edge, half a cycle before this one.
        self.settle(self.period / 2)
        if (inj_en, fine) != (self.inj_en, self.fine):
            self.apply(inj_en, fine)
        self.settle(self.period / 2)
        self.time += self.period

        amp_ok = self.time >= self.parameters["timing"]["amp_ok"]
        lock_ok = self.held > self.parameters["detector"]["threshold"]
        return amp_ok, lock_ok

    def settle(self, span):
        self.held = self.target + (self.held - self.target) * math.exp(-span / self.tau)

    def analysis(self, fine):
        if fine not in self.cache:
            p = self.parameters
            self.cache[fine] = {"bands": lock.intervals(p, self.coarse, fine),
                                "modes": lock.modes(p, self.coarse, fine)}
        return self.cache[fine]

    def mode_frequency(self, fine):
        found = self.analysis(fine)["modes"]
        if self.mode is None:
            return lock.ramp_mode(self.parameters, self.coarse, fine, found).frequency
        return lock.nearest_mode(self.parameters, self.coarse, fine, self.mode, found).frequency

    def apply(self, inj_en, fine):
        self.inj_en, self.fine = inj_en, fine
        offset = self.parameters["detector"]["offset"]
        bands = self.analysis(fine)["bands"]
        if not inj_en:
            self.release()
            self.target = offset
            return

        # HOLD-IN OR CAPTURE
        # A lock holds through a code step while Adler's condition holds at the new code.
        # Otherwise the oscillator runs free on its mode and captures REF when REF lies in the
        # band that holds that mode.
        if self.locked and lock.lockable(self.parameters, self.f_out, self.coarse, fine):
            band = lock.containing(bands, self.f_out)
        else:
            self.release()
            band = lock.containing(bands, self.mode_frequency(fine))
            self.locked = band is not None and band[0] <= self.f_out <= band[1]
        if band is None:
            self.target = offset
            return
        self.target = lock.detector_output(self.parameters, self.f_out, self.coarse, fine, band)

    def release(self):
        if self.locked:
            self.mode = self.f_out
        self.locked = False


# CALIBRATION
# The logic's sequence at each rising edge, as the calibration RTL runs it, so that a sweep
# can be stepped through the Oscillator without the RTL.
def calibrate(parameters, f_out, start, cycles=None, cache=None, outputs=None):
    """Run the calibration logic around the model from reset release. Returns the decisions
    [(code, accepted), ...] in order, and the chosen code with whether a run was found. cache
    is shared by the oscillators of one parameter set (see Oscillator). A list given as
    outputs receives the held output behind each decision, in the same order."""
    oscillator = Oscillator(parameters, f_out, cache)
    state, rst_meta, wait_count, amp_seen = "RESET", False, 0, False
    phase, step, accepted, inj_en, fine = 0, 0, {}, False, start
    amp_ok = lock_ok = False
    decisions, chosen = [], None
    cycle = 0
    while chosen is None and (cycles is None or cycle < cycles):
        if cycle > 0:
            next_fine = fine
            if state == "RESET":
                wait_count, amp_seen = 0, False
                if rst_meta:
                    state = "WAIT_AMP"
                next_fine = start
            elif state == "WAIT_AMP":
                if (amp_ok and amp_seen) or wait_count == WAIT_LIMIT:
                    inj_en, state = True, "INJECT"
                wait_count, amp_seen = wait_count + 1, amp_ok
            elif state == "INJECT":
                phase, step, state = 0, 0, "SWEEP"
            elif state == "SWEEP":
                if phase == CYCLES_PER_CODE - 1:
                    accepted[fine] = lock_ok
                    decisions.append((fine, lock_ok))
                    if outputs is not None:
                        outputs.append(oscillator.held)
                    if step == CODES - 1:
                        state = "DECIDE"
                    else:
                        next_fine = (fine + 1) % CODES
                    phase, step = 0, step + 1
                else:
                    phase += 1
            elif state == "DECIDE":
                chosen = centre(accepted)
            rst_meta = True
            fine = next_fine
        amp_ok, lock_ok = oscillator.step(inj_en, fine)
        cycle += 1
    return decisions, chosen


def centre(accepted):
    """Midpoint, rounded down, of the lowest longest run of accepted codes without wrap, and
    whether any code was accepted; PARK_CODE when none was."""
    best_length, best_start = 0, None
    code = 0
    while code < CODES:
        if accepted.get(code):
            first = code
            while code + 1 < CODES and accepted.get(code + 1):
                code += 1
            if code - first + 1 > best_length:
                best_length, best_start = code - first + 1, first
        code += 1
    if best_start is None:
        return PARK_CODE, False
    return best_start + (best_length - 1) // 2, True


def chosen_code(parameters, f_out, start=0):
    """The code that calibration settles on at a REF output frequency, from a whole sweep."""
    _, (code, found) = calibrate(parameters, f_out, start)
    return code, found


def expected_decisions(parameters, f_out, start, cycles):
    """The lock decisions [(code, accepted), ...] of a run of so many calibration cycles."""
    decisions, _ = calibrate(parameters, f_out, start, cycles)
    return decisions


def lock_band(parameters, fine, start="ramp", coarse=None, without=()):
    """Capture band (lower, upper) in Hz at a fine code from a starting state: "ramp" captures
    from the mode that the supply ramp starts, "locked" holds a lock made at the code below
    (code 15 for code 0), as the sweep steps codes with injection on. The band needs no
    detector, so a set without it may name it in without."""
    p = load(parameters, without)
    coarse = p["primary"]["coarse"] if coarse is None else coarse
    bands = lock.intervals(p, coarse, fine)
    if start == "ramp":
        band = lock.containing(bands, lock.ramp_mode(p, coarse, fine).frequency)
    elif start == "locked":
        before = lock.intervals(p, coarse, (fine - 1) % CODES)
        overlaps = [(max(a[0], b[0]), min(a[1], b[1])) for a in bands for b in before
                    if min(a[1], b[1]) > max(a[0], b[0])]
        band = max(overlaps, key=lambda item: item[1] - item[0]) if overlaps else None
    else:
        raise ValueError(f"unknown starting state {start!r}")
    if band is None:
        raise ValueError(f"no lock band at fine code {fine} from {start}")
    return band
