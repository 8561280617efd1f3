"""Row margins for the datasheet"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from leyrelock import offcorner

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "leyrelock.toml"
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ["tt", "ss", "ff"]

# What each bench simulates
SOURCES = {"model": "model", "logic": "model", "logic_rtl": "RTL, ideal loop", "flow": "routed logic layout"}


def rows(config=CONFIG):
    """Spec rows of the configuration and the files that it includes, in their order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    found = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        found += rows(ROOT / name)
    # Rows beside an include are the project's own, the included ones the specification's
    found += [dict(row, own=bool(include)) for row in data.get("spec", [])]
    return found


def worst(row, values):
    """The value and place that leave a row the least margin."""
    if not values:
        return None
    if "max" in row and "min" in row:
        return min(values, key=lambda item: min(row["max"] - item[0], item[0] - row["min"]))
    if "max" in row:
        return max(values, key=lambda item: item[0])
    if "min" in row:
        return min(values, key=lambda item: item[0])
    raise ValueError(f"row {row['name']} has no limit")


def margin(row, value):
    """Distance from a value to the row's nearer limit, positive inside it."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise ValueError(f"row {row['name']} has no limit")
    return min(sides)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return ", ".join(parts)


def collect(records):
    by_row = {}
    for record in records:
        by_row.setdefault(record["row"], []).append((float(record["value"]), record["where"]))
    return by_row


def figure(value):
    if value is None:
        return "no figure"
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.3g}"
    return f"{value:.3e}"


def strip_wire(where):
    return re.sub(r"\s*wire=\S+", "", where)


def table(spec_rows, base, doubled):
    base, doubled = collect(base), collect(doubled)
    lines = [["Row", "Limit", "wire = 1 (where)", "wire = 2 (where)", "Margin at 1", "Margin at 2", "Change"]]
    for row in spec_rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        one, two = worst(row, base.get(row["name"], [])), worst(row, doubled.get(row["name"], []))
        cells = [name, limit_text(row)]
        for item in (one, two):
            cells.append(f"{figure(item[0])} ({item[1]})" if item else "no figure")
        margins = [margin(row, item[0]) if item else None for item in (one, two)]
        cells += [figure(value) for value in margins]
        if None in margins:
            cells.append("")
        else:
            change = margins[1] - margins[0]
            share = "" if margins[0] == 0 or not math.isfinite(change) else f" ({100 * change / abs(margins[0]):+.0f}%)"
            cells.append(f"{change:+.3g}{share}")
        lines.append(cells)
    return lines


def crossing_table(spec_rows, records, cases):
    """Worst figure and margin of every row that a crossing ran, one column a case."""
    by_case = {case: collect([r for r in records if r["case"] == case]) for case in cases}
    lines = [["Row", "Limit", *cases]]
    for row in spec_rows:
        if not any(row["name"] in found for found in by_case.values()):
            continue
        cells = [row["name"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row)]
        for case in cases:
            item = worst(row, by_case[case].get(row["name"], []))
            cells.append(f"{figure(item[0])} (margin {figure(margin(row, item[0]))})" if item else "no figure")
        lines.append(cells)
    return lines


def source(row):
    """Bench of a row's figure and what that bench simulates."""
    bench = row["figure"].split(".", 1)[0]
    return bench, SOURCES.get(bench, "schematic")


def read_pending(path=PENDING):
    """Row names that the pending list holds, from keys NAME:spec:ROW."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def meets(row, value):
    return margin(row, value) >= 0


def corner_cell(row, values):
    """Figures of one corner, joined in the order of temperature where a row has both ends."""
    def temperature(where):
        found = re.search(r"temp=(-?[\d.]+)", where)
        return float(found.group(1)) if found else 0.0
    return " / ".join(figure(value) for value, where in sorted(values, key=lambda item: temperature(item[1])))


def results_table(spec_rows, records, pending=()):
    """Every row at every corner of one sign-off run, with its bench and status."""
    by_row = collect(records)
    lines = [["Row", "Limit", *CORNERS, "Run", "Status"]]
    for row in spec_rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (own)" if row.get("own") else "")
        bench, simulated = source(row)
        values = by_row.get(row["name"], [])
        cells = [name, limit_text(row)]
        for corner in CORNERS:
            cells.append(corner_cell(row, [item for item in values if item[1].split()[0] == corner]))
        cells.append(f"``{bench}``, {simulated}")
        missed = sorted({where.split()[0] for value, where in values if not meets(row, value)},
                        key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
        if not values:
            status = "not built (pending)" if row["name"] in pending else "no figure"
        elif not missed:
            status = "met"
        elif row.get("stretch"):
            status = f"stretch, missed at {', '.join(missed)}"
        else:
            status = f"missed at {', '.join(missed)}" + (" (pending)" if row["name"] in pending else "")
        cells.append(status)
        lines.append(cells)
    return lines


def markdown(lines):
    out = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    out += ["| " + " | ".join(cell.replace("``", "`") for cell in cells) + " |" for cells in lines[1:]]
    return out


def rst(lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in lines:
        out.append("   * - " + (cells[0] or " "))
        out += [f"     - {cell or ' '}" for cell in cells[1:]]
    return out


def splice(text, name, body, markdown=False):
    if markdown:
        begin, end = f"<!-- begin generated: {name} -->", f"<!-- end generated: {name} -->"
        note = "<!-- Generated by `make margins` (leyrelock/margins.py) from doc/results; do not edit. -->"
    else:
        begin, end = f".. begin generated: {name}", f".. end generated: {name}"
        note = "..\n   Generated by `make margins` (leyrelock/margins.py) from doc/results; do not edit."
    if begin not in text or end not in text:
        raise ValueError(f"no generated section {name}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return "\n".join([head + begin, note, "", *body, "", end]) + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", default=str(offcorner.RESULTS / "signoff.csv"))
    parser.add_argument("--doubled", default=str(offcorner.RESULTS / "wire2.csv"))
    parser.add_argument("--crossings", default=str(offcorner.RESULTS / "crossings.csv"))
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--readme", default=str(README))
    args = parser.parse_args()
    spec_rows = rows()
    base = offcorner.read_results(args.base)
    lines = table(spec_rows, base, offcorner.read_results(args.doubled))
    cases = [case for case, *_ in offcorner.SUITES["crossings"]]
    crossing = crossing_table(spec_rows, offcorner.read_results(args.crossings), cases)
    results = results_table(spec_rows, base, read_pending())

    # Fill the datasheet's sections, then the README's results
    path = Path(args.datasheet)
    text = splice(path.read_text(), "margins", rst(lines))
    text = splice(text, "crossings", rst(crossing))
    path.write_text(splice(text, "results", rst(results)))
    readme = Path(args.readme)
    readme.write_text(splice(readme.read_text(), "results", markdown(results), markdown=True))
    print(f"margins: wrote {len(results) - 1} result rows, {len(lines) - 1} wire rows and "
          f"{len(crossing) - 1} crossing rows into {path.name} and {readme.name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
