#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "pucora.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|,|$)")
FAILED = re.compile(r"(?im)^\s*(?:error: measure.*|\.?meas(?:ure)?\s.*failed!.*|\w+ *= +failed *|(?:error|fatal)\b(?!\s*=).*|.*timestep too small.*"
                    r"|.*simulation\(s\) aborted.*|.*no such (?:vector|command).*|undefined parameter.*|.*unable to open input file.*)$")


def corners():
    with LIMITS.open("rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def header(corner, pdk, seed=None):
    """Model sections, seed and temperature. A seed selects the kit's mismatch sections and draws one sample."""
    models = f"{pdk}/libs.tech/ngspice/models"
    process = corner["process"]
    diode = process if process in ("ss", "ff") else "tt"
    end = "_mismatch" if seed else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {models}/cornerMOShv.lib mos_{process}{end}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}{end}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}{end}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}{end}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
    ]
    return lines + parameters(corner)


def parameters(corner):
    return [f".param vdd={corner['vdd']}"] + [f".param {name}={value}" for name, value in corner.get("params", {}).items()]


def body(deck, pdk):
    """The deck less its title and .end, with $ROOT and the kit's cell library spelled out."""
    lines = deck.read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    return re.sub(r"(?im)^(\.include\s+['\"]?)(sg13g2_stdcell\.spice)", rf"\g<1>{pdk}/libs.ref/sg13g2_stdcell/spice/\2", text)


def run(deck, name, corner, folder, pdk, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(f"{pdk}/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    text = "\n".join([f"* {deck.stem} at {name}", *header(corner, pdk, seed), body(deck, pdk), *parameters(corner), ".end", ""])
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(Path(pdk).parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = [match.groups() for match in map(FIGURE.match, log.splitlines()) if match]
    problems = [line.strip() for line in FAILED.findall(log)]
    if result.returncode:
        problems.append(f"ngspice exited with {result.returncode}")
    if not figures:
        problems.append("no figures printed")
    problems += [f"{key} = {value}" for key, value in figures if key.endswith("_ok") and float(value) != 1]
    return figures, problems


def main():
    parser = argparse.ArgumentParser(description="Run a block bench at the project's corners and print its figures.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", action="append", help="one corner (repeatable); default every corner")
    parser.add_argument("--out", type=Path, help="folder for the runs (default a new temporary folder)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples (seeds 1 to N) at each chosen corner")
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    table = corners()
    chosen = args.corner or list(table)
    if unknown := [name for name in chosen if name not in table]:
        sys.exit(f"unknown corner {', '.join(unknown)}")
    out = args.out or Path(tempfile.mkdtemp(prefix="blocks-"))
    deck = args.deck.resolve()

    points = [(name, seed) for name in chosen for seed in (range(1, args.samples + 1) if args.samples else [None])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        jobs = {(name, seed): pool.submit(run, deck, name, table[name], out / deck.stem / (f"{name}_{seed}" if seed else name), pdk, seed)
                for name, seed in points}

    failures, spread = 0, {}
    for (name, seed), job in jobs.items():
        figures, problems = job.result()
        label = f"{name}_{seed}" if seed else name
        print(f"# {deck.stem} at {label} ({out / deck.stem / label})")
        for key, value in figures:
            print(f"{label}.{key} = {value}")
            spread.setdefault((name, key), []).append(float(value))
        for problem in problems:
            print(f"{label}: FAIL {problem}")
        failures += bool(problems)

    if args.samples:
        for (name, key), values in spread.items():
            mean = statistics.fmean(values)
            sigma = statistics.stdev(values) if len(values) > 1 else 0.0
            print(f"{name}.{key}_mean = {mean:.6g}")
            print(f"{name}.{key}_sigma = {sigma:.6g}")
    print(f"{len(points) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
