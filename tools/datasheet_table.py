#!/usr/bin/env python3
"""The datasheet's table of rows: each row's limit, its figure at each corner, its margin and its source."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# What each bench simulates: the stage-level benches run the drawn core extracted
# and every other leaf as its schematic with wire loads.
SOURCES = {
    "stage": "transistors, extracted core",
    "mismatch": "transistors, extracted core",
    "wake": "transistors, extracted core",
    "wake_ramp": "transistors, extracted core",
    "near_nyquist": "transistors, extracted core",
    "powerdown": "transistors, extracted core",
    "loop": "extracted core",
    "noise": "extracted core, estimate from .noise plus kT/C",
    "ota_gbw": "extracted OTA",
    "cap_ratio": "extracted array",
    "switch_ron": "schematic",
    "switch_track": "schematic",
    "clockgen": "schematic",
    "clockgen_stop": "schematic",
    "comparator": "schematic",
    "comparator_offset": "schematic",
    "flash": "schematic",
    "model": "model against transistors",
    "adc": "model",
    "sequencer": "RTL",
    "flow": "routed sequencer",
}


class TableError(Exception):
    pass


# CONFIGURATION
def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(Path(include))
    rows += data.get("spec", [])
    return rows


# VALUES
def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']} is not a number") from None
            values.setdefault(line["row"], {})[line["where"]] = value
    if not values:
        raise TableError(f"{path}: no values")
    return values


def margin(row, found):
    """Distance from the worst figure to the nearer limit, in the row's unit; negative when missed."""
    distances = []
    if "max" in row:
        distances.append(row["max"] - max(found))
    if "min" in row:
        distances.append(min(found) - row["min"])
    return min(distances)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def table(rows, values, pending):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Margin | From |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name)
        if not found:
            raise TableError(f"row {name} has no value in the run")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {name}: no source known for bench {bench}")
        cells = []
        for corner in CORNERS:
            here = [v for where, v in found.items() if where.replace(",", " ").split()[0] == corner]
            if len(here) == 1:
                cells.append(f"{here[0]:.4g}")
            elif here:
                worst = max(here) if "max" in row else min(here)
                cells.append(f"{worst:.4g}, worst of {len(here)} samples")
            else:
                cells.append("")
        if not any(cells):
            raise TableError(f"row {name} has no value at {', '.join(CORNERS)}")
        about = row.get("about", name)
        if row.get("stretch"):
            about += " (stretch)"
        if name in pending:
            about += " (listed as open)"
        lines.append(f"| {about} | {limit_text(row)} | {' | '.join(cells)} | "
                     f"{margin(row, list(found.values())):.4g} | {SOURCES[bench]} |")
    return "\n".join(lines) + "\n"


def pending_rows(path):
    keys = [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[-1] for key in keys if key.count(":") == 2}


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of rows from a run's values.")
    parser.add_argument("config", help="signoff configuration, such as signoff/metmdac.toml")
    parser.add_argument("values", help="values.csv of a run of that configuration")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv[1:])
    try:
        sys.stdout.write(table(rows_of(args.config), read_values(args.values), pending_rows(args.pending)))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.stderr.write(f"datasheet_table: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
