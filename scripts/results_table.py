"""The results table of doc/results.md, from one signoff run's spec/values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
# The settling run's ring and dividers up to fb200 are one behavioural stand-in fitted at each
# corner, whatever the locked rows' text says
SETTLING_RUN = {"loop.lock_deg", "loop.lock_ppm", "loop.lock_mean_ps", "loop.narrow_start_us", "loop.wide_error_ns",
                "loop.pull_in_error_ns", "loop.pull_in_slips"}
SETTLING_SOURCE = "settling run, fitted ring and dividers"


class TableError(ValueError):
    pass


def spec_rows(config):
    """{row name: [spec] entry} over the configuration and every file it includes."""
    rows, waiting = {}, [Path(config)]
    while waiting:
        path = waiting.pop(0)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        includes = data.get("include", [])
        waiting += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """[(row, corner, value)] from values.csv, numbers only."""
    try:
        with open(path, newline="") as handle:
            found = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"no values: {error}") from None
    if not found or not {"row", "where", "value"} <= set(found[0]):
        raise TableError(f"{path}: not a values.csv of signoff")
    values = []
    for entry in found:
        try:
            values.append((entry["row"], entry["where"].split()[0], float(entry["value"])))
        except (ValueError, IndexError):
            raise TableError(f"{path}: {entry['row']} has no number at {entry['where']!r}") from None
    return values


def worst(row, numbers):
    """The value nearest its limit, or past it farthest."""
    low, high = row.get("min"), row.get("max")

    def margin(value):
        sides = [value - low if low is not None else float("inf"), high - value if high is not None else float("inf")]
        return min(sides)
    return min(numbers, key=margin)


def source(row):
    """RTL for the logic bench, model where the row's text says so, the schematic with the fitted
    ring and dividers for the loop bench's settling run, else the schematic."""
    if row.get("figure", "").startswith("logic."):
        return "RTL"
    if row.get("about", "").startswith("model"):
        return "model"
    if row.get("figure") in SETTLING_RUN:
        return SETTLING_SOURCE
    return "schematic"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table(rows, values, open_rows, chosen=None):
    if chosen:
        if unknown := [name for name in chosen if name not in rows]:
            raise TableError(f"no row called {', '.join(unknown)}")
        rows = {name: rows[name] for name in chosen}
    by_row = {}
    for name, corner, value in values:
        by_row.setdefault(name, {}).setdefault(corner, []).append(value)
    lines = ["| Row | Limit | Unit | tt | slow | fast | From | Open |", "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in by_row or row.get("stretch"):
            continue
        cells = [f"{worst(row, by_row[name][corner]):.4g}" if corner in by_row[name] else "" for corner in CORNERS]
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {source(row)} | "
                     f"{'listed' if name in open_rows else ''} |")
    return "\n".join(lines)


def pending_rows(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.lstrip().startswith("#") else ""
        if key.count(":") >= 2:
            names.add(key.split(":")[2])
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values")
    parser.add_argument("--config", default="signoff/mostrel.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--rows", help="only these rows, in this order, with commas between them")
    args = parser.parse_args(argv)
    chosen = args.rows.split(",") if args.rows else None
    try:
        print(table(spec_rows(args.config), read_values(args.values), pending_rows(args.pending), chosen))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
