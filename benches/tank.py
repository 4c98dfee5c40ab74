import json

import numpy as np

import harness as h
import measure
import track_hold
from model import ParameterError, check, lock
from model.extract import admittance_fit, coil_parameters, phasor, running_conductance

CENTRE = 60e9
SWEEP = (50e9, 70e9, 41)              # AC sweep of both ports
FIT_BAND = (54e9, 66e9)
AMPLITUDES = (0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2)  # primary differential drive, V peak
AMPLITUDE_SPAN = 0.6e-9
SETTLE = 0.3e-9
INJECTION_STEPS = ((0.0, 60e9), (1.5e-9, 56e9), (2.5e-9, 64e9))
LOAD_AMPLITUDE = 0.3                  # primary drive for the injection pair's load, V peak
PARAMETER_FILE = "model_parameters.json"
FEED = "1u"                           # DC feed of a port, open at 60 GHz

# DETECTOR RUN
# One run in place of the four of the track-and-hold bench: quiet, then the drive at 90 and
# at 0 degrees, each long enough for the detector, then REF stepped to 56 and 64 GHz to read
# the clock's phase there.
QUIET_END = 8e-9
COSINE_END = 22e-9
SINE_END = 34e-9
CLOCK_STEPS = ((34e-9, 56e9), (36e-9, 64e9), (38e-9, None))
HOLD_SPAN = 2e-9
FREE_LIMIT = 0.05

STARTUP_STOP = 8e-9
STARTUP_SPAN = 1e-9
# The whole bench's clock starts at 2 ns, so its first falling edge after the reset release at
# 3 ns comes at 4 ns.
FIRST_EDGE = 2e-9 + h.CAL_PERIOD / 2


def tank_deck(corner, coarse, fine, pair_on, ports, inj_en=False):
    """The IP's tank loads without the tank coils: the core, coarse bank, bias, amplitude and
    lock detectors, wire loads and the mixer port, with the supplies at their final value so that
    a run starts from the settled bias. The coil model stays for the clock transformer, its tank
    windings left on their own nodes."""
    pair = "VPAIR vbcore vbosc 0\n" if pair_on else "VPAIR vbcore 0 0\n"
    return (h.top(corner)
            + f"VDD vdd 0 {corner.vdd:g}\nVDDD vddd 0 {corner.vddd:g}\n"
            + "IIB vdd ibias 50u\nRIB vdd ibias 1meg\n"
            + h.level("INJ", "inj_en", corner.vddd if inj_en else 0.0)
            + h.code_levels("fine", fine, 4, corner.vddd)
            + h.code_levels("coarse", coarse, 3, corner.vddd)
            + "XCOILS tp1 tp2 vdd ts1 ts2 vct2 bufp bufn vdd gclk gdum vgth coils\n"
            + "XCORE primp primn outp outn ref vbcore vbinj fine3 fine2 fine1 fine0 vdd 0 core\n"
            + pair
            + "XCOARSE primp primn coarse2 coarse1 coarse0 0 coarse_bank\n"
            + "XBIAS ibias inj_en vbosc vbbuf vbinj vct2 vgth vdd 0 bias\n"
            + "XAMP primp primn ado adr vdd 0 amp_detector\n"
            + "XLOCK ref outp outn bufp bufn gclk gdum vbbuf inj_en ldp ldn vdd 0 lock_detector\n"
            + "XWCOARSE primp primn 0 coarse_bank_wires\n"
            + "XWLOCK ref bufp bufn ldp ldn 0 lock_detector_wires\n"
            + "XWAMP primp primn ado adr 0 amp_detector_wires\n"
            + "CLOP outp lop 20f\nRLOP lop 0 25\nCLON outn lon 20f\nRLON lon 0 25\n"
            + f"LFS1 vct2 outp {FEED}\nLFS2 vct2 outn {FEED}\n"
            + ports)


