import copy
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
from typing import NamedTuple

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import measure  # noqa: E402
from ip import tank_noise  # noqa: E402
from points import CROSSED, POINTS  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Sources and loads around the IP
REF_EMF_PEAK = 0.225          # 450 mVpp single-ended EMF behind 50 ohm
CAL_PERIOD = 4e-9             # 250 MHz calibration clock
CLOCK_DELAY = 2e-9            # first rising CAL_CLK edge
EDGE = 50e-12
# THRESHOLDS
# VRA lies midway between the lowest amplitude-detector output of a running oscillator (48.8 mV)
# and the highest with the tank quiet (3.1 mV), over the corners and 16 samples of seed set 1000
# (make thresholds). VRL lies about midway between the highest output 1 GHz or less beyond a lock
# edge in lockdet (15.5 mV, with the detector shorted until injection) and the top of the window
# at 58 GHz at typical (44.3 mV), so that the lock comparator's untrimmed offset of up to 9.25 mV
# either way leaves calibration a code there (design notes, 'VRL between the outputs beyond an
# edge and the window at 58 GHz').
VRL = 0.030                   # lock threshold, differential
VRA = 0.026                   # amplitude threshold, differential
HARMONIC = 3

# LOCK TRIAL
# A trial starts from the supply ramp, runs free until INJ_EN rises at 10 ns and is judged over
# the last 4 ns before calibration would decide, 10 ns after injection. Start-up takes up to
# 6.4 ns (slow_cold), and injection at 8 ns moved the upper edge (design notes). The output is
# locked when the mean phase of its crossings against three times REF holds over four 1 ns
# spans and no other tone near the carrier reaches a quarter of it (measure.lock_state): near
# the edges the oscillator's own mode grows back beside the forced carrier while the mean phase
# still holds (design notes, 'Lock judged by single crossings').
INJECT_AT = 10e-9
DECIDE_AFTER = 10e-9
JUDGE_SPAN = 4e-9

# COMPARATOR DECISIONS
# The logic samples AMP_OK and LOCK_OK just before the rising CAL_CLK edge, half a period after
# the falling edge where the comparators decide. The SR latch behind each StrongARM holds the
# previous cycle's decision, so a decision counts only when the StrongARM's latch nodes have split
# by 80% of VDDD within 1.5 ns of the falling edge, the delay that the logic's timing constraint
# allows the comparators.
READ_AHEAD = 20e-12
DECISION_BOUND = 1.5e-9
SPLIT_FRACTION = 0.8

# INTEGRATION
# Trapezoidal at 0.5 ps for every transient. Gear damps and slows the tank (a lone Q-12 tank at
# 60 GHz reads Q 9.8 at 57.45 GHz with gear at 1 ps), and trap at 1 ps still reads it 1% low;
# the convergence run in the design notes sets this step. xmu damps trap slightly (see options).
METHOD = "trap"
TRIAL_STEP = 0.5e-12
XMU = 0.498

