import dataclasses
import json
import os
import pathlib
import sys
from typing import Protocol

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "calibration.sv"
BENCHES = ROOT / "benches"

PERIOD_NS = 4
CODES = 16
DWELL = 3
PARK_CODE = 8
WAIT_FIRST = 4                # earliest edge that can leave WAIT_AMP
WAIT_LAST = 8                 # edge of the WAIT_AMP time-out
WORST_CYCLES = WAIT_LAST + 1 + CODES * DWELL + 1 + DWELL
CYCLE_LIMIT = 64              # the specification's limit
SETUP_VARIABLE = "CALIBRATION_SETUP"

_clocks = {}                  # one running clock per toplevel


class Oscillator(Protocol):
    def step(self, inj_en: bool, fine: int) -> tuple[bool, bool]:
        """Called once per 4 ns calibration clock cycle, at the falling edge where the comparators
        latch, from the first cycle after reset release, with the INJ_EN and FINE that the logic
        applied during the cycle now ending. Returns (AMP_OK, LOCK_OK) latched at that edge."""


@dataclasses.dataclass
class CalibrationResult:
    """One calibration from reset release. Lists hold one entry per rising edge after release,
    first edge first: the outputs just after the edge and the comparator levels sampled at it."""

    start: int
    cycles: int | None = None       # edge at which CAL_DONE was first high, None if never
    fine: int | None = None         # FINE at that edge
    cal_locked: bool | None = None  # CAL_LOCKED at that edge
    cal_done: bool = False          # CAL_DONE at the last edge run
    codes: list = dataclasses.field(default_factory=list)
    inj_en: list = dataclasses.field(default_factory=list)
    done: list = dataclasses.field(default_factory=list)
    locked: list = dataclasses.field(default_factory=list)
    amp_ok: list = dataclasses.field(default_factory=list)
    lock_ok: list = dataclasses.field(default_factory=list)
    unknown_edge: int | None = None  # first edge with an unknown output, which ends the run

    def as_dict(self):
        return dataclasses.asdict(self)


# STAND-IN OSCILLATOR
class TableOscillator:
    """Decisions from tables instead of a model.

    accepted: codes that capture during the sweep.
    amp_after: cycles before AMP_OK is returned high, None for never.
    confirm: LOCK_OK of a code applied after every code has been swept, by code. A code that is
        absent keeps its sweep decision.
    settle: cycles after each code change (and after INJ_EN rises) in which LOCK_OK reads the
        wrong way, so that only a decision taken late in the dwell is right.
    """

    def __init__(self, accepted=(), amp_after=0, confirm=None, settle=0):
        self.accepted = {int(code) for code in accepted}
        self.amp_after = amp_after
        self.confirm = {int(code): bool(value) for code, value in (confirm or {}).items()}
        self.settle = settle
        self.count = 0
        self.code = None
        self.injected = False
        self.on_code = 0
        self.swept = set()
        self.after_sweep = False

    @classmethod
    def from_dict(cls, table):
        unknown = set(table) - {"accepted", "amp_after", "confirm", "settle"}
        if unknown:
            raise ValueError(f"unknown oscillator table keys {sorted(unknown)}")
        return cls(**table)

    def step(self, inj_en, fine):
        self.count += 1
        if fine != self.code or (inj_en and not self.injected):
            if fine != self.code and len(self.swept) == CODES:
                self.after_sweep = True
            self.code = fine
            self.on_code = 0
        self.injected = inj_en
        self.on_code += 1

        amp_ok = self.amp_after is not None and self.count > self.amp_after
        if not inj_en:
            return amp_ok, False
        self.swept.add(fine)

        lock_ok = fine in self.accepted
        if self.after_sweep:
            lock_ok = self.confirm.get(fine, lock_ok)
        if self.on_code <= self.settle:
            lock_ok = not lock_ok
        return amp_ok, lock_ok