# AC PORTS
def ac_runs(corner, point):
    """Differential admittance of the primary at each COARSE and of the secondary at each fine
    code, with the pair and the injection off. The pair's own current and capacitance come from
    the driven runs, so its small-signal negative conductance never enters the tank. So does the
    injection pair's load, because switched by REF it loads the primary about half as much as
    at its bias point (1.6 against 3.0 mS at typical)."""
    ports = (f"LFP1 vdd primp {FEED}\nLFP2 vdd primn {FEED}\n"
             "IACP primn primp dc 0 ac 1\nIACS outn outp dc 0 ac 0\n"
             + h.reference("0"))
    netlist = tank_deck(corner, point.coarse, point.fine, False, ports)
    lines = []
    for port, codes, bits, prefix in (("p", range(8), 3, "coarse"), ("s", range(16), 4, "fine")):
        on, off = ("iacp", "iacs") if port == "p" else ("iacs", "iacp")
        lines += [f"alter @{on}[acmag] = 1", f"alter @{off}[acmag] = 0"]
        node = "prim" if port == "p" else "out"
        for code in codes:
            lines += [f"alter v{prefix}{bit} dc = {corner.vddd if code >> bit & 1 else 0:g}"
                      for bit in range(bits)]
            name = f"ac_{port}{code}"
            lines += [f"ac lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}",
                      f"let zr = real(v({node}p) - v({node}n))",
                      f"let zi = imag(v({node}p) - v({node}n))",
                      f"wrdata {name}.txt zr zi"]
        # Restore the operating point's codes before the other port.
        lines += [f"alter v{prefix}{bit} dc = "
                  f"{corner.vddd if (point.coarse if port == 'p' else point.fine) >> bit & 1 else 0:g}"
                  for bit in range(bits)]
    control = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n" + "\n".join(lines)
    h.run(corner, "tank_ac", netlist, control)

    def read(name):
        rows = np.loadtxt(corner.folder / f"{name}.txt", skiprows=1, ndmin=2)
        if rows.shape[1] != 3 or rows.shape[0] != SWEEP[2]:
            raise h.BenchError(f"{name}.txt holds {rows.shape} values, not {SWEEP[2]} rows of 3")
        return rows[:, 0], 1 / (rows[:, 1] + 1j * rows[:, 2])

    primary = [admittance_fit(*read(f"ac_p{code}"), FIT_BAND) for code in range(8)]
    secondary = [admittance_fit(*read(f"ac_s{code}"), FIT_BAND) for code in range(16)]
    frequency, centre_admittance = read(f"ac_p{point.coarse}")
    y_centre = complex(np.interp(CENTRE, frequency, centre_admittance.real)
                       + 1j * np.interp(CENTRE, frequency, centre_admittance.imag))
    return primary, secondary, y_centre


def carrier(frequency):
    return lambda t: 2 * np.pi * frequency * np.asarray(t)


# DRIVEN PRIMARY
def pair_runs(corner, point, y_off):
    """Drive the primary at 60 GHz with the pair on, stepping the amplitude, and take off the
    pair-off admittance of the AC run. What is left is the pair's large-signal current: its part
    in phase with the primary voltage is Iosc, and the rest is the pair's capacitance."""
    starts = [SETTLE + index * AMPLITUDE_SPAN for index in range(len(AMPLITUDES))]
    amplitude = repr(AMPLITUDES[-1])
    for start, value in reversed(list(zip(starts[1:], AMPLITUDES[:-1]))):
        amplitude = f"(time < {start!r} ? {value!r} : {amplitude})"
    wave = f"sin(6.283185307179586*{CENTRE!r}*time)"
    ports = (f"BDP dp 0 v={corner.vdd!r} + 0.5*{amplitude}*{wave}\nVMP dp primp 0\n"
             f"BDN dn 0 v={corner.vdd!r} - 0.5*{amplitude}*{wave}\nVMN dn primn 0\n"
             + h.reference("0"))
    name = "tank_pair"
    stop = starts[-1] + AMPLITUDE_SPAN
    vectors = ["v(primp)", "v(primn)", "i(vmp)", "i(vmn)"]
    h.run(corner, name, tank_deck(corner, point.coarse, point.fine, True, ports),
          h.transient(name, vectors, stop, h.TRIAL_STEP))
    w = h.waves(corner, name, vectors)
    t = w["time"]
    voltage = w["v(primp)"] - w["v(primn)"]
    current = (w["i(vmp)"] - w["i(vmn)"]) / 2     # into the primary's loads
    currents, capacitances = [], []
    for start in starts:
        window = (start + AMPLITUDE_SPAN / 2, start + AMPLITUDE_SPAN)
        v = phasor(t, voltage, carrier(CENTRE), *window)
        i = phasor(t, current, carrier(CENTRE), *window)
        pair = i / v - y_off
        currents.append(-pair.real * abs(v))
        capacitances.append(pair.imag / (2 * np.pi * CENTRE))
    return currents, capacitances


