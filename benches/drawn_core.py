#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harness import TRIAL_STEP, options, tank_noise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FOLDER = ROOT / "build/drawn_core"
PATHS = ROOT / "build/layout/core.json"
SCHEMATIC = ROOT / "ip/core.spice"
EXTRACTED = ROOT / "build/extracted/core_merged.spice"
VDD = 1.2
F_BANK = 60e9
SETTLE = (16e-9, 20e-9)     # ground drop: the last 4 ns of a 20 ns run
TIMED_STOP = 4e-9           # run time: 4 ns of free running from the supply ramp
TIMED_STEP = TRIAL_STEP       # the lock trials' step and options


class RunError(RuntimeError):
    pass


# DECKS
def header():
    models = KIT / "libs.tech/ngspice/models"
    sections = {"MOSlv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}
    return "\n".join(f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()) + "\n"


def spice_init():
    FOLDER.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (FOLDER / ".spiceinit").write_text(init.replace("$PDK_ROOT/$PDK", str(KIT)).replace("$PDK_ROOT", str(KIT.parent)))


def run(name, deck):
    """Run one deck in FOLDER and return its log and CPU seconds."""
    spice_init()
    (FOLDER / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=FOLDER, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (FOLDER / f"{name}.log").write_text(log)
    fatal = re.search(r"(?im)^.*(error|timestep too small|aborted|no such vector).*$", log)
    if result.returncode != 0 or fatal:
        raise RunError(f"ngspice run {name} failed: {fatal.group(0) if fatal else result.returncode}")
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def control(name, analysis, vectors):
    return (".control\nset num_threads=1\n" + analysis + "\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"wrdata {name}.txt {' '.join(vectors)}\nquit\n.endc\n.end\n")


def read_table(path, required):
    """Columns of an ngspice wrdata file by vector name."""
    if not path.exists():
        raise RunError(f"no output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RunError(f"{path} holds no data")
    # a complex vector writes its name twice, over its real and its imaginary part
    names = []
    for name in lines[0]:
        names.append(f"{name}#imag" if name in names else name)
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as failure:
        raise RunError(f"{path}: {failure}") from failure
    if data.shape[1] != len(names):
        raise RunError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise RunError(f"{path} lacks {missing}")
    return table


# GROUND DROP
def drop_core(text):
    """The schematic core as core_drop, with the drawn paths' resistances as parameters and a
    probe in each tail."""
    body = re.search(r"(?ims)^\.subckt core .*?^\.ends core", text)
    if not body:
        raise RunError("no subcircuit core in the schematic")
    core = body.group(0)
    edits = [
        (r"(?m)^XRT ET VSS VSS", "XRT ETR RTV VSS"),
        (r"(?m)^XMT EI VBINJ VSS VSS", "XMT EID VBINJ MTS VSS"),
    ]
    for pattern, replacement in edits:
        core, count = re.subn(pattern, replacement, core)
        if count != 1:
            raise RunError(f"the schematic core has no single match for {pattern}")
    probes = ("ROR ET ETR {oscillator_riser}\nVOSC RTV RTP 0\nROT RTP VSS {oscillator_return}\n"
              "RIR EI EID {injection_riser}\nVINJ MTS MTP 0\nRIT MTP VSS {injection_return}\n")
    core = core.replace(".subckt core ", ".subckt core_drop ", 1)
    core = core.replace("\n.ends core", "\n" + probes + ".ends core_drop")
    params = " oscillator_riser=1u oscillator_return=1u injection_riser=1u injection_return=1u"
    first = core.index("\n")
    return core[:first] + params + core[first:] + "\n" + text[body.end():]


def loss(reference, loaded):
    """Fraction of the tail current lost to the path resistance."""
    if reference <= 0 or loaded <= 0:
        raise RunError(f"tail currents {reference:g} and {loaded:g} A")
    return 1 - loaded / reference


def ground_drop():
    if not PATHS.exists():
        raise RunError(f"{PATHS} is missing: run make layout")
    paths = json.loads(PATHS.read_text())
    names = ("oscillator_riser", "oscillator_return", "injection_riser", "injection_return")
    drawn = " ".join(f"{name}={paths[name]:.6g}" for name in names)
    deck = ["* drawn core's ground and tail paths against none", header(),
            drop_core(SCHEMATIC.read_text()), f".include {ROOT / 'ip/bias.spice'}",
            f"VDD vdd 0 pwl(0 0 0.5n {VDD})"]
    for tag, params in (("z", ""), ("d", drawn)):
        deck += [f"IIB{tag} vdd ibias{tag} pwl(0 0 0.5n 50u)", f"RIB{tag} vdd ibias{tag} 1meg",
                 f"XB{tag} ibias{tag} vdd vbosc{tag} vbbuf{tag} vbinj{tag} vct2{tag} vgth{tag} vdd 0 bias",
                 f"XC{tag} vdd vdd vct2{tag} vct2{tag} 0 vbosc{tag} vbinj{tag} 0 0 0 0 vdd 0 core_drop {params}"]
    vectors = [f"i(v.xc{tag}.v{tail})" for tag in "zd" for tail in ("osc", "inj")]
    analysis = f"tran 5p {SETTLE[1]:g}"
    deck.append(".options method=trap reltol=1e-4\n" + control("ground_drop", analysis, vectors))
    run("ground_drop", "\n".join(deck))
    table = read_table(FOLDER / "ground_drop.txt", vectors)
    time = table["time"]
    late = (time >= SETTLE[0]) & (time <= SETTLE[1])
    halves = [late & (time < sum(SETTLE) / 2), late & (time >= sum(SETTLE) / 2)]
    currents = {}
    for vector in vectors:
        first, second = (np.mean(table[vector][half]) for half in halves)
        if abs(first - second) > 1e-3 * abs(second):
            raise RunError(f"{vector} is still moving: {first:.5g} then {second:.5g} A")
        currents[vector] = second
    for name in names:
        print(f"{name:18s} {paths[name] * 1e3:7.1f} mohm")
    for tail in ("osc", "inj"):
        zero, drawn_current = currents[f"i(v.xcz.v{tail})"], currents[f"i(v.xcd.v{tail})"]
        print(f"{tail} tail {zero * 1e3:.4f} mA without, {drawn_current * 1e3:.4f} mA with the drawn paths, "
              f"loss {100 * loss(zero, drawn_current):.2f}%")


# FINE BANK
def capacitances(y11, y12, y21, y22, frequency):
    """Each side to ground with the other side held, and the differential capacitance, in F."""
    omega = 2 * math.pi * frequency
    differential = (y11 - y12 - y21 + y22) / 4
    return y11.imag / omega, y22.imag / omega, differential.imag / omega


def bank(netlist, label):
    codes = range(16)
    deck = [f"* fine bank of the {label} core at every code", header(), f".include {netlist}",
            f"VDD vdd 0 {VDD}"]
    for code in codes:
        levels = [VDD if code >> bit & 1 else 0 for bit in (3, 2, 1, 0)]
        # drive p: SECP carries the signal, SECN is held; drive n the other way round
        for drive in "pn":
            tag = f"{code}{drive}"
            gates = [f"f{bit}_{tag}" for bit in (3, 2, 1, 0)]
            deck.append(f"XC{tag} vdd vdd sp{tag} sn{tag} 0 0 0 {' '.join(gates)} vdd 0 core")
            deck += [f"V{gate} {gate} 0 {level}" for gate, level in zip(gates, levels)]
            deck.append(f"VP{tag}P sp{tag} 0 dc 0 ac {1 if drive == 'p' else 0}")
            deck.append(f"VP{tag}N sn{tag} 0 dc 0 ac {1 if drive == 'n' else 0}")
    vectors = [f"i(vp{code}{drive}{side})" for code in codes for drive in "pn" for side in "pn"]
    analysis = f"ac lin 3 {F_BANK * 0.99:g} {F_BANK * 1.01:g}"
    deck.append(".options rshunt=1e12\n" + control(f"bank_{label}", analysis, vectors))
    run(f"bank_{label}", "\n".join(deck))
    table = read_table(FOLDER / f"bank_{label}.txt", vectors + [f"{vector}#imag" for vector in vectors])
    return [(code, *capacitances(*admittances(table, f"vp{code}"), F_BANK)) for code in codes]


def admittances(table, prefix):
    """Two-port admittance of SECP (1) and SECN (2) at F_BANK from the sources named prefix
    followed by the drive and the side. A source's current flows into its positive node, so the
    port takes its negative."""
    index = int(np.argmin(np.abs(np.asarray(table["frequency"]) - F_BANK)))

    def current(drive, side):
        name = f"i({prefix}{drive}{side})"
        if name not in table or f"{name}#imag" not in table:
            raise RunError(f"no complex current {name}")
        return complex(table[name][index], table[f"{name}#imag"][index])
    y11, y21 = -current("p", "p"), -current("p", "n")
    y12, y22 = -current("n", "p"), -current("n", "n")
    return y11, y12, y21, y22


def bank_report():
    for netlist, label in ((SCHEMATIC, "schematic"), (EXTRACTED, "extracted")):
        if not netlist.exists():
            raise RunError(f"{netlist} is missing: run make extract")
        rows = bank(netlist, label)
        print(f"{label}: code, SECP and SECN to ground with the other side held, differential (fF), SECP/SECN - 1")
        for code, secp, secn, differential in rows:
            print(f"  {code:2d} {secp * 1e15:7.2f} {secn * 1e15:7.2f} {differential * 1e15:7.2f} {100 * (secp / secn - 1):+6.2f}%")
        print(f"  differential range {1e15 * (rows[-1][3] - rows[0][3]):.2f} fF")


# RUN TIME
def timed(netlist, label):
    deck = [f"* {label} core free running from the supply ramp, fine code 8, coarse code 4", header(), f".include {netlist}",
            f".include {ROOT / 'ip/coils.spice'}", f".include {ROOT / tank_noise.OUTPUT}",
            f".include {ROOT / 'ip/bias.spice'}",
            f".include {ROOT / 'ip/coarse_bank.spice'}",
            f"VDD vdd 0 pwl(0 0 0.5n {VDD})", "IIB vdd ibias pwl(0 0 0.5n 50u)", "RIB vdd ibias 1meg",
            "XB ibias 0 vbosc vbbuf vbinj vct2 vgth vdd 0 bias",
            "XT primp primn vdd secp secn vct2 bufp bufn vdd gclk gdum vgth coils",
            "XC primp primn secp secn 0 vbosc vbinj vdd 0 0 0 vdd 0 core",
            "XK primp primn vdd 0 0 0 coarse_bank",
            options().strip()]
    vectors = ["v(primp)", "v(primn)"]
    deck.append(control(f"timed_{label}", f"tran {TIMED_STEP:g} {TIMED_STOP:g} 0 {TIMED_STEP:g}", vectors))
    _, seconds = run(f"timed_{label}", "\n".join(deck))
    table = read_table(FOLDER / f"timed_{label}.txt", vectors)
    if table["time"][-1] < TIMED_STOP * (1 - 1e-6):
        raise RunError(f"{label} run stopped at {table['time'][-1]:g} s")
    return seconds


def timing(*netlists):
    for netlist in netlists or (EXTRACTED,):
        path = Path(netlist).resolve()
        if not path.exists():
            raise RunError(f"{path} is missing")
        print(f"{path.name}: {timed(path, path.stem):.1f} s of CPU for {TIMED_STOP * 1e9:g} ns")


def main():
    commands = {"ground": ground_drop, "bank": bank_report, "timing": timing}
    if len(sys.argv) < 2 or sys.argv[1] not in commands:
        sys.exit(f"usage: drawn_core.py {'|'.join(commands)} [NETLIST ...]")
    try:
        commands[sys.argv[1]](*sys.argv[2:])
    except RunError as failure:
        sys.exit(f"drawn_core.py: {failure}")


if __name__ == "__main__":
    main()
