"""Table of the crossed-corner sweep for doc/corners.md.

Reads the figures that make crossed leaves in build/crossed/ and the limits of the rows from
signoff/bauvik.toml and its included limits file, and prints one markdown row per figure with the
value at each crossed corner's own temperature (both ends of a mean and 3-sigma row).
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["ss_85C_1v70", "ff_n40C_1v90", "ff_85C_1v70", "sf_n40C_1v70", "fs_n40C_1v70",
           "ss_n40C_1v70_rclow", "ff_85C_1v90_rchigh"]


def own_temperature(corner):
    return "-40" if "_n40C" in corner else "85"


def limits(config):
    data = tomllib.loads(Path(config).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows += tomllib.loads(Path(data["include"]).read_text()).get("spec", [])
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def main(folder="build/crossed", config="signoff/bauvik.toml"):
    bounds = limits(config)
    table = {}
    failed = []
    for path in sorted(Path(folder).glob("*.csv")):
        if path.name == "values.csv":
            continue
        bench, corner = path.stem.split(".", 1)
        with open(path) as handle:
            for record in csv.reader(handle):
                if not record or record[0] == "row":
                    continue
                if record[2].startswith("failed"):
                    failed.append(f"{bench} at {corner}")
                    continue
                name, where, value = record[0], record[1], float(record[2])
                if "temp=" in where and f"temp={own_temperature(corner)}" not in where:
                    continue
                table.setdefault(name, {}).setdefault(corner, []).append(value)
    if not table:
        print(f"no figures in {folder}", file=sys.stderr)
        return 1
    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 2) + "|")
    for name in sorted(table):
        low, high = bounds.get(name, (None, None))
        limit = " to ".join(str(x) for x in (low, high) if x is not None) if low is not None and high is not None \
            else (f"at least {low}" if low is not None else f"at most {high}" if high is not None else "")
        cells = []
        for corner in CORNERS:
            values = table[name].get(corner)
            if values is None:
                cells.append("not run")
                continue
            miss = any((low is not None and value < low) or (high is not None and value > high) for value in values)
            cells.append(" / ".join(f"{value:.4g}" for value in sorted(values)) + (" (missed)" if miss else ""))
        print(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    for item in failed:
        print(f"\nFailed to run: {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