def injection_runs(corner, point, y_off):
    """I3 with the primary held at VDD and the pair off, at the REF steps of INJECTION_STEPS,
    as a current into the tank with its phase against REF at the pin, and the pin's phase
    against the source EMF. A last step drives the primary at 60 GHz, in step with REF, for the
    load that the switching injection pair puts on it."""
    steps = INJECTION_STEPS + ((INJECTION_STEPS[-1][0] + 1e-9, CENTRE),)
    drive_at = steps[-1][0]
    stop = drive_at + 1e-9
    ref_phase = h.phase_steps([(start, f / h.HARMONIC) for start, f in steps])
    wave = f"(time < {drive_at!r} ? 0 : {0.5 * LOAD_AMPLITUDE!r}) * sin({h.HARMONIC}*({ref_phase}))"
    ports = (f"BDP dp 0 v={corner.vdd!r} + {wave}\nVMP dp primp 0\n"
             f"BDN dn 0 v={corner.vdd!r} - {wave}\nVMN dn primn 0\n"
             + h.reference(ref_phase))
    name = "tank_injection"
    vectors = ["v(primp)", "v(primn)", "i(vmp)", "i(vmn)", "v(ref)"]
    h.run(corner, name, tank_deck(corner, point.coarse, point.fine, False, ports, inj_en=True),
          h.transient(name, vectors, stop, h.TRIAL_STEP))
    w = h.waves(corner, name, vectors)
    t = w["time"]
    # i(vmp) flows from the source into the primary's loads, so the current that the injection
    # pair puts into the tank is its negative.
    into_tank = -(w["i(vmp)"] - w["i(vmn)"]) / 2
    against_emf, pins = {}, {}
    for index, (start, f_out) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else stop
        settled = start + (1e-9 if index == 0 else 0.4e-9)
        # The carrier is three times REF's phase, so phase 0 is cos(3 x REF's phase).
        accumulated = reference_phase(steps, start)
        fundamental = (lambda s, f=f_out, a=accumulated, o=start:
                       a + 2 * np.pi * f / h.HARMONIC * (np.asarray(s) - o))
        wave = (lambda s, fundamental=fundamental: h.HARMONIC * fundamental(s))
        current = phasor(t, into_tank, wave, settled, end)
        if index < len(INJECTION_STEPS):
            against_emf[f_out] = current
            pins[f_out] = pin_phase(t, w["v(ref)"], fundamental, settled, end)
        else:
            voltage = phasor(t, w["v(primp)"] - w["v(primn)"], wave, settled, end)
            load = (against_emf[CENTRE] - current) / voltage - y_off
    frequencies = sorted(against_emf)

    # I3 AGAINST THE PIN
    # REF at the pin is the EMF turned by the pin's phase p, so the output's carrier on the
    # pin's axis is turned by 3 p, and I3's phase against the pin is its phase against the EMF
    # less 3 p.
    found = {f: against_emf[f] * np.exp(-1j * h.HARMONIC * pins[f]) for f in frequencies}
    return (frequencies, [abs(found[f]) for f in frequencies],
            [float(np.degrees(np.angle(found[f]))) for f in frequencies],
            float(load.real), float(load.imag / (2 * np.pi * CENTRE)),
            [float(np.degrees(pins[f])) for f in frequencies])


def pin_phase(t, v, carrier_phase, start, stop):
    """REF's phase at the pin against its source EMF, rad of REF, over [start, stop]. The EMF
    is REF_EMF_PEAK sin(carrier_phase), whose phasor lies at -90 degrees on the carrier's axis."""
    return float(np.angle(1j * phasor(t, v, carrier_phase, start, stop)))


def reference_phase(steps, at):
    """REF's phase at a step time under harness.phase_steps, rad."""
    accumulated = 0.0
    for index, (start, f_out) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else None
        if end is None or at <= start:
            break
        accumulated += 2 * np.pi * f_out / h.HARMONIC * (end - start)
    return accumulated


