import harness as h
import measure

# The sweep ends on the code below START (15 in normal use) with injection on, then calibration
# jumps to the chosen code and must capture again before CONFIRM decides.
F_OUT = 60e9
LAST_CODE = 15
JUMP_AT = h.INJECT_AT + h.DECIDE_AFTER
STOP = JUMP_AT + h.DECIDE_AFTER


def fine_step(from_code, to_code, at, vddd):
    lines = []
    for bit in range(4):
        before = vddd if from_code >> bit & 1 else 0.0
        after = vddd if to_code >> bit & 1 else 0.0
        lines.append(f"VFINE{bit} fine{bit}_src 0 pwl(0 {before:g} {at:g} {before:g} "
                     f"{at + h.EDGE:g} {after:g})\nRFINE{bit} fine{bit}_src fine{bit} 50\n")
    return "".join(lines)


def main():
    corner = h.Corner()
    chosen = h.point(corner).fine
    name = "jump"
    stimulus = (h.level("INJ", "inj_en", corner.vddd, start=h.INJECT_AT)
                + fine_step(LAST_CODE, chosen, JUMP_AT, corner.vddd))
    netlist = h.circuit(corner, h.steady(F_OUT), stimulus)
    vectors = ("v(outp)", "v(outn)")
    h.run(corner, name, netlist, h.transient(name, vectors, STOP, h.TRIAL_STEP))
    w = h.waves(corner, name, vectors)
    t = w["time"]
    differential = w["v(outp)"] - w["v(outn)"]

    before = measure.lock_state(t, differential, F_OUT / h.HARMONIC, h.HARMONIC,
                                JUMP_AT - h.JUDGE_SPAN, JUMP_AT)
    after = measure.lock_state(t, differential, F_OUT / h.HARMONIC, h.HARMONIC,
                               STOP - h.JUDGE_SPAN, STOP)
    h.note(f"code {LAST_CODE} before the jump: {h.judged(before)}; code {chosen} after it: "
           f"{h.judged(after)}")
    h.figure("from_code", LAST_CODE)
    h.figure("to_code", chosen)
    h.figure("held_before", int(before.locked))
    h.figure("locked", int(after.locked))


if __name__ == "__main__":
    h.entry(main, "jump")
