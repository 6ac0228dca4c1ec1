"""Writes the README's table of results from the figures that sign-off runs left.

Each row gets its worst figure at each corner, read from the spec/values.csv
that `signoff run` leaves for a configuration, with mismatch samples and extra
temperatures folded into their corner. The table goes between two markers in
the README, so the rest of the file is left as written.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
START = "<!-- results: written by python3 -m runquil.results from the runs named above; edit that, not this table -->"
END = "<!-- end of results -->"


class ResultsError(ValueError):
    pass


def config_rows(path):
    """Rows and benches of a configuration and the files it includes, in their order."""
    path = ROOT / path
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows, benches = [], {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_benches = config_rows(name)
        rows += more_rows
        benches.update(more_benches)
    rows += data.get("spec", [])
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    return rows, benches


def draws_array(bench):
    """Whether a bench simulates the N array, which the configurations take from its extraction."""
    if "rq_narray" in bench.get("cell", []):
        return True
    deck = bench.get("deck")
    return bool(deck) and "rq_narray" in (ROOT / deck).read_text()


def read_values(path):
    """{row: {corner: [values]}} from a values.csv."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table (row, where, value)")
        for line in reader:
            corner = (line["where"] or "").split(" ")[0]
            if corner not in CORNERS:
                raise ResultsError(f"{path}: unknown corner in {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: garbled value {line['value']!r} of row {line['row']}") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}: value of row {line['row']} is not finite")
            found.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not found:
        raise ResultsError(f"{path}: no values")
    return found


def worst(values, row):
    """The value furthest on the wrong side: the largest under a max, the smallest over a min."""
    if not values:
        raise ResultsError(f"row {row['name']} has no value")
    return min(values) if "min" in row and "max" not in row else max(values)


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


# figures that come from the real-number model or the logic, by bench or by figure
MODEL = {"model": "real-number model", "channel.agree_pp": "model against the schematic, extracted N array",
         "seq": "sequencer RTL with the real-number model, Icarus", "flow": "routed sequencer, OpenROAD"}


def table(sources):
    """Markdown lines for (configuration, values.csv, netlist words, row prefix) sources."""
    lines = ["| row | limit | tt | ss_cold | ff_hot | netlist |", "|---|---|---|---|---|---|"]
    for config, values_path, alone, prefix in sources:
        rows, benches = config_rows(config)
        values = read_values(values_path)
        for row in rows:
            bench = benches.get(row["figure"].split(".")[0])
            if alone:
                netlist = alone
            elif bench is None:
                netlist = "not built"
            elif row["figure"] in MODEL or bench["name"] in MODEL:
                netlist = MODEL.get(row["figure"], MODEL.get(bench["name"]))
            else:
                netlist = "schematic, extracted N array" if draws_array(bench) else "schematic"
            cells = []
            for corner in CORNERS:
                found = values.get(row["name"], {}).get(corner)
                cells.append(f"{worst(found, row):.4g}" if found else "")
            lines.append(f"| {prefix}{row['name']} | {limit(row)} | {' | '.join(cells)} | {netlist} |")
    return lines


def write(readme, lines, start=START, end=END):
    """Put lines between the markers start and end of a file, leaving the rest as written."""
    text = readme.read_text()
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise ResultsError(f"{readme} must hold the markers {start!r} and {end!r} once each, in order")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    readme.write_text(head + start + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m runquil.results RUNQUIL_VALUES_CSV NARRAY_VALUES_CSV")
    try:
        lines = table([("signoff/runquil.toml", argv[0], None, ""),
                       ("signoff/rq_narray.toml", argv[1], "extracted N array alone", "rq_narray: ")])
        write(ROOT / "README.md", lines)
    except (ResultsError, OSError, KeyError) as error:
        raise SystemExit(f"error: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