# TRACK-AND-HOLD
def detector_run(corner, point):
    """G, the sampling phase at 60 GHz and, through the clock's phase against REF, at 56 and
    64 GHz, the offset and the settling, in one run of the track-and-hold bench's circuit. REF
    carries the core with its injection pair on and the lock detector's wires, as in
    tank_deck, and the phases are taken against REF at the pin."""
    steps = [(0.0, CENTRE)] + [(start, f) for start, f in CLOCK_STEPS[:-1]]
    ref_phase = h.phase_steps([(start, f / h.HARMONIC) for start, f in steps])
    drive = track_hold.DRIVE
    source = (f"BDRV pa pb i=(time < {QUIET_END!r} ? 0 : {drive!r}) * "
              f"sin({h.HARMONIC}*({ref_phase}) + (time < {COSINE_END!r} ? 1.5707963267948966 : 0))\n")
    # The core's primary is held at VDD through zero-volt sources, as in the injection run. On
    # 1 uH feeds alone the switched injection pair swings its collectors down to 0.52 V.
    loads = ("XCORE core_primp core_primn core_outp core_outn ref 0 vbinj fine3 fine2 fine1 fine0 "
             "vdd 0 core\n"
             "VCP vdd core_primp 0\nVCN vdd core_primn 0\n"
             f"LFS1 vct2 core_outp {FEED}\nLFS2 vct2 core_outn {FEED}\n"
             + h.code_levels("fine", point.fine, 4, corner.vddd)
             + h.level("INJ", "inj_en", corner.vddd)
             + "XWLOCK ref bufp bufn ldp ldn 0 lock_detector_wires\n")
    edits = (
        (f"IDRV pa pb sin(0 0 {track_hold.F_OUT:g} 0 0 0)\n", source, "drive"),
        (h.reference(f"6.283185307179586*{CENTRE / h.HARMONIC!r}*time"), h.reference(ref_phase), "REF"),
        ("* injection pair and core on REF\nCINJ ref 0 60f\n", loads, "REF load"),
        ("XBIAS ibias 0 vbosc ", "XBIAS ibias inj_en vbosc ", "bias"),
    )
    netlist = track_hold.deck(corner, 0, 0.0)
    for line, replacement, what in edits:
        if netlist.count(line) != 1:
            raise h.BenchError(f"the track-and-hold deck's {what} line was not found once")
        netlist = netlist.replace(line, replacement)
    name = "tank_detector"
    stop = CLOCK_STEPS[-1][0]
    vectors = ["v(ldp)", "v(ldn)", "v(secp)", "v(secn)", "v(gclk)", "v(ref)"]
    h.run(corner, name, netlist, h.transient(name, vectors, stop, h.TRIAL_STEP))
    w = h.waves(corner, name, vectors)
    t = w["time"]
    held = w["v(ldp)"] - w["v(ldn)"]
    sec = w["v(secp)"] - w["v(secn)"]

    def mean(start, stop):
        window = (t >= start) & (t <= stop)
        if window.sum() < 20:
            raise h.BenchError(f"too few samples between {start:.3g} and {stop:.3g} s")
        return float(np.mean(held[window]))

    quiet = mean(QUIET_END - HOLD_SPAN, QUIET_END)
    first = mean(COSINE_END - HOLD_SPAN, COSINE_END)
    second = mean(SINE_END - HOLD_SPAN, SINE_END)
    decision = mean(QUIET_END + 10e-9 - 0.1e-9, QUIET_END + 10e-9 + 0.1e-9)
    a_first = phasor(t, sec, carrier(CENTRE), COSINE_END - HOLD_SPAN, COSINE_END)
    a_second = phasor(t, sec, carrier(CENTRE), SINE_END - HOLD_SPAN, SINE_END)
    inputs = np.array([[a_first.real, -a_first.imag], [a_second.real, -a_second.imag]])
    real, imaginary = np.linalg.solve(inputs, np.array([first - quiet, second - quiet]))
    gain = float(np.hypot(real, imaginary))
    settle_pct = 100 * abs(first - decision) / abs(first - quiet)

    # SAMPLING PHASE AGAINST FREQUENCY
    # The switches conduct at the clock's peak, so a clock that lags REF by d more samples the
    # output 3 d later, in degrees of the output.
    clock, pins = {}, {}
    spans = [(SINE_END - HOLD_SPAN, SINE_END, CENTRE)] + [
        (start + 0.5e-9, CLOCK_STEPS[index + 1][0], f) for index, (start, f) in enumerate(CLOCK_STEPS[:-1])]
    for start, stop_, f_out in spans:
        origin = max(s for s, _ in steps if s <= start)
        accumulated = reference_phase(steps, origin)
        wave = (lambda s, f=f_out, a=accumulated, o=origin:
                a + 2 * np.pi * f / h.HARMONIC * (np.asarray(s) - o))
        clock[f_out] = np.angle(phasor(t, w["v(gclk)"], wave, start, stop_))
        pins[f_out] = pin_phase(t, w["v(ref)"], wave, start, stop_)

    # AGAINST THE PIN
    # On the pin's axis the output's carrier is turned by 3 p for the pin's phase p, so A
    # turns back by 3 p and the sampling phase forward by 3 p for Re(g A) to stay the same.
    # The clock's phase against the pin is its phase against the EMF less p.
    phase_60 = float(np.degrees(np.arctan2(imaginary, real) + h.HARMONIC * pins[CENTRE]))
    against_pin = {f: clock[f] - pins[f] for f in clock}
    frequencies = sorted(clock)
    phases = [phase_60 - 3 * np.degrees(np.angle(np.exp(1j * (against_pin[f] - against_pin[CENTRE]))))
              for f in frequencies]
    return {"gain": gain, "frequency": frequencies, "phase_deg": phases, "offset": quiet,
            "settle_pct": settle_pct, "threshold": h.VRL,
            "ref_pin_deg": [float(np.degrees(pins[f])) for f in frequencies]}


