import numpy as np

import harness as h
import measure

F_OUT = 60e9
AMPLITUDE = 0.15              # per side, peak, as planned at the lock-range centre
SOURCE_OHMS = 40              # the secondary tank near 60 GHz, per side
STOP = 30e-9
AVERAGE = (26e-9, 30e-9)
STEP = 1e-12


def deck(corner, phase_deg, amplitude):
    return (h.top(corner) + h.supplies(corner.vdd, corner.vddd)
            + h.reference(f"6.283185307179586*{F_OUT / h.HARMONIC!r}*time")
            + "* injection pair and core on REF\nCINJ ref 0 60f\n"
            + h.clock("CLK", "cal_clk", corner.vddd)
            + "XCOILS pa pb vdd sa sb vctx bufp bufn vdd gclk gdum vgth coils\n"
            + "RPA pa vdd 1k\nRPB pb vdd 1k\nRSA sa 0 1k\nRSB sb 0 1k\n"
            + "XBIAS ibias 0 vbosc vbinj vct2 vgth vdd 0 bias\n"
            + "XLOCK ref secp secn bufp bufn gclk gdum vbosc ldp ldn vdd 0 lock_detector\n"
            + "XCMP ldp ldn vrl_p vrl_n cal_clk lock_ok vddd 0 strongarm\n"
            + f"VRLP vrl_p 0 {0.30 + h.VRL / 2:g}\nVRLN vrl_n 0 {0.30 - h.VRL / 2:g}\n"
            + f"VSP sps vct2 sin(0 {amplitude:g} {F_OUT:g} 0 0 {phase_deg:g})\n"
            + f"VSN vct2 sns sin(0 {amplitude:g} {F_OUT:g} 0 0 {phase_deg:g})\n"
            + f"RSP sps secp {SOURCE_OHMS}\nRSN sns secn {SOURCE_OHMS}\n")


def held(corner, name, phase_deg, amplitude):
    vectors = ["v(ldp)", "v(ldn)", "v(gclk)", "v(vgth)"]
    control = h.transient(name, vectors, STOP, STEP)
    h.run(corner, name, deck(corner, phase_deg, amplitude), control)
    w = h.waves(corner, name, vectors)
    t = w["time"]
    window = (t >= AVERAGE[0]) & (t <= AVERAGE[1])
    if window.sum() < 100:
        raise h.BenchError(f"too few samples in the averaging window of {name}")
    differential = float(np.mean(w["v(ldp)"][window] - w["v(ldn)"][window]))
    clock_peak = float(np.max(w["v(gclk)"][window]) - np.mean(w["v(vgth)"][window]))
    common = float(np.mean(w["v(ldp)"][window] + w["v(ldn)"][window]) / 2)
    return differential, clock_peak, common


def main():
    corner = h.Corner()
    quiet, clock_peak, _ = held(corner, "quiet", 0, 0.0)
    cosine, _, common = held(corner, "cosine", 90, AMPLITUDE)
    sine, _, _ = held(corner, "sine", 0, AMPLITUDE)

    # Held differential over differential input amplitude (2 x per side), and the phase of the
    # input at the sampling instant: 0 degrees samples the positive peak of OUTP - OUTN.
    in_phase = cosine - quiet
    quadrature = sine - quiet
    gain = float(np.hypot(in_phase, quadrature)) / (2 * AMPLITUDE)
    phase = float(np.degrees(np.arctan2(quadrature, in_phase)))
    h.figure("g", gain)
    h.figure("phase_deg", phase)
    h.figure("offset_mv", quiet * 1e3)
    h.figure("clock_peak_v", clock_peak)
    h.figure("ld_common_v", common)


if __name__ == "__main__":
    h.entry(main, "track_hold")
