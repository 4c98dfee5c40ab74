import numpy as np

import harness as h
import measure

F_REF = 20e9
ENABLE = 4e-9
STOP = 10e-9
WINDOW = (8e-9, 10e-9)
SETTLED = 0.02
OFF_LEAK = 0.01


def running_mean(values, length):
    return np.convolve(values, np.ones(length) / length, mode="valid")


def main():
    corner = h.Corner()
    name = "injection"
    # Collectors held at VDD through zero-volt sources and the oscillator pair off, so the
    # collector currents are the injection pair's alone. INJ_EN rises late and the window
    # starts late because the IBIAS mirrors settle for several ns after the supply ramp at
    # slow_cold.
    netlist = (h.top(corner) + h.supplies(corner.vdd, corner.vddd)
               + h.reference(f"6.283185307179586*{F_REF!r}*time")
               + "VCP vdd primp 0\nVCN vdd primn 0\n"
               + "XCORE primp primn secp secn ref 0 vbinj f3 f2 f1 f0 vdd 0 core\n"
               + "RSEC secp secn 1k\nVSEC secn 0 0.3\n"
               + "VF3 f3 0 {vdd}\nVF2 f2 0 0\nVF1 f1 0 0\nVF0 f0 0 0\n"
               + "XBIAS ibias inj_en vbosc vbbuf vbinj vct2 vgth vdd 0 bias\n"
               + h.level("INJ", "inj_en", corner.vddd, start=ENABLE))
    vectors = ["i(vcp)", "i(vcn)", "v(xcore.ei)"]
    control = h.transient(name, vectors, STOP, h.TRIAL_STEP)
    h.run(corner, name, netlist, control)
    w = h.waves(corner, name, vectors)
    t = w["time"]
    if t[0] > 0 or t[-1] < STOP * (1 - 1e-6):
        raise h.BenchError(f"run covers {t[0]:.3g} to {t[-1]:.3g} s, not 0 to {STOP:g} s")
    window = (t >= WINDOW[0]) & (t <= WINDOW[1])
    if window.sum() < 100:
        raise h.BenchError("too few samples in the window")

    # RESAMPLE
    # Uniform grids so that the step control does not weight the averages. The window holds
    # whole 20 GHz cycles.
    per_cycle = 200
    spacing = 1 / (F_REF * per_cycle)
    cycles = round((WINDOW[1] - WINDOW[0]) * F_REF)
    span = WINDOW[0] + np.arange(cycles * per_cycle) * spacing
    differential = np.interp(span, t, w["i(vcp)"] - w["i(vcn)"])
    tail = np.interp(span, t, w["i(vcp)"] + w["i(vcn)"])

    # THIRD HARMONIC
    # Differential collector current projected on 60 GHz, halved to the current of one side
    angle = 2 * np.pi * 3 * F_REF * span
    third = 2 * np.hypot(np.mean(differential * np.cos(angle)), np.mean(differential * np.sin(angle)))

    # TAIL
    # Sum of the collector currents, which leaves out the base current (under 1 %)
    final = np.mean(tail)
    early, late = np.mean(tail[:tail.size // 2]), np.mean(tail[tail.size // 2:])
    if final <= 0 or abs(late - early) > SETTLED * final:
        raise h.BenchError(f"tail not settled in the window: {early * 1e3:.3f} then {late * 1e3:.3f} mA")

    # SWITCHING
    # Tail averaged over one REF cycle, stamped at the end of that cycle. It must be off before
    # INJ_EN rises, and the switch-on time runs from the middle of the INJ_EN edge to the first
    # cycle whose mean reaches 90 % of the final tail.
    whole = np.arange(0.0, STOP, spacing)
    cycle = running_mean(np.interp(whole, t, w["i(vcp)"] + w["i(vcn)"]), per_cycle)
    stamp = whole[:cycle.size] + 1 / F_REF
    off = np.max(np.abs(cycle[(stamp > ENABLE - 1e-9) & (stamp <= ENABLE)]))
    if off > OFF_LEAK * final:
        raise h.BenchError(f"tail carries {off * 1e3:.3f} mA before INJ_EN rises")
    edge = ENABLE + h.EDGE / 2
    reached = np.nonzero((stamp > edge) & (cycle >= 0.9 * final))[0]
    if not reached.size:
        raise h.BenchError("tail never reaches 90 % of its final value")
    on_time = stamp[reached[0]] - edge

    h.figure("i3_ma", third / 2 * 1e3)
    h.figure("tail_ma", final * 1e3)
    h.figure("tail_vds_min_v", float(np.min(w["v(xcore.ei)"][window])))
    h.figure("tail_on_ns", on_time * 1e9)


if __name__ == "__main__":
    h.entry(main, "injection")