# START-UP
def startup_run(corner, point):
    """Start from the supply ramp with the real tank and injection off: the time at which the
    amplitude detector's output first exceeds VRA, the free-running frequency, and over the last
    STARTUP_SPAN the primary amplitude and the load admittances that the coils see on each
    winding, the primary's with the pair in it."""
    ports = ("XTANK tp tn vdd ts tq vct2 bufp bufn vdd gclk gdum vgth coils\n"
             "VMP tp primp 0\nVMN tn primn 0\nVMS ts outp 0\nVMQ tq outn 0\n"
             + h.reference("0"))
    netlist = tank_deck(corner, point.coarse, point.fine, True, ports)
    netlist = netlist.replace(f"VDD vdd 0 {corner.vdd:g}\nVDDD vddd 0 {corner.vddd:g}\n"
                              "IIB vdd ibias 50u\nRIB vdd ibias 1meg\n",
                              h.supplies(corner.vdd, corner.vddd))
    netlist = netlist.replace("XCOILS tp1 tp2 vdd ts1 ts2 vct2 bufp bufn vdd gclk gdum vgth coils\n", "")
    netlist = netlist.replace(f"LFS1 vct2 outp {FEED}\nLFS2 vct2 outn {FEED}\n", "")
    netlist = netlist.replace(h.level("INJ", "inj_en", corner.vddd), h.level("INJ", "inj_en", 0.0))
    name = "tank_startup"
    vectors = ["v(primp)", "v(primn)", "v(outp)", "v(outn)", "v(ado)", "v(adr)",
               "i(vmp)", "i(vmn)", "i(vms)", "i(vmq)"]
    h.run(corner, name, netlist, h.transient(name, vectors, STARTUP_STOP, h.TRIAL_STEP))
    w = h.waves(corner, name, vectors)
    t = w["time"]
    up = np.flatnonzero(w["v(ado)"] - w["v(adr)"] > h.VRA)
    if not up.size:
        raise h.BenchError(f"the amplitude detector did not pass VRA within {STARTUP_STOP:g} s")
    primary = w["v(primp)"] - w["v(primn)"]
    free = measure.frequency(t, primary, STARTUP_STOP - STARTUP_SPAN, STARTUP_STOP)
    swing = measure.differential_swing(t, w["v(primp)"], w["v(primn)"],
                                       STARTUP_STOP - STARTUP_SPAN, STARTUP_STOP)

    # LOADS OF THE RUNNING OSCILLATOR
    window = (STARTUP_STOP - STARTUP_SPAN, STARTUP_STOP)
    v1 = phasor(t, primary, carrier(free), *window)
    v2 = phasor(t, w["v(outp)"] - w["v(outn)"], carrier(free), *window)
    y1 = phasor(t, (w["i(vmp)"] - w["i(vmn)"]) / 2, carrier(free), *window) / v1
    y2 = phasor(t, (w["i(vms)"] - w["i(vmq)"]) / 2, carrier(free), *window) / v2
    return float(t[up[0]]), free, swing.differential_pp / 2, abs(v1), y1, y2


