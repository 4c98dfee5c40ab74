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


def table(values_csv, configuration):
    """Markdown table of every row at every corner from a signoff run's values.csv. A mismatch
    sample's figures are given as their range."""
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample ")[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    lines = ["| Row | Figure | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows(configuration):
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            values = figures.get(row["name"], {}).get(corner)
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | `{row['figure']}` | {limit(row)} | "
                     + " | ".join(cells) + f" | {SOURCE.get(bench, TRANSISTORS)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results.py VALUES_CSV CONFIGURATION")
    print(table(sys.argv[1], sys.argv[2]))
