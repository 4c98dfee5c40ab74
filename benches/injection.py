import numpy as np

import harness as h
import measure

F_REF = 20e9
STOP = 6e-9
WINDOW = (4e-9, 6e-9)
STEP = 0.5e-12


def main():
    corner = h.Corner()
    name = "injection"
    # Collectors held at VDD through zero-volt sources and the oscillator pair off, so the
    # collector currents are the injection pair's alone.
    netlist = (h.top(corner) + h.supplies(corner.vdd, corner.vddd)
               + h.reference(f"6.283185307179586*{F_REF!r}*time")
               + "VCP vdd primp 0\nVCN vdd primn 0\n"
               + "XCORE primp primn secp secn ref 0 vbinj f3 f2 f1 f0 vdd 0 core\n"
               + "RSEC secp secn 1k\nVSEC secn 0 0.3\n"
               + "VF3 f3 0 {vdd}\nVF2 f2 0 0\nVF1 f1 0 0\nVF0 f0 0 0\n"
               + "XBIAS ibias inj_en vbosc vbinj vct2 vgth vdd 0 bias\n"
               + h.level("INJ", "inj_en", corner.vddd, start=1e-9))
    vectors = ["i(vcp)", "i(vcn)", "v(xcore.ei)"]
    control = h.transient(name, vectors, STOP, STEP)
    h.run(corner, name, netlist, control)
    w = h.waves(corner, name, vectors)
    t = w["time"]
    window = (t >= WINDOW[0]) & (t <= WINDOW[1])
    if window.sum() < 100:
        raise h.BenchError("too few samples in the window")

    # Differential collector current projected on 60 GHz over whole 20 GHz cycles. The
    # projection is taken on a uniform grid so that the step control does not weight it.
    grid = np.linspace(WINDOW[0], WINDOW[1], 4001)
    current = np.interp(grid, t, w["i(vcp)"] - w["i(vcn)"])
    angle = 2 * np.pi * 3 * F_REF * grid
    third = 2 * np.hypot(np.mean(current * np.cos(angle)), np.mean(current * np.sin(angle)))
    tail = np.mean(np.interp(grid, t, w["i(vcp)"] + w["i(vcn)"]))
    h.figure("i3_ma", third / 2 * 1e3)
    h.figure("tail_ma", tail * 1e3)
    h.figure("tail_vds_min_v", float(np.min(w["v(xcore.ei)"][window])))


if __name__ == "__main__":
    h.entry(main, "injection")
