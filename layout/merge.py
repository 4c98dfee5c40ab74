import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munpf]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match[1]) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}.get(match[2], 1.0)


def parse(text):
    """Return the subcircuit's header line, its devices and its capacitors."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header, devices, capacitors, inside = None, [], defaultdict(float), False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError("more than one subcircuit")
            header, inside = line, True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            raise NetlistError(f"line outside the subcircuit: {line}")
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"cannot read the capacitor {line}")
            a, b = sorted(words[1:3])
            if a != b:
                capacitors[(a, b)] += value(words[3])
        elif keyword.startswith("r"):
            devices.append({"name": words[0], "nodes": words[1:3], "model": None,
                            "params": {}, "value": words[3]})
        elif keyword.startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"cannot read the device {line}")
            devices.append({"name": words[0], "nodes": positional[:-1], "model": positional[-1],
                            "params": params})
        else:
            raise NetlistError(f"unknown element {line}")
    if header is None or inside:
        raise NetlistError("no complete subcircuit")
    return header, devices, dict(capacitors)


def merge_fingers(devices):
    """Join MOS fingers that share gate, bulk, length and the pair of source and drain nets."""
    groups, others = {}, []
    for device in devices:
        if device["model"] not in MOS:
            others.append(device)
            continue
        drain, gate, source, bulk = device["nodes"]
        key = (device["model"], gate, bulk, device["params"]["l"], frozenset((drain, source)))
        if key not in groups:
            merged = dict(device, params=dict(device["params"]))
            merged["params"]["ng"] = device["params"].get("ng", "1")
            for name in ("w", "as", "ad", "ps", "pd"):
                merged["params"][name] = value(device["params"][name])
            groups[key] = merged
            continue
        merged = groups[key]
        swapped = drain != merged["nodes"][0]
        merged["params"]["w"] += value(device["params"]["w"])
        merged["params"]["ng"] = str(int(merged["params"]["ng"]) + int(device["params"].get("ng", "1")))
        for name, other in (("as", "ad"), ("ad", "as"), ("ps", "pd"), ("pd", "ps")):
            merged["params"][name] += value(device["params"][other if swapped else name])
    for merged in groups.values():
        for name in ("w", "as", "ad", "ps", "pd"):
            merged["params"][name] = f"{merged['params'][name]:.6g}"
    return others + list(groups.values())


def write(header, devices, capacitors):
    lines = ["* core, fingers merged from the flat extraction by layout/merge.py (generated)", header]
    for device in devices:
        if device["model"] is None:
            lines.append(" ".join([device["name"], *device["nodes"], device["value"]]))
            continue
        params = " ".join(f"{name}={text}" for name, text in device["params"].items())
        lines.append(" ".join([device["name"], *device["nodes"], device["model"], params]))
    for index, ((a, b), farads) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cm{index} {a} {b} {farads:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def merge(text):
    """Magic writes every finger of a MOS as a device of its own. Fingers that share all their
    nodes become one device with their finger count. Every other device and every capacitor stays
    where Magic put it, because the kit's rppd model lumps half of a stripe's body capacitance at
    each end, so a joined resistor would move capacitance onto the switch nodes."""
    header, devices, capacitors = parse(text)
    return write(header, merge_fingers(devices), capacitors)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    source, target = map(Path, sys.argv[1:])
    try:
        merged = merge(source.read_text())
    except (OSError, NetlistError, KeyError) as failure:
        sys.exit(f"merge.py: {source}: {failure}")
    target.write_text(merged)


if __name__ == "__main__":
    main()
