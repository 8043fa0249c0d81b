# Results table from sign-off reports

import argparse
import csv
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ["gimtherm", "gimtherm_core"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# netlists behind each bench's figures
SOURCE = {
    "conversion": "schematic, core extracted",
    "ramp": "schematic, core extracted",
    "comparator_weight": "schematic",
    "operating_point": "schematic, core extracted",
    "powerdown": "schematic, core extracted",
    "startup": "extracted",
    "frontend": "extracted",
    "stability": "schematic",
    "errcharge": "schematic",
    "errcharge_strobing": "schematic",
    "strobe": "schematic",
    "latch_clear": "schematic",
    "model": "model, from block runs with the core extracted",
    "model_mismatch": "model, from mismatch runs of the front end",
    "noise": "estimate from .noise, core extracted",
    "rtl": "RTL in Icarus",
    "flow": "routed netlist in OpenSTA",
}
SOURCE_AGREEMENT = "model against transistors (schematic, core extracted)"


class ResultsError(Exception):
    """A report that cannot be read."""


def load_rows(name):
    """Rows of a configuration with its included limits, in file order."""
    path = os.path.join(ROOT, "signoff", f"{name}.toml")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    included = config.get("include")
    if included:
        with open(os.path.join(ROOT, included), "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    rows.extend(config.get("spec", []))
    return rows


def load_values(folder):
    """Figures of values.csv as {(row, where): value}."""
    path = os.path.join(folder, "spec", "values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: {record['value']!r} is not a number") from None
    return values


def load_status(folder):
    path = os.path.join(folder, "report.json")
    with open(path) as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise ResultsError(f"{path} has no spec check") from None
    found = {item["name"]: item for item in items}
    for note in report["checks"]["spec"].get("notes", []):
        if note.startswith("stretch row ") and ":" in note:
            name, status = note[len("stretch row "):].split(":", 1)[0].split(", ", 1)
            found[name] = {"name": name, "status": "stretch", "text": status}
    return report["verdict"], found


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "max" in row:
        text = f"≤ {row['max']:g}"
    else:
        text = f"≥ {row['min']:g}"
    return f"{text} {unit}".strip()


def status_text(item, stretch):
    if item is None:
        return "not run"
    status = item["status"]
    if status == "stretch":
        return f"{item['text']} (stretch, printed)"
    if status == "pass":
        return "met" if not stretch else "met (stretch)"
    if stretch:
        return "missed, printed (stretch)"
    return "pending" if item.get("pending") else status


def cell(values, name, where):
    if (name, where) in values:
        return f"{values[(name, where)]:.4g}"
    sampled = [key for key in values if key[0] == name and key[1].startswith(where + ",")]
    if sampled:
        key = sampled[0]
        return f"{values[key]:.4g} ({key[1].split(', ', 1)[1]})"
    samples = [values[key] for key in values if key[0] == name and key[1].startswith(where + " sample ")]
    if samples:
        return f"{max(samples, key=abs):.4g} (worst of {len(samples)} samples)"
    return ""


def printed_figure(folder, bench, figure, corner, at_cases):
    """A figure that a run printed though its row failed elsewhere, read from the run's own log."""
    runs = os.path.join(folder, "spec", bench)
    names = [f"{corner}_{case}" for case in at_cases] if at_cases else [corner]
    found = []
    for name in names:
        for log in ("command.log", "run.log"):
            path = os.path.join(runs, name, log)
            if not os.path.isfile(path):
                continue
            with open(path) as handle:
                for line in handle:
                    words = line.split()
                    if len(words) == 3 and words[0] == figure and words[1] == "=":
                        label = f" ({name[len(corner) + 1:]})" if at_cases else ""
                        found.append(f"{float(words[2]):.4g}{label}")
    return ", ".join(found)


def at_cases(row):
    cases = []
    for parameter, values in row.get("at", {}).items():
        cases += [f"{parameter}_{value:g}" for value in values]
    return cases


def table(build):
    lines = ["| Row (bench) | Limit | tt | ss_cold | ff_hot | From | Status |",
             "|---|---|---|---|---|---|---|"]
    verdicts = []
    for name in CONFIGS:
        folder = os.path.join(build, name)
        values = load_values(folder)
        verdict, items = load_status(folder)
        verdicts.append(f"{name}: SIGNOFF {verdict}")
        for row in load_rows(name):
            bench = row["figure"].split(".", 1)[0]
            source = SOURCE_AGREEMENT if row["name"] == "model_agreement" else SOURCE.get(bench)
            if source is None:
                raise ResultsError(f"no source is known for bench {bench}")
            bound = ["tt"] if row.get("samples") else row.get("corners", CORNERS)
            figure = row["figure"].split(".", 1)[1]
            corners = [cell(values, row["name"], corner)
                       or (corner in bound and printed_figure(folder, bench, figure, corner, at_cases(row)))
                       or ("no value" if corner in bound else "")
                       for corner in CORNERS]
            item = items.get(row["name"])
            lines.append(f"| {row['name']} ({bench}) | {limit_text(row)} | " + " | ".join(corners)
                         + f" | {source} | {status_text(item, row.get('stretch', False))} |")
    return lines, verdicts


def restructured(lines):
    """The same table as an RST list-table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for index, line in enumerate(lines):
        if index == 1:
            continue
        fields = [field.strip() for field in line.strip("|").split("|")]
        out.append("   * - " + (fields[0] or " "))
        out.extend("     - " + (field or " ") for field in fields[1:])
    return "\n".join(out)


def replace_block(path, text):
    with open(path) as handle:
        content = handle.read()
    begin, end = "<!-- results begin -->", "<!-- results end -->"
    if content.count(begin) != 1 or content.count(end) != 1:
        raise ResultsError(f"{path} has no single results block")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    with open(path, "w") as handle:
        handle.write(head + begin + "\n" + text + "\n" + end + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--run", required=True, help="the run that made the reports")
    arguments = parser.parse_args()
    try:
        lines, verdicts = table(arguments.build)
        note = f"generated by doc/results.py from the sign-off reports of {arguments.run}"
        summary = f"Figures of {arguments.run}. " + ", ".join(verdicts) + "."
        with open(os.path.join(ROOT, "doc", "results.rst"), "w") as handle:
            handle.write(f".. {note}\n\n{summary}\n\n{restructured(lines)}\n")
        replace_block(os.path.join(ROOT, "README.md"),
                      f"<!-- {note} -->\n\n{summary}\n\n{chr(10).join(lines)}")
    except (ResultsError, OSError, KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: wrote doc/results.rst and the table in README.md ({len(lines) - 2} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