# ENVIRONMENT
class CalibrationEnv:
    """Runs the calibration logic (toplevel calibration) around an oscillator object.

    The clock runs at 4 ns. RST_N is held low for reset_cycles, with START applied and both
    comparator inputs low, and is released at a falling edge. From then on, at every falling edge,
    the oscillator is stepped with the INJ_EN and FINE in force and its answer is driven onto
    AMP_OK and LOCK_OK, so the logic samples it at the next rising edge. The run ends hold_cycles
    after CAL_DONE, or after max_cycles edges.
    """

    def __init__(self, dut, oscillator, start, max_cycles=80, hold_cycles=3, reset_cycles=4):
        self.dut = dut
        self.oscillator = oscillator
        self.start = int(start)
        self.max_cycles = int(max_cycles)
        self.hold_cycles = int(hold_cycles)
        self.reset_cycles = int(reset_cycles)

    async def run(self):
        from cocotb.clock import Clock
        from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

        dut = self.dut
        if dut._path not in _clocks:
            _clocks[dut._path] = Clock(dut.clk, PERIOD_NS, unit="ns")
            _clocks[dut._path].start()

        # RESET
        dut.rst_n.value = 0
        dut.start.value = self.start
        dut.amp_ok.value = 0
        dut.lock_ok.value = 0
        for _ in range(self.reset_cycles):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1

        result = CalibrationResult(start=self.start)
        amp_ok = lock_ok = False
        for edge in range(1, self.max_cycles + 1):
            await RisingEdge(dut.clk)
            await ReadOnly()
            outputs = [dut.inj_en.value, dut.fine.value, dut.cal_done.value, dut.cal_locked.value]
            if not all(value.is_resolvable for value in outputs):
                result.unknown_edge = edge
                break
            inj_en, fine, done, locked = (int(value) for value in outputs)
            result.codes.append(fine)
            result.inj_en.append(bool(inj_en))
            result.done.append(bool(done))
            result.locked.append(bool(locked))
            result.amp_ok.append(amp_ok)
            result.lock_ok.append(lock_ok)
            result.cal_done = bool(done)
            if done and result.cycles is None:
                result.cycles = edge
                result.fine = fine
                result.cal_locked = bool(locked)
            if result.cycles is not None and edge >= result.cycles + self.hold_cycles:
                break

            await FallingEdge(dut.clk)
            amp_ok, lock_ok = self.oscillator.step(bool(inj_en), fine)
            amp_ok, lock_ok = bool(amp_ok), bool(lock_ok)
            dut.amp_ok.value = int(amp_ok)
            dut.lock_ok.value = int(lock_ok)

        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        return result


# REFERENCE
def chosen_code(accepted):
    """Midpoint, rounded down, of the lowest longest run of accepted codes without wrap, or None."""
    best_length = best_low = 0
    length = low = 0
    for code in range(CODES):
        if code in accepted:
            if length == 0:
                low = code
            length += 1
            if length > best_length:
                best_length, best_low = length, low
        else:
            length = 0
    if best_length == 0:
        return None
    return (2 * best_low + best_length - 1) // 2


