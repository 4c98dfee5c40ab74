import harness as h
import measure

F_OUT = 60e9
WINDOW_FROM = h.INJECT_AT + 2e-9


def main():
    corner = h.Corner()
    vectors = ("v(outp)", "v(outn)", "v(vdd)", "i(vdd)", "v(vddd)", "i(vddd)", "v(cal_clk)")
    w, state, _ = h.capture(corner, "power", F_OUT, h.point(corner).fine, vectors=vectors)
    if not state.locked:
        raise h.BenchError("the oscillator is not locked while power is measured")
    t = w["time"]

    # The 1 Mohm IBIAS source hangs from VDD, so i(vdd) already carries it.
    window = dict(t_from=WINDOW_FROM, t_to=t[-1])
    total = measure.average_power(t, [(w["v(vdd)"], w["i(vdd)"]), (w["v(vddd)"], w["i(vddd)"])],
                                  t, w["v(cal_clk)"], corner.vddd / 2, **window)
    analog = measure.average_power(t, [(w["v(vdd)"], w["i(vdd)"])], t, w["v(cal_clk)"],
                                   corner.vddd / 2, **window)
    h.figure("total_mw", total * 1e3)
    h.figure("vdd_mw", analog * 1e3)
    h.figure("vddd_mw", (total - analog) * 1e3)


if __name__ == "__main__":
    h.entry(main, "power")
