import numpy as np

import harness as h

F_OUT = 60e9
STOP = 30e-9
AVERAGE = (26e-9, 30e-9)
CODE_STEP = 20e-9             # the drive steps on here in the settling run
DWELL = 10e-9                 # a code step to the comparator's decision

# TANK
# The coupled tank at the lock-range centre, both halves tuned to 60 GHz with their loads. From
# OUTP/OUTN it looks like about 200 ohm differential and within 10 degrees of real from 57.5 to
# 62 GHz, and capacitive at the other harmonics of the sampling clock. The pair is a current
# source on the primary, sized for about 130 mV a side on the secondary with the sampler
# attached, the swing at the lock-range centre.
PRIMARY_CAP = 140e-15         # pair, injection pair, coarse bank and amplitude detector, a side
SECONDARY_CAP = 66e-15        # fine bank at code 8 and wires, a side
DRIVE = 1.31e-3               # differential current amplitude on the primary


def deck(corner, phase_deg, drive, start=None):
    if start is None:
        source = f"IDRV pa pb sin(0 {drive:g} {F_OUT:g} 0 0 {phase_deg:g})\n"
    else:
        source = (f"BDRV pa pb i=(time > {start:g} ? {drive:g} : 0)"
                  f" * sin(6.283185307179586*{F_OUT:g}*time + {float(np.radians(phase_deg))!r})\n")
    return (h.top(corner) + h.supplies(corner.vdd, corner.vddd)
            + h.reference(f"6.283185307179586*{F_OUT / h.HARMONIC!r}*time")
            + "* injection pair and core on REF\nCINJ ref 0 60f\n"
            + h.clock("CLK", "cal_clk", corner.vddd)
            + "XCOILS pa pb vdd secp secn vct2 bufp bufn vdd gclk gdum vgth coils\n"
            + f"CPA pa 0 {PRIMARY_CAP:g}\nCPB pb 0 {PRIMARY_CAP:g}\n"
            + f"CSA secp 0 {SECONDARY_CAP:g}\nCSB secn 0 {SECONDARY_CAP:g}\n"
            + source
            + "* mixer LO port\nCLOP secp lop 20f\nRLOP lop 0 25\nCLON secn lon 20f\nRLON lon 0 25\n"
            + "XBIAS ibias 0 vbosc vbbuf vbinj vct2 vgth vdd 0 bias\n"
            + "XLOCK ref secp secn bufp bufn gclk gdum vbbuf vddd ldp ldn vdd 0 lock_detector\n"
            + "XCMP ldp ldn vrl_p vrl_n cal_clk lock_ok vddd 0 strongarm\n"
            + f"VRLP vrl_p 0 {0.30 + h.VRL / 2:g}\nVRLN vrl_n 0 {0.30 - h.VRL / 2:g}\n")


def phasor(t, v, start, stop):
    """Complex amplitude A of the F_OUT component, so that v is near Re(A exp(j w t))."""
    window = (t >= start) & (t <= stop)
    carrier = np.exp(-2j * np.pi * F_OUT * t[window])
    return 2 * np.trapezoid(v[window] * carrier, t[window]) / (t[window][-1] - t[window][0])


def held(corner, name, phase_deg, drive):
    vectors = ["v(ldp)", "v(ldn)", "v(secp)", "v(secn)", "v(gclk)", "v(vgth)"]
    control = h.transient(name, vectors, STOP, h.TRIAL_STEP)
    h.run(corner, name, deck(corner, phase_deg, drive), control)
    w = h.waves(corner, name, vectors)
    t = w["time"]
    window = (t >= AVERAGE[0]) & (t <= AVERAGE[1])
    if window.sum() < 100:
        raise h.BenchError(f"too few samples in the averaging window of {name}")
    ldp, ldn = w["v(ldp)"][window], w["v(ldn)"][window]
    return {
        "differential": float(np.mean(ldp - ldn)),
        "input": phasor(t, w["v(secp)"] - w["v(secn)"], *AVERAGE),
        "clock_peak": float(np.max(w["v(gclk)"][window]) - np.mean(w["v(vgth)"][window])),
        "common": float(np.mean(ldp + ldn) / 2),
        "lowest": float(min(ldp.min(), ldn.min())),
    }


def settling(corner, drive, quiet, final):
    """Residue of the detector step at the decision, DWELL after the drive steps on, in %."""
    name = "step"
    vectors = ["v(ldp)", "v(ldn)"]
    decision = CODE_STEP + DWELL
    control = h.transient(name, vectors, decision + 0.2e-9, h.TRIAL_STEP)
    h.run(corner, name, deck(corner, 90, drive, start=CODE_STEP), control)
    w = h.waves(corner, name, vectors)
    t = w["time"]
    window = (t >= decision - 0.1e-9) & (t <= decision + 0.1e-9)
    if window.sum() < 10:
        raise h.BenchError("too few samples around the decision of the settling run")
    reached = float(np.mean(w["v(ldp)"][window] - w["v(ldn)"][window]))
    return 100 * abs(final - reached) / abs(final - quiet)


def main():
    corner = h.Corner()
    quiet = held(corner, "quiet", 0, 0.0)
    first = held(corner, "cosine", 90, DRIVE)
    second = held(corner, "sine", 0, DRIVE)

    # HELD OUTPUT AGAINST THE MEASURED INPUT
    # The held differential is Re(g A) for the input phasor A at OUTP - OUTN, so two drive phases
    # give the complex gain g. Its angle is the sampling instant in degrees of the 60 GHz output
    # (0 samples the positive peak of cos(w t) on the bench's time axis), the same as REF's.
    inputs = np.array([[first["input"].real, -first["input"].imag],
                       [second["input"].real, -second["input"].imag]])
    outputs = np.array([first["differential"] - quiet["differential"],
                        second["differential"] - quiet["differential"]])
    real, imaginary = np.linalg.solve(inputs, outputs)
    amplitude = (abs(first["input"]) + abs(second["input"])) / 2

    h.note(f"input amplitude {amplitude * 500:.1f} mV a side")
    h.figure("g", float(np.hypot(real, imaginary)))
    h.figure("phase_deg", float(np.degrees(np.arctan2(imaginary, real))))
    h.figure("offset_mv", quiet["differential"] * 1e3)
    h.figure("input_mv", amplitude * 500)
    h.figure("clock_peak_v", quiet["clock_peak"])
    h.figure("ld_common_v", first["common"])
    h.figure("ld_lowest_v", min(run["lowest"] for run in (quiet, first, second)))
    h.figure("settle_pct", settling(corner, DRIVE, quiet["differential"], first["differential"]))


if __name__ == "__main__":
    h.entry(main, "track_hold")