def free_running_check(result, fine, free):
    """The model's ramp mode against the transistors' free-running frequency. The model has no
    fitted term for it, so a gap wider than FREE_LIMIT means a parameter run read the tank
    wrongly."""
    model_free = lock.ramp_mode(result, result["primary"]["coarse"], fine).frequency
    gap = model_free / free - 1
    h.note(f"free running: model {model_free / 1e9:.3f} GHz, transistors {free / 1e9:.3f} GHz "
           f"({100 * gap:+.2f}%)")
    if abs(gap) > FREE_LIMIT:
        raise h.BenchError(f"the model's mode at {model_free / 1e9:.2f} GHz is more than "
                           f"{100 * FREE_LIMIT:g}% from the transistors' {free / 1e9:.2f} GHz")
    return model_free


def parameters(corner, detector=True):
    """Run the parameter runs at a corner, one ngspice at a time, and return the checked
    parameter set, also written as model_parameters.json in the corner's folder. Without the
    detector the set gives the lock bands alone, and the longest run is spared."""
    point = h.point(corner)
    coils = coil_parameters((h.ROOT / "ip/coils.spice").read_text())
    primary, secondary, y_off = ac_runs(corner, point)
    currents, capacitances = pair_runs(corner, point, y_off)
    frequencies, i3, i3_phase, load_g, load_c, injection_pin = injection_runs(corner, point, y_off)
    if detector:
        detector = detector_run(corner, point)
        h.note("REF at the pin against its EMF at 60 GHz: "
               f"{injection_pin[frequencies.index(CENTRE)]:.1f} degrees in the injection run, "
               f"{detector['ref_pin_deg'][detector['frequency'].index(CENTRE)]:.1f} in the "
               "detector run")
    amp_ok, free, amplitude, running, y_primary, y_secondary = startup_run(corner, point)
    result = {
        "corner": corner.name,
        "coils": coils,
        "primary": {"coarse": point.coarse, "conductance": [g for g, _ in primary],
                    "capacitance": [c for _, c in primary]},
        "secondary": {"conductance": [g for g, _ in secondary],
                      "capacitance": [c for _, c in secondary]},
        "oscillator": {"amplitude": list(AMPLITUDES), "current": currents,
                       "capacitance": capacitances},
        "injection": {"frequency": frequencies, "current": i3, "phase_deg": i3_phase,
                      "conductance": load_g, "capacitance": load_c, "ref_pin_deg": injection_pin},
        "detector": detector,
        "timing": {"amp_ok": amp_ok, "first_edge": FIRST_EDGE, "period": h.CAL_PERIOD},
        # a check on the model, not an input to it
        "transistors": {"fine": point.fine, "free_running": free, "primary_amplitude": amplitude},
    }
    without = () if detector else ("detector",)
    for section in without:
        del result[section]
    result = json.loads(json.dumps(result, default=float))
    result["primary"]["running_conductance"] = 0.0
    result["secondary"]["running_conductance"] = 0.0
    try:
        check(result, without)
        extra = running_conductance(result, point.fine, running, y_primary, y_secondary)
        result["primary"]["running_conductance"], result["secondary"]["running_conductance"] = extra
        result["transistors"]["model_free_running"] = free_running_check(result, point.fine, free)
    except ParameterError as error:
        raise h.BenchError(f"parameter set at {corner.name}: {error}") from None
    (corner.folder / PARAMETER_FILE).write_text(json.dumps(result, indent=1))
    return result
