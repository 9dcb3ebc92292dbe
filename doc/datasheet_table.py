#!/usr/bin/env python3
"""Write doc/datasheet_table.rst from the last sign-off run of each configuration."""

import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib

from datasheet_common import ROOT, InputError, bench_folder, extracted, relative

HEADER = ["row", "where", "value", "unit", "netlist"]

# a corner, then a sample number, then the parameters of an `at` row
WHERE = re.compile(r"^(\S+)(?: sample (\d+))?((?: [A-Za-z_]\w*=\S+)*)$")


def read_toml(path):
    if not os.path.isfile(path):
        raise InputError(f"{relative(path)} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{relative(path)} does not parse: {error}")


# Conditions of the benches that a locked row's description leaves out, added
# after it in the project's words: the trim code is picked at the corner where
# the fc bench measures, and the startup deck ramps vdd over 10 us
CONDITIONS = {
    "fc_trimmed": "with the code picked at that corner",
    "startup": "after a 10 us ramp, the only ramp simulated",
}


# Rows and corners of one configuration, the locked limits first
def configuration(config_path):
    config = read_toml(config_path)
    if "include" not in config:
        raise InputError(f"{relative(config_path)} includes no limits file")
    limits = read_toml(os.path.join(ROOT, config["include"]))
    rows = []
    for source, owner in ((limits, "specification"), (config, "project")):
        for spec in source.get("spec", []):
            for key in ("name", "figure", "unit", "about"):
                if key not in spec:
                    raise InputError(f"row {spec.get('name', '?')} of {owner} has no {key}")
            if "min" not in spec and "max" not in spec:
                raise InputError(f"row {spec['name']} has neither min nor max")
            rows.append(spec)
    corners = [corner["name"] for corner in limits.get("corner", []) + config.get("corner", [])]
    return {"rows": rows, "corners": corners}


def description(row):
    if row["name"] in CONDITIONS:
        return f"{row['about']}, {CONDITIONS[row['name']]}"
    return row["about"]


def read_report(run):
    report = os.path.join(run, "report.json")
    if not os.path.isfile(report):
        raise InputError(f"{relative(report)} is missing")
    try:
        with open(report) as handle:
            content = json.load(handle)
    except json.JSONDecodeError as error:
        raise InputError(f"{relative(report)} does not parse: {error}")
    if "spec" in content.get("not_run", []):
        raise InputError(f"{relative(run)} holds a run that left out the spec check")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC"), content.get("figures", {})