BLOCKS = ("core", "coarse_bank", "bias", "amp_detector", "lock_detector", "strongarm", "bank_driver")


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner and the files that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"signoff variable {missing} is not set") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        # A mismatch sample's header loads the kit's mismatch model sections.
        self.mismatch = "_mismatch" in self.header.read_text()
        self.prepare()

    def prepare(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        init = self.folder / ".spiceinit"
        init.write_text("set ng_nomodcheck\n" + "".join(
            f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}\n" for name in OSDI))


class Read(NamedTuple):
    value: object           # 0 or 1, or None when the comparator did not resolve
    split: object           # latch split after the falling edge, s, or None


def latch_nodes(comparator):
    return (f"v(xdut.{comparator}.la)", f"v(xdut.{comparator}.lb)")


def falling_edge(corner, w, before):
    """The last falling CAL_CLK edge at the IP's pin before an instant."""
    edges = measure.crossing_times(w["time"], w["v(cal_clk)"], corner.vddd / 2, rising=False)
    edges = edges[edges < before]
    if edges.size == 0:
        raise BenchError(f"no falling CAL_CLK edge before {before * 1e9:.2f} ns")
    return float(edges[-1])


def comparator_read(corner, w, falling, output, comparator):
    """A comparator's output as the logic reads it after the decision at a falling edge."""
    first, second = latch_nodes(comparator)
    split = measure.latch_split(w["time"], w[first], w[second], falling,
                                falling + CAL_PERIOD / 2, SPLIT_FRACTION * corner.vddd)
    if split is None or split > DECISION_BOUND:
        return Read(None, split)
    try:
        value = measure.read_level(w["time"], w[output], falling + CAL_PERIOD / 2 - READ_AHEAD,
                                   corner.vddd, output)
    except measure.MeasurementError:
        return Read(None, split)
    return Read(value, split)


def nominal(corner):
    """The corner without mismatch, in a folder of its own: the kit's sections without
    "_mismatch". A block run draws its mismatch by instance order, so a mismatch sample's block
    runs would not share the draws of its own trials."""
    same = copy.copy(corner)
    same.folder = corner.folder / "nominal"
    same.mismatch = False
    same.prepare()
    same.header = same.folder / "header.spice"
    text = corner.header.read_text()
    same.header.write_text(re.sub(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text))
    if "_mismatch" in same.header.read_text():
        raise BenchError(f"mismatch sections are left in the nominal header of {corner.name}")
    return same


def figure(name, value):
    """Print one figure the way signoff reads it."""
    if value is None or value != value:
        raise BenchError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    """Print a line that signoff does not take as a figure."""
    print("# " + text.replace("=", ":"), flush=True)


def point(corner):
    name = CROSSED.get(corner.name, corner.name)
    if name not in POINTS:
        raise BenchError(f"no operating point for corner {corner.name}")
    return POINTS[name]


def top(corner, logic=False):
    """Header, the signoff cell netlist, the schematics of the blocks that it lacks (a
    configuration that holds only the drawn core), and the levels above it."""
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", corner.netlist.read_text()))
    defined = {name.lower() for name in defined}
    lines = [f"* pucora bench at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'ip' / (block + '.spice')}" for block in BLOCKS
              if block not in defined]
    lines += [f".include {ROOT / 'ip/pucora.spice'}"]
    if logic:
        lines += [f".include {STDCELL}", f".include {ROOT / 'ip/calibration.spice'}"]
    return "\n".join(lines) + "\n"


def supplies(vdd, vddd, ramp=0.5e-9):
    return (f"VDD vdd 0 pwl(0 0 {ramp:g} {vdd:g})\n"
            f"VDDD vddd 0 pwl(0 0 {ramp:g} {vddd:g})\n"
            "* IBIAS from an outside mirror with 1 Mohm output resistance\n"
            f"IIB vdd ibias pwl(0 0 {ramp:g} 50u)\n"
            "RIB vdd ibias 1meg\n")


def reference(phase_expression):
    """REF as 450 mVpp EMF behind 50 ohm, with the phase given as an expression of time."""
    return (f"BREF refs 0 v={REF_EMF_PEAK:g}*sin({phase_expression})\n"
            "RREF refs ref 50\n")


def phase_steps(steps):
    """Phase-continuous REF phase for [(start time, REF frequency), ...] from time 0."""
    terms = []
    accumulated = 0.0
    for index, (start, frequency) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else None
        piece = f"({float(accumulated)!r}+6.283185307179586*{float(frequency)!r}*(time-{float(start)!r}))"
        terms.append((start, end, piece))
        if end is not None:
            accumulated += 2 * 3.141592653589793 * frequency * (end - start)
    expression = terms[-1][2]
    for start, end, piece in reversed(terms[:-1]):
        expression = f"(time<{end!r} ? {piece} : {expression})"
    return expression


def clock(name, node, vddd, delay=CLOCK_DELAY, period=CAL_PERIOD):
    high = period / 2 - EDGE
    return (f"V{name} {node}_src 0 pulse(0 {vddd:g} {delay:g} {EDGE:g} {EDGE:g} {high:g} {period:g})\n"
            f"R{name} {node}_src {node} 50\n")


def level(name, node, value, start=None):
    """A logic or reference level through 50 ohm, stepped at start when given."""
    if start is None:
        return f"V{name} {node}_src 0 {value:g}\nR{name} {node}_src {node} 50\n"
    return (f"V{name} {node}_src 0 pwl(0 0 {start:g} 0 {start + EDGE:g} {value:g})\n"
            f"R{name} {node}_src {node} 50\n")


def code_levels(prefix, code, bits, vddd):
    return "".join(level(f"{prefix}{bit}", f"{prefix}{bit}", vddd if code >> bit & 1 else 0.0)
                   for bit in range(bits))


def loads():
    """Mixer LO port on each output, and the thresholds of the two comparators."""
    return ("* mixer LO port, 20 fF gate with 25 ohm a side\n"
            "CLOP outp lop 20f\nRLOP lop 0 25\nCLON outn lon 20f\nRLON lon 0 25\n"
            f"VRLP vrl_p 0 {0.30 + VRL / 2:g}\nVRLN vrl_n 0 {0.30 - VRL / 2:g}\n"
            f"VRAP vra_p 0 {0.30 + VRA / 2:g}\nVRAN vra_n 0 {0.30 - VRA / 2:g}\n")


def steady(f_out):
    """REF phase for an output frequency f_out, locked at the third harmonic."""
    return f"6.283185307179586*{float(f_out) / HARMONIC!r}*time"


def falling_edge_delay(instant, period=CAL_PERIOD):
    """The CAL_CLK delay that puts a falling edge, where the comparators decide, at instant."""
    delay = (instant - period / 2) % period
    # A delay a rounding error short of the period is the same clock as no delay.
    return 0.0 if period - delay < 1e-15 else delay


def circuit(corner, phase, stimulus, fine_code=None, logic=False, coarse_code=None,
            clock_delay=CLOCK_DELAY):
    """The IP with its sources and loads: REF with the given phase, CAL_CLK, and the bench's own
    source lines (INJ_EN, or RST_N when the logic runs). FINE is set to fine_code unless the
    logic drives it, and COARSE to the corner's trim unless coarse_code is given."""
    coarse = point(corner).coarse if coarse_code is None else coarse_code
    text = (top(corner, logic) + supplies(corner.vdd, corner.vddd) + dut() + reference(phase)
            + clock("CLK", "cal_clk", corner.vddd, clock_delay) + stimulus
            + code_levels("coarse", coarse, 3, corner.vddd) + loads())
    if fine_code is not None:
        text += code_levels("fine", fine_code, 4, corner.vddd)
    return text


def entry(main, name):
    """Run a bench's main and turn a failure into a message and a non-zero exit. The CPU time of
    its simulations and its wall time go into the log as a note."""
    began = time.monotonic()
    try:
        main()
    except (BenchError, measure.MeasurementError) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"{name} cost {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes in simulation, "
             f"{(time.monotonic() - began) / 60:.1f} minutes of wall time")


def dut():
    return ("XDUT vdd 0 vddd ref outp outn ibias coarse2 coarse1 coarse0 cal_clk\n"
            "+ vra_p vra_n vrl_p vrl_n amp_ok lock_ok inj_en fine3 fine2 fine1 fine0 pucora\n")


def options(method=METHOD):
    # rshunt gives the extracted core's nodes that hang on coupling capacitors alone a DC path;
    # without it the step control stalls on them and a trial runs four times longer.
    # xmu 0.498 damps trap a little: without it the tank-injection parameter run at slow_cold
    # stopped on 'timestep too small' at 0.46 ns, and it costs the lone Q-12 tank 0.9% of its Q
    # (11.89 against 11.99) and 0.002% of its frequency.
    return f".options method={method} reltol=1e-3 abstol=1e-10 rshunt=1e12 xmu={XMU}\n"


def run(corner, name, netlist, control, method=METHOD):
    """Write NAME.sp, run ngspice in the corner folder and return its log."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(netlist + options(method) + ".control\nset num_threads=1\n" + control
                    + "\nquit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    fatal = re.search(r"(?im)^.*(error|timestep too small|aborted|no such vector).*$", log)
    if result.returncode != 0 or fatal:
        where = fatal.group(0).strip() if fatal else f"exit code {result.returncode}"
        raise BenchError(f"ngspice run {name} failed: {where}")
    return log


def injected(corner, name, f_out, inject_at, fine_code, stop, step=TRIAL_STEP,
             vectors=("v(outp)", "v(outn)"), coarse_code=None, method=METHOD):
    """Run the IP locked at f_out on REF, free running until INJ_EN rises at inject_at, and return
    the saved vectors."""
    netlist = circuit(corner, steady(f_out), level("INJ", "inj_en", corner.vddd, start=inject_at),
                      fine_code, coarse_code=coarse_code)
    run(corner, name, netlist, transient(name, vectors, stop, step), method)
    return waves(corner, name, vectors)


def logic_run(corner, name, f_out, start, stop, vectors, release, linear=False):
    """The whole circuit with its calibration logic from the supply ramp, REF locked at f_out,
    START set to start and RST_N released at release. Returns the saved vectors, on the step's
    grid when linear (see transient)."""
    logic = ROOT / "build/rtl/calibration_cosim.vvp"
    if not logic.is_file():
        raise BenchError(f"{logic} is missing, so the logic cannot run")
    netlist = (circuit(corner, steady(f_out), level("RST", "rst_n", corner.vddd, start=release),
                       logic=True)
               + code_levels("start", start, 4, corner.vddd)
               + "XLOGIC cal_clk rst_n amp_ok lock_ok start3 start2 start1 start0\n"
               + "+ inj_en fine3 fine2 fine1 fine0 cal_done cal_locked vddd 0 calibration\n")
    # The logic's compiled image is linked into the run folder, because d_cosim opens it by a
    # relative name when the transient starts.
    control = f"shell ln -sf {logic} .\n" + transient(name, vectors, stop, TRIAL_STEP, linear)
    run(corner, name, netlist, control)
    return waves(corner, name, vectors)


def logic_decisions(corner, w, stop, settle):
    """The logic's decisions after INJ_EN rises, from a logic_run record: each change of FINE
    with LOCK_OK as the logic read it (measure.decisions). Before the supplies and the logic
    settle the FINE lines are undecided, so earlier edges are left out. Returns INJ_EN's rising
    instant and the decisions."""
    t = w["time"]
    injection = measure.crossing_times(t, w["v(inj_en)"], corner.vddd / 2)
    if injection.size == 0:
        raise BenchError("INJ_EN never rose, so the oscillator was never injected")
    bits = [w[f"v(fine{bit})"] for bit in (3, 2, 1, 0)]
    made = measure.decisions(t, w["v(cal_clk)"], bits, w["v(lock_ok)"], corner.vddd, settle,
                             t_from=injection[0], t_to=stop - settle)
    return float(injection[0]), made


def capture(corner, name, f_out, fine_code, coarse_code=None, vectors=("v(outp)", "v(outn)"),
            step=TRIAL_STEP, method=METHOD, inject_at=INJECT_AT):
    """One lock trial at f_out: returns the saved vectors, the lock state over the judged window
    and the free-running frequency just before injection."""
    stop = inject_at + DECIDE_AFTER
    w = injected(corner, name, f_out, inject_at, fine_code, stop, step, vectors, coarse_code, method)
    differential = w["v(outp)"] - w["v(outn)"]
    state = measure.lock_state(w["time"], differential, f_out / HARMONIC, HARMONIC,
                               stop - JUDGE_SPAN, stop)
    free = measure.frequency(w["time"], differential, inject_at - 2e-9, inject_at)
    return w, state, free


def judged(state):
    """A lock state as a note: the verdict and the figures that the lock rule judges."""
    return (f"locked {state.locked}, drift {state.drift / 1e6:.1f} MHz, wander {state.wander:.3f} "
            f"rad, coherence {state.coherence:.2f}, other tone {state.tone:.3f} of the carrier at "
            f"{state.tone_frequency / 1e9:.2f} GHz, single crossings spread {state.spread:.2f} rad")


def waves(corner, name, required):
    return measure.read_wrdata(corner.folder / f"{name}.txt", required=required)


def transient(name, vectors, stop, step, linear=False):
    """Control lines that save vectors, run a transient to stop with a fixed step, and write
    NAME.txt. The tank's noise table ends at its span, so no transient may run past it. With
    linear the vectors are written on the step's grid: where the logic's edges cut the step,
    ngspice keeps points closer than the file's nine digits of time can tell apart, and over a
    run of hundreds of ns some of them print as one instant."""
    if stop > tank_noise.SPAN_NS * 1e-9:
        raise BenchError(f"{name} stops at {stop * 1e9:g} ns, past the tank noise table's "
                         f"{tank_noise.SPAN_NS} ns")
    grid = f"linearize {' '.join(vectors)}\n" if linear else ""
    return (f"save {' '.join(vectors)}\ntran {step:g} {stop:g} 0 {step:g}\n" + grid
            + writer(name, vectors))


def writer(name, vectors):
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"wrdata {name}.txt " + " ".join(vectors) + "\n")
