import re

import harness as h
import measure

F_OUT = 60e9
SPAN = 4e-9
TAIL = re.compile(r"(?im)^XRT\s+ET\s+VSS\s+VSS\s+rppd\s+(w=\S+\s+l=\S+)\s*$")


def tail_resistance(corner):
    """The oscillator pair's tail resistor, as ip/core.spice draws it, at the corner."""
    found = TAIL.findall((h.ROOT / "ip/core.spice").read_text())
    if len(found) != 1:
        raise h.BenchError("the oscillator tail resistor XRT was not found once in ip/core.spice")
    netlist = (f"* oscillator tail resistor at {corner.name}\n.include {corner.header}\n"
               f"XRT et 0 0 rppd {found[0]}\nITEST 0 et 1m\n")
    log = h.run(corner, "tail_resistor", netlist, "op\nprint v(et)")
    value = re.findall(r"(?im)^\s*v\(et\)\s*=\s*(\S+)\s*$", log)
    if len(value) != 1:
        raise h.BenchError("the tail resistor run printed no single v(et)")
    return float(value[0]) / 1e-3


def main():
    corner = h.Corner()
    fine = h.point(corner).fine
    resistance = tail_resistance(corner)
    vectors = ("v(outp)", "v(outn)", "v(xdut.xcore.et)")
    w, state, free = h.capture(corner, "swing", F_OUT, fine, vectors=vectors)
    if not state.locked:
        raise h.BenchError(f"no lock at {F_OUT / 1e9:g} GHz at fine code {fine}")
    t = w["time"]
    stop = t[-1]
    swing = measure.differential_swing(t, w["v(outp)"], w["v(outn)"], stop - SPAN, stop)
    free_swing = measure.differential_swing(t, w["v(outp)"], w["v(outn)"],
                                            h.INJECT_AT - SPAN, h.INJECT_AT)

    # The tail's mean current is its mean voltage over its resistance, so the drawn tail's wires
    # can be held to it.
    tail = w["v(xdut.xcore.et)"]
    h.figure("fine_code", fine)
    h.figure("swing_mvpp", swing.differential_pp * 1e3)
    h.figure("free_swing_mvpp", free_swing.differential_pp * 1e3)
    h.figure("free_ghz", free / 1e9)
    h.figure("tail_ohm", resistance)
    h.figure("tail_free_ma", measure.mean_level(t, tail, h.INJECT_AT - SPAN, h.INJECT_AT)
             / resistance * 1e3)
    h.figure("tail_locked_ma", measure.mean_level(t, tail, stop - SPAN, stop) / resistance * 1e3)


if __name__ == "__main__":
    h.entry(main, "swing")