def read_values(run, setup):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise InputError(f"{relative(path)} is missing")
    units = {row["name"]: row["unit"] for row in setup["rows"]}
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise InputError(f"{relative(path)} line 1 is not the header {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise InputError(f"{relative(path)} line {number} has {len(fields)} fields, expected {len(HEADER)}")
        name, where, text, unit, _ = fields
        if name not in units:
            raise InputError(f"{relative(path)} line {number}: row {name} is not in the configuration")
        match = WHERE.match(where)
        if not match or match.group(1) not in setup["corners"]:
            raise InputError(f"{relative(path)} line {number}: '{where}' is not a corner, a sample of one"
                             " or a corner at a parameter value")
        if unit != units[name]:
            raise InputError(f"{relative(path)} line {number}: unit {unit} where row {name} has {units[name]}")
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{relative(path)} line {number}: value '{text}' is not a number")
        if not math.isfinite(value):
            raise InputError(f"{relative(path)} line {number}: value '{text}' is not finite")
        values.setdefault(name, []).append((where, value))
    return values


def netlist_of(run, bench, where):
    return "extracted section" if extracted(bench_folder(run, bench, where)) else "schematic"


# "10 samples at tt, ss_hot", "tt, ss_hot with cload=2p": corners grouped by
# their sample count and parameters, in the order values.csv gives them
def coverage(measured):
    counts = {}
    for where, _ in measured:
        corner, sample, parameters = WHERE.match(where).groups()
        key = (corner, parameters.strip())
        counts[key] = counts.get(key, 0) + (1 if sample else 0)
    groups = {}
    for (corner, parameters), count in counts.items():
        groups.setdefault((count, parameters), []).append(corner)
    parts = []
    for (count, parameters), corners in groups.items():
        text = ", ".join(corners)
        if count:
            text = f"{count} sample{'s' if count > 1 else ''} at each of {text}" if len(corners) > 1 \
                else f"{count} sample{'s' if count > 1 else ''} at {text}"
        if parameters:
            text += f" with {parameters}"
        parts.append(text)
    return "; ".join(parts)


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def number(value):
    if value == 0:
        return "0"
    return f"{value:#.4g}".rstrip(".")


def limit_text(row):
    unit = row["unit"]
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    else:
        text = f"at most {row['max']:g} {unit}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def table_rows(run, setup, values, figures):
    result = []
    for row in setup["rows"]:
        measured = values.get(row["name"], [])
        if not measured:
            result.append([row["name"], description(row), limit_text(row), "", "", "", "", "", "", "not measured"])
            continue
        bench = row["figure"].split(".")[0]
        numbers = [value for _, value in measured]
        worst_where, worst_value = min(measured, key=lambda item: margin(row, item[1]))

        # signoff's own worst, where report.json has it, must be ours too
        reported = figures.get(f"spec.{row['name']}")
        if reported is not None and not math.isclose(reported, worst_value, rel_tol=1e-6, abs_tol=1e-12):
            raise InputError(f"row {row['name']}: worst value {worst_value} in values.csv,"
                             f" {reported} in {relative(run)}/report.json")
        at_tt = [value for where, value in measured if where == "tt" or where.startswith("tt ")]
        if not at_tt:
            tt_text = ""
        elif len(at_tt) == 1:
            tt_text = f"{number(at_tt[0])} {row['unit']}"
        else:
            tt_text = f"{number(min(at_tt, key=lambda value: margin(row, value)))} {row['unit']} (worst sample)"
        netlists = sorted({netlist_of(run, bench, where) for where, _ in measured})
        status = "met" if all(margin(row, value) >= 0 for value in numbers) else "missed"
        result.append([row["name"], description(row), limit_text(row),
                       f"{number(min(numbers))} {row['unit']}", tt_text,
                       f"{number(max(numbers))} {row['unit']}",
                       f"{worst_where} ({number(worst_value)})", coverage(measured),
                       " and ".join(netlists), status])
    return result


def write_table(output, sources, rows):
    lines = [
        "Generated by doc/datasheet_table.py from "
        + " and ".join(f"{relative(run)} (run ended {end})" for run, end in sources) + ".",
        "",
        ".. list-table:: Rows of the sign-off runs",
        "   :header-rows: 1",
        "   :widths: 12 26 12 8 8 8 13 14 9 7",
        "",
    ]
    heading = ["Row", "Description", "Limit", "Least", "At tt", "Greatest", "Worst at", "Covers", "Netlist",
               "Status"]
    for cells in [heading] + rows:
        for index, cell in enumerate(cells):
            if index == 0 and cells is not heading:
                cell = f"``{cell}``"
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    lines += ["", "The tt column gives the worst of the tt samples for a mismatch row."]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter-run", default=os.path.join(ROOT, "build", "signoff", "invif"))
    parser.add_argument("--section-run", default=os.path.join(ROOT, "build", "signoff", "complex_section"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "datasheet_table.rst"))
    arguments = parser.parse_args()

    pairs = [(os.path.abspath(arguments.filter_run), os.path.join(ROOT, "signoff", "invif.toml")),
             (os.path.abspath(arguments.section_run), os.path.join(ROOT, "signoff", "complex_section.toml"))]
    try:
        sources = []
        rows = []
        for run, config_path in pairs:
            setup = configuration(config_path)
            end, figures = read_report(run)
            sources.append((run, end))
            rows += table_rows(run, setup, read_values(run, setup), figures)
        unknown = sorted(set(CONDITIONS) - {cells[0] for cells in rows})
        if unknown:
            raise InputError(f"CONDITIONS names {', '.join(unknown)}, which no configuration has as a row")
        write_table(arguments.output, sources, rows)
    except (InputError, OSError) as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_table.py: wrote {relative(arguments.output)}, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
