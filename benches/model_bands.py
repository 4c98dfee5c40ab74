import harness as h
import model
import tank
from model import lock

DETECTOR_POINTS = (56e9, 58e9, 60e9, 62e9)


def main():
    corner = h.Corner()
    point = h.point(corner)
    parameters = tank.parameters(corner)
    coarse = parameters["primary"]["coarse"]

    # PARAMETERS
    oscillator, injection = parameters["oscillator"], parameters["injection"]
    h.note("Iosc in mA at primary amplitudes " + ", ".join(
        f"{a * 1e3:.0f} mV: {i * 1e3:.3f}" for a, i in zip(oscillator["amplitude"], oscillator["current"])))
    h.note("I3 in mA " + ", ".join(f"{f / 1e9:.0f} GHz: {i * 1e3:.3f} at {phase:.1f} deg" for f, i, phase
                                   in zip(injection["frequency"], injection["current"], injection["phase_deg"])))
    detector = parameters["detector"]
    h.note(f"track-and-hold G {detector['gain']:.3f}, sampling phase " + ", ".join(
        f"{f / 1e9:.0f} GHz: {phase:.1f} deg" for f, phase in zip(detector["frequency"], detector["phase_deg"]))
        + f", offset {detector['offset'] * 1e3:.2f} mV, residue {detector['settle_pct']:.2f}% at 10 ns")
    h.note(f"running conductance {parameters['primary']['running_conductance'] * 1e3:.3f} mS on the primary, "
           f"{parameters['secondary']['running_conductance'] * 1e3:.3f} mS on the secondary")
    transistors = parameters["transistors"]
    h.figure("amp_ok_ns", parameters["timing"]["amp_ok"] * 1e9)
    h.figure("free_transistor_ghz", transistors["free_running"] / 1e9)

    # BAND AT EVERY CODE
    for fine in range(16):
        bands = lock.intervals(parameters, coarse, fine)
        ramp = lock.ramp_mode(parameters, coarse, fine)
        found = ", ".join(f"{lower / 1e9:.2f} to {upper / 1e9:.2f}" for lower, upper in bands)
        h.note(f"code {fine}: lock possible {found} GHz, modes "
               + ", ".join(f"{m.frequency / 1e9:.2f}" for m in lock.modes(parameters, coarse, fine))
               + f" GHz, ramp mode {ramp.frequency / 1e9:.2f} GHz")

    # CORNER'S CODE
    lower, upper = model.lock_band(parameters, point.fine, "ramp")
    h.figure("free_model_ghz", lock.ramp_mode(parameters, coarse, point.fine).frequency / 1e9)
    h.figure("lower_ghz", lower / 1e9)
    h.figure("upper_ghz", upper / 1e9)
    h.figure("lr_ghz", (upper - lower) / 1e9)
    held = model.lock_band(parameters, point.fine, "locked")
    h.note(f"code {point.fine} held from a lock at code {(point.fine - 1) % 16}: "
           f"{held[0] / 1e9:.2f} to {held[1] / 1e9:.2f} GHz")
    for f_out in DETECTOR_POINTS:
        output = lock.detector_output(parameters, f_out, coarse, point.fine, (lower, upper))
        state = "locked" if lower <= f_out <= upper else "slipping"
        h.note(f"detector at {f_out / 1e9:.0f} GHz, code {point.fine}: {output * 1e3:.1f} mV, {state}")


if __name__ == "__main__":
    h.entry(main, "model")