def expected_outputs(start, amp_ok, lock_ok):
    """Outputs (inj_en, fine, cal_done, cal_locked) after each edge, from the comparator levels
    sampled at each edge, as the sequence prescribes them."""
    edges = len(amp_ok)
    leave = WAIT_LAST
    for edge in range(WAIT_FIRST, WAIT_LAST + 1):
        if edge <= edges and amp_ok[edge - 1] and amp_ok[edge - 2]:
            leave = edge
            break

    accepted = set()
    for offset in range(CODES):
        edge = leave + 1 + DWELL * (offset + 1)
        if edge <= edges and lock_ok[edge - 1]:
            accepted.add((start + offset) % CODES)
    chosen = chosen_code(accepted)
    final = PARK_CODE if chosen is None else chosen
    decide = leave + 1 + CODES * DWELL + 1
    confirm = decide + DWELL
    confirmed = chosen is not None and confirm <= edges and lock_ok[confirm - 1]

    outputs = []
    for edge in range(1, edges + 1):
        since = edge - leave
        if since < 0:
            fine = start
        elif since <= CODES * DWELL:
            fine = (start + max(since - 1, 0) // DWELL) % CODES
        elif edge < decide:
            fine = (start + CODES - 1) % CODES
        else:
            fine = final
        outputs.append((since >= 0, fine, edge >= confirm, edge >= confirm and confirmed))
    return outputs


# CHECKS
def check_run(result):
    """Checks that any run must pass, as (name, passed, detail) tuples."""
    checks = []
    start = result.start

    done = result.cycles is not None
    detail = f"cycles {result.cycles}"
    if result.unknown_edge is not None:
        detail += f", unknown output at edge {result.unknown_edge}"
    checks.append(("cal_done", done and result.cal_done, detail))
    checks.append(("worst_case_cycles", done and result.cycles <= WORST_CYCLES,
                   f"{result.cycles} against {WORST_CYCLES}"))
    checks.append(("cycle_limit", done and result.cycles <= CYCLE_LIMIT,
                   f"{result.cycles} against {CYCLE_LIMIT}"))

    # every code three cycles from START upward
    rise = next((edge for edge, inj in enumerate(result.inj_en, 1) if inj), None)
    want = [(start + offset) % CODES for offset in range(CODES) for _ in range(DWELL)]
    if rise is None:
        checks.append(("dwell", False, "INJ_EN never rose"))
    else:
        seen = result.codes[rise:rise + CODES * DWELL]
        wrong = next((index for index, (code, expected) in enumerate(zip(seen, want))
                      if code != expected), None)
        if wrong is None and len(seen) < len(want):
            wrong = len(seen)
        detail = "" if wrong is None else (
            f"edge {rise + 1 + wrong}: FINE {seen[wrong] if wrong < len(seen) else None}, "
            f"expected {want[wrong]} (runs {runs(result.codes[rise - 1:])})")
        checks.append(("dwell", wrong is None, detail))

    # every edge against the sequence
    expected = expected_outputs(start, result.amp_ok, result.lock_ok)
    observed = list(zip(result.inj_en, result.codes, result.done, result.locked))
    wrong = next((edge for edge, (got, want_edge) in enumerate(zip(observed, expected), 1)
                  if tuple(got) != tuple(want_edge)), None)
    detail = "" if wrong is None else (
        f"edge {wrong}: (inj_en, fine, done, locked) {observed[wrong - 1]}, "
        f"expected {expected[wrong - 1]}")
    checks.append(("sequence", wrong is None and len(observed) > 0, detail))

    # DONE holds its outputs
    held = done and all(code == result.fine and locked == result.cal_locked and finished
                        for code, locked, finished in zip(result.codes[result.cycles - 1:],
                                                          result.locked[result.cycles - 1:],
                                                          result.done[result.cycles - 1:]))
    checks.append(("done_holds", held, ""))
    return checks


def check_expected(result, expect):
    """Checks of a run against hand-worked figures: fine, cal_locked and cycles, where given."""
    checks = []
    for key, got in (("fine", result.fine), ("cal_locked", result.cal_locked),
                     ("cycles", result.cycles)):
        if key in expect:
            checks.append((f"expected_{key}", got is not None and got == expect[key],
                           f"{got}, expected {expect[key]}"))
    return checks


def runs(codes):
    """Codes as (code, length) runs, for messages."""
    out = []
    for code in codes:
        if out and out[-1][0] == code:
            out[-1][1] += 1
        else:
            out.append([code, 1])
    return [tuple(run) for run in out]


# RUNNER
def load_setup():
    """The setup that run_cocotb wrote, read inside a test module."""
    path = os.environ.get(SETUP_VARIABLE)
    if not path:
        raise RuntimeError(f"{SETUP_VARIABLE} is not set")
    return json.loads(pathlib.Path(path).read_text())


def run_cocotb(test_module, run_dir, setup, module_dirs=(BENCHES,), seed=1):
    """Builds the logic with Icarus and runs a cocotb test module in run_dir.

    setup is written to run_dir/setup.json, and the test module reads it with load_setup(). It
    must hold max_cycles, the count of edges after which a run stops. Returns the number of
    tests run, and raises RuntimeError when the simulation ends abnormally, a test fails or no
    test ran.
    """
    from cocotb_tools.runner import get_results, get_runner

    run_dir = pathlib.Path(run_dir).resolve()
    inside = run_dir.is_relative_to(ROOT) and not run_dir.is_relative_to(ROOT / "build")
    if inside:
        raise RuntimeError(f"run folder {run_dir} lies in the source tree")
    if "max_cycles" not in setup:
        raise RuntimeError("setup has no max_cycles")
    run_dir.mkdir(parents=True, exist_ok=True)
    setup_path = run_dir / "setup.json"
    setup_path.write_text(json.dumps(setup, indent=1))

    for folder in module_dirs:
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="calibration", build_dir=run_dir / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=run_dir / "build.log")
    results_xml = runner.test(test_module=test_module, hdl_toplevel="calibration",
                              hdl_toplevel_lang="verilog", build_dir=run_dir / "sim_build",
                              test_dir=run_dir, results_xml=str(run_dir / "results.xml"),
                              extra_env={SETUP_VARIABLE: str(setup_path)}, seed=seed,
                              log_file=run_dir / "test.log")
    tests, failed = get_results(pathlib.Path(results_xml))
    if tests == 0 or failed:
        raise RuntimeError(f"cocotb ran {tests} tests, {failed} failed (see {run_dir}/test.log)")
    return tests
