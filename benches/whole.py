import harness as h
import measure

STOP = 64e-9
STEP = 1e-12
RELEASE = 3e-9

# OPERATING POINTS
# The run holds three whole codes after injection is enabled: START, START+1 and START+2,
# decided at 34, 46 and 58 ns. At typical, START and REF put the first code outside the lock
# range and the third inside it: at 60 GHz every code locks, so the run is made at 62 GHz, where
# codes 0 to 4 do not lock within 7 ns of injection in the lockrange trials. slow_cold and
# fast_hot still use the typical point; their own points come with the corner work.
POINTS = {
    "typical": (62e9, 4),
    "slow_cold": (62e9, 4),
    "fast_hot": (62e9, 4),
}
LOCK_WINDOW = (52e-9, 58e-9)
SETTLE = 0.5e-9


def main():
    corner = h.Corner()
    if corner.name not in POINTS:
        raise h.BenchError(f"no operating point for corner {corner.name}")
    f_out, start = POINTS[corner.name]
    name = "whole"
    netlist = (h.circuit(corner, h.steady(f_out), h.level("RST", "rst_n", corner.vddd, start=RELEASE),
                         logic=True)
               + h.code_levels("start", start, 4, corner.vddd)
               + "XLOGIC cal_clk rst_n amp_ok lock_ok start3 start2 start1 start0\n"
               + "+ inj_en fine3 fine2 fine1 fine0 cal_done cal_locked vddd 0 calibration\n")
    vectors = ["v(outp)", "v(outn)", "v(cal_clk)", "v(fine3)", "v(fine2)", "v(fine1)",
               "v(fine0)", "v(lock_ok)", "v(amp_ok)", "v(inj_en)"]
    # The logic's compiled image is linked into the run folder, because d_cosim opens it by a
    # relative name when the transient starts.
    control = (f"shell ln -sf {h.ROOT / 'build/rtl/calibration_cosim.vvp'} .\n"
               + h.transient(name, vectors, STOP, STEP))
    if not (h.ROOT / "build/rtl/calibration_cosim.vvp").is_file():
        raise h.BenchError("build/rtl/calibration_cosim.vvp is missing, so the logic cannot run")
    h.run(corner, name, netlist, control)

    report(corner, h.waves(corner, name, vectors), f_out, start)


def report(corner, w, f_out, start):
    t = w["time"]

    # DECISIONS
    # Only edges after injection is enabled: before the supplies and the logic settle, the FINE
    # lines are undecided.
    injection = measure.crossing_times(t, w["v(inj_en)"], corner.vddd / 2)
    if injection.size == 0:
        raise h.BenchError("INJ_EN never rose, so the oscillator was never injected")
    bits = [w[f"v(fine{bit})"] for bit in (3, 2, 1, 0)]
    made = measure.decisions(t, w["v(cal_clk)"], bits, w["v(lock_ok)"], corner.vddd, SETTLE,
                             t_from=injection[0], t_to=STOP - SETTLE)
    if not made:
        raise h.BenchError("the logic made no decision after injection, so it did not act")
    h.note(f"REF at {f_out / h.HARMONIC / 1e9:.4g} GHz, start code {start}, "
           f"injection enabled at {injection[0] * 1e9:.2f} ns")
    for decision in made:
        h.note(f"decision at {decision.time * 1e9:.2f} ns: code {decision.code}, "
               f"LOCK_OK {decision.decision}")

    # LOCK
    state = measure.lock_state(t, w["v(outp)"] - w["v(outn)"], f_out / h.HARMONIC, h.HARMONIC,
                               *LOCK_WINDOW)
    h.figure("f_out_ghz", f_out / 1e9)
    h.figure("start_code", start)
    h.figure("injection_ns", injection[0] * 1e9)
    h.figure("decisions", len(made))
    h.figure("accepted", sum(d.decision for d in made))
    h.figure("locked", int(state.locked))


if __name__ == "__main__":
    h.entry(main, "whole")
