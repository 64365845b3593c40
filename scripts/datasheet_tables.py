#!/usr/bin/env python3
"""Write the generated tables of doc/datasheet.rst from a signoff run.

Usage: datasheet_tables.py --run LABEL -o OUTPUT CONFIG=FOLDER [CONFIG=FOLDER ...]

Each CONFIG is a signoff configuration (signoff/ambraq.toml) and FOLDER the output folder of its
run (build/signoff/ambraq), both from the project's root, as are the files a configuration
includes. The rows come from FOLDER/spec/table.md, each named by its place in the configuration
and placed by the bench that prints its figure. The duty codes come from
the duty bench's runs under FOLDER/spec/duty, when the configuration has that bench.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PHASES = ("ph0", "ph90", "ph180", "ph270")
ZERO_VALUE = 32
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
NETLIST_WORD = re.compile(r" on the (schematic|layout)\b")
EXTRACTED = "extracted ring"

# what each bench simulates: the ring is the drawn ring's extracted netlist wherever it is in a deck
SOURCES = {
    "stage": "extracted ring",
    "ring": "extracted ring",
    "quad": "extracted ring and buffer schematics",
    "duty": "extracted ring and buffer schematics",
    "power": "extracted ring and schematics, logic synthesised",
    "buffer": "schematic",
    "buffer_tran": "schematic",
    "detector": "schematic",
    "pfd": "schematic",
    "div": "schematic",
    "loop": "settling run: transistors with a behavioural oscillator fitted to the extracted ring",
    "agree": "model against the whole top on transistors, extracted ring",
    "model": "model, fitted to block runs on the extracted ring",
    "jitter": "estimate from .noise and the extracted ring's impulse sensitivity",
    "logic": "RTL around the model",
    "flow": "routed logic (OpenROAD)",
}


class TableError(Exception):
    pass


def configuration(path):
    """Rows of a configuration and of the files it includes, by name: figure and about text."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows.update(configuration(included))
    for spec in data.get("spec", []):
        rows[spec["name"]] = {"figure": spec["figure"], "about": spec.get("about", spec["name"])}
    return rows


def read_table(path):
    """Rows of signoff's spec/table.md, each a dict keyed by its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    cells = [_cells(line) for line in lines if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise TableError(f"{path}: not signoff's specification table")
    rows = []
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER):
            raise TableError(f"{path}:{number}: {len(row)} columns, expected {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def named_rows(table, rows):
    """Table rows with the name, bench and source of each. signoff writes the rows in the order of
    the configuration, included files first, and two rows may share a text (lock_typical and
    lock_corners), so each row is named by its place and its text must match there."""
    if len(table) != len(rows):
        raise TableError(f"the table has {len(table)} rows and the configuration {len(rows)}")
    named = []
    for entry, (name, row) in zip(table, rows.items()):
        if entry["Row"] != row["about"]:
            raise TableError(f"row {name} is about '{row['about']}', and its place in the table reads '{entry['Row']}'")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"bench {bench} of row {name} has no source in SOURCES")
        named.append(entry | {"name": name, "bench": bench, "source": SOURCES[bench]})
    return named


def figures(path):
    """'name = number' lines of a run's output."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def duty_runs(folder):
    """Duty at code 0, trim value and code and trimmed duty of each phase, for every duty run,
    samples in their number's order."""
    runs = []
    for run in sorted((path for path in Path(folder).iterdir() if path.is_dir()), key=_natural):
        logs = [run / log for log in ("post.log", "run.log") if (run / log).is_file()]
        if not logs:
            raise TableError(f"{run}: no post.log or run.log")
        found = {}
        for log in logs:
            found = figures(log) | found
        phases = []
        for phase in PHASES:
            names = [f"{phase}_untrimmed_pct", f"{phase}_value", f"{phase}_code", f"{phase}_trimmed_pct"]
            missing = [name for name in names if name not in found]
            if missing:
                raise TableError(f"{run}: no {', '.join(missing)}")
            value, code = found[names[1]], found[names[2]]
            if value != int(value) or code != int(code) or not 0 <= code <= 63:
                raise TableError(f"{run}: {phase} value {value} or code {code} is no trim code")
            phases.append({"phase": phase, "untrimmed": found[names[0]], "value": int(value),
                           "code": int(code), "trimmed": found[names[3]]})
        runs.append((run.name, phases))
    if not runs:
        raise TableError(f"{folder}: no duty runs")
    return runs


def _natural(path):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def with_unit(value, unit):
    return f"{value} {unit}".strip() if value else ""


def extracted_ring(folder, named):
    """A row whose source names the extracted ring needs the ring's extraction in the run folder,
    since signoff's own status reads 'schematic' for every row of a configuration of kind models."""
    if any(EXTRACTED in row["source"] for row in named) and not (Path(folder) / "cells" / "ring").is_dir():
        raise TableError(f"{folder}: rows name the extracted ring, and the run has no cells/ring")


def rows_section(config, named):
    header = ["Row", "Limit", "Worst", "Where", "From", "Status"]
    body = [[f"``{row['name']}``", with_unit(row["Limit"], row["Unit"]), with_unit(row["Worst"], row["Unit"]),
             row["Where"], row["source"], NETLIST_WORD.sub("", row["Status"])] for row in named]
    title = f"Rows of ``{config}``"
    return [title, "~" * len(title), ""] + list_table(header, body, (18, 14, 14, 14, 26, 14))


def duty_section(runs):
    header = ["Run", "Phase", "Duty at code 0", "Code after trim (value)", "Duty after trim"]
    body = []
    for name, phases in runs:
        for phase in phases:
            body.append([name, phase["phase"], f"{phase['untrimmed']:.2f}%",
                         f"{phase['code']} ({phase['value']})", f"{phase['trimmed']:.2f}%"])
    title = "Duty codes before and after trim"
    text = ("Every phase starts at code 0 (value 32). A value under 32 lowers the duty, and the code is "
            "the 6-bit word driven into ``cml2cmos``, with bit 5 the sign.")
    return [title, "~" * len(title), "", text, ""] + list_table(header, body, (16, 10, 18, 22, 18))


def render(label, sections):
    lines = [f".. generated by scripts/datasheet_tables.py from {label}; remake it, do not edit it", ""]
    for section in sections:
        lines += section
    return "\n".join(lines).rstrip() + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="the run the figures come from, as the documents name it")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=FOLDER")
    options = parser.parse_args(arguments)
    sections = []
    try:
        for pair in options.pairs:
            config, equals, folder = pair.partition("=")
            if not equals or not config or not folder:
                raise TableError(f"'{pair}' is not CONFIG=FOLDER")
            named = named_rows(read_table(Path(folder) / "spec" / "table.md"), configuration(config))
            extracted_ring(folder, named)
            sections.append(rows_section(config, named))
            if any(row["bench"] == "duty" for row in named):
                sections.append(duty_section(duty_runs(Path(folder) / "spec" / "duty")))
    except TableError as error:
        sys.exit(f"datasheet_tables: {error}")
    Path(options.output).write_text(render(options.run, sections))


if __name__ == "__main__":
    main()
