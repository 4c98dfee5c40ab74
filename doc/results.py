import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_cold", "fast_hot")

# SOURCES
# What each bench simulates, for the datasheet's source column.
SOURCE = {
    "calibration": "logic around the model",
    "logic": "RTL in Icarus and cocotb",
    "flow": "routed logic, OpenSTA",
    "track_hold": "schematic",
}
TRANSISTORS = "extracted core, other blocks schematic"
ROW_SOURCE = {"model_agreement": "model against the extracted core"}


def rows(configuration):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    text = tomllib.loads((ROOT / configuration).read_text())
    found = []
    included = text.get("include")
    for name in [included] if isinstance(included, str) else included or []:
        found += rows(name)
    return found + text.get("spec", [])


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def met(row, values):
    if "min" in row:
        return all(value >= row["min"] for value in values)
    return all(value <= row["max"] for value in values)


def table(values_csv, configuration):
    """Markdown table of every row at every corner from a signoff run's values.csv. A mismatch
    sample's figures are given as their range."""
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample ")[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    lines = ["| Row | Figure | Limit | " + " | ".join(CORNERS) + " | Source | State |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows(configuration):
        bench = row["figure"].split(".")[0]
        cells, every = [], []
        for corner in CORNERS:
            values = figures.get(row["name"], {}).get(corner)
            every += values or []
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            elif set(values) <= {0.0, 1.0}:
                cells.append(f"{int(sum(values))} of {len(values)} samples at 1")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)")
        stretch = " (stretch)" if row.get("stretch") else ""
        state = "no figure" if not every else "met" if met(row, every) else "not met"
        source = ROW_SOURCE.get(row["name"], SOURCE.get(bench, TRANSISTORS))
        lines.append(f"| {row['name']}{stretch} | `{row['figure']}` | {limit(row)} | "
                     + " | ".join(cells) + f" | {source} | {state} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results.py VALUES_CSV CONFIGURATION")
    print(table(sys.argv[1], sys.argv[2]))
