import harness as h
import measure

FINE_CODE = 8
F_OUT = 60e9
INJECT_AT = 3e-9
STOP = 18e-9
STEP = 0.5e-12
WINDOW = (9.9e-9, 18e-9)


def main():
    corner = h.Corner()
    name = "power"
    vectors = ("v(outp)", "v(outn)", "v(vdd)", "i(vdd)", "v(vddd)", "i(vddd)", "v(cal_clk)")
    w = h.injected(corner, name, F_OUT, INJECT_AT, FINE_CODE, STOP, STEP, vectors)
    t = w["time"]
    state = measure.lock_state(t, w["v(outp)"] - w["v(outn)"], F_OUT / h.HARMONIC, h.HARMONIC,
                               *WINDOW)
    if not state.locked:
        raise h.BenchError("the oscillator is not locked while power is measured")

    # The 1 Mohm IBIAS source hangs from VDD, so i(vdd) already carries it.
    total = measure.average_power(t, [(w["v(vdd)"], w["i(vdd)"]), (w["v(vddd)"], w["i(vddd)"])],
                                  t, w["v(cal_clk)"], corner.vddd / 2, t_from=WINDOW[0],
                                  t_to=WINDOW[1])
    analog = measure.average_power(t, [(w["v(vdd)"], w["i(vdd)"])], t, w["v(cal_clk)"],
                                   corner.vddd / 2, t_from=WINDOW[0], t_to=WINDOW[1])
    h.figure("total_mw", total * 1e3)
    h.figure("vdd_mw", analog * 1e3)
    h.figure("vddd_mw", (total - analog) * 1e3)


if __name__ == "__main__":
    h.entry(main, "power")
