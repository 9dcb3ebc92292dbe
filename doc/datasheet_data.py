#!/usr/bin/env python3
"""Write the datasheet plots' data files and titles into build/datasheet."""

import argparse
import csv
import datetime
import math
import os
import sys

from datasheet_common import ROOT, InputError, bench_folder, extracted, need, relative

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low"]
MISMATCH_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def stamp(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(need(path)), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def numbers(path, count):
    rows = []
    with open(need(path)) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != count:
                raise InputError(f"{relative(path)} line {number} has {len(fields)} fields, expected {count}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise InputError(f"{relative(path)} line {number} holds a field that is not a number")
            if not all(math.isfinite(value) for value in row):
                raise InputError(f"{relative(path)} line {number} holds a value that is not finite")
            rows.append(row)
    if not rows:
        raise InputError(f"{relative(path)} holds no data")
    return rows


def netlist_of(folder):
    return "drawn section extracted" if extracted(folder) else "schematic"


def one_netlist(folders):
    kinds = {netlist_of(folder) for folder in folders}
    if len(kinds) != 1:
        raise InputError("the runs mix netlists: " + ", ".join(sorted(kinds)))
    return kinds.pop()


def read_values(run):
    path = need(os.path.join(run, "spec", "values.csv"))
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise InputError(f"{relative(path)} line 1 is not its header")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(lines[0]):
            raise InputError(f"{relative(path)} line {number} has {len(fields)} fields")
        try:
            values[(fields[0], fields[1])] = float(fields[2])
        except ValueError:
            raise InputError(f"{relative(path)} line {number}: '{fields[2]}' is not a number")
    return values


def magnitude(re_part, im_part):
    return math.hypot(re_part, im_part)


def irr_db(wanted, image):
    if wanted == 0 or image == 0:
        raise InputError("a response of zero in the irr data")
    return 20 * math.log10(wanted / image)


# Least IRR of I and Q at each frequency. Each file holds f, re and im of the
# I output, then re and im of the Q output, for one input sequence.
def irr_corners(run, values, datadir):
    frequencies = None
    columns = {}
    for corner in CORNERS:
        folder = bench_folder(run, "irr", corner)
        positive = numbers(os.path.join(folder, "irr_pos.txt"), 5)
        negative = numbers(os.path.join(folder, "irr_neg.txt"), 5)
        if len(positive) != len(negative):
            raise InputError(f"{relative(folder)}: the two sequences have different lengths")
        grid = [row[0] for row in positive]
        if [row[0] for row in negative] != grid or (frequencies is not None and grid != frequencies):
            raise InputError(f"{relative(folder)}: the frequency points differ")
        frequencies = grid
        least = []
        for pos, neg in zip(positive, negative):
            irr_i = irr_db(magnitude(pos[1], pos[2]), magnitude(neg[1], neg[2]))
            irr_q = irr_db(magnitude(pos[3], pos[4]), magnitude(neg[3], neg[4]))
            least.append(min(irr_i, irr_q))
        columns[corner] = least

        # the bench's own figure must come back from its data files
        reported = values.get(("irr", corner))
        if reported is None:
            raise InputError(f"values.csv has no irr row at {corner}")
        if abs(min(least) - reported) > 1e-3:
            raise InputError(f"{relative(folder)}: data files give {min(least):.4f} dB, values.csv {reported} dB")

    with open(os.path.join(datadir, "irr_corners.txt"), "w") as handle:
        handle.write("# frequency_hz " + " ".join(CORNERS) + "\n")
        for index, frequency in enumerate(frequencies):
            handle.write(f"{frequency:.6g} " + " ".join(f"{columns[c][index]:.4f}" for c in CORNERS) + "\n")
    return one_netlist([bench_folder(run, "irr", corner) for corner in CORNERS])


def irr_mismatch(run, values, datadir):
    folders = []
    lines = []
    for index, corner in enumerate(MISMATCH_CORNERS):
        samples = sorted((int(where.split()[-1]), value) for (row, where), value in values.items()
                         if row == "irr_mismatch" and where.startswith(corner + " sample "))
        if not samples:
            raise InputError(f"values.csv has no irr_mismatch sample at {corner}")
        for sample, value in samples:
            lines.append(f"{index} {sample} {value:.4f} {corner}")
            folders.append(bench_folder(run, "irr", f"{corner} sample {sample}"))
    with open(os.path.join(datadir, "irr_mismatch.txt"), "w") as handle:
        handle.write("# corner_index sample irr_db corner\n" + "\n".join(lines) + "\n")
    return one_netlist(folders)


def fc_codes(fc_runs, datadir):
    columns = {}
    dates = set()
    for corner in CORNERS:
        path = os.path.join(fc_runs, corner, "fc_codes.txt")
        rows = numbers(path, 2)
        if [int(row[0]) for row in rows] != list(range(32)):
            raise InputError(f"{relative(path)} does not hold codes 0 to 31 in order")
        columns[corner] = [row[1] for row in rows]
        dates.add(stamp(path)[:10])
    with open(os.path.join(datadir, "fc_codes.txt"), "w") as handle:
        handle.write("# code " + " ".join(CORNERS) + " (fc in Hz)\n")
        for code in range(32):
            handle.write(f"{code} " + " ".join(f"{columns[c][code]:.6g}" for c in CORNERS) + "\n")
    netlist = one_netlist([os.path.join(fc_runs, corner) for corner in CORNERS])
    dates = sorted(dates)
    return netlist, dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"


def gnuplot_string(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\n") + '"'


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter-run", default=os.path.join(ROOT, "build", "signoff", "invif"))
    parser.add_argument("--fc-codes", default=os.path.join(ROOT, "build", "datasheet", "fc_codes"))
    parser.add_argument("--output-dir", default=os.path.join(ROOT, "build", "datasheet"))
    arguments = parser.parse_args()
    run = os.path.abspath(arguments.filter_run)
    datadir = os.path.abspath(arguments.output_dir)

    try:
        os.makedirs(datadir, exist_ok=True)
        ended = stamp(os.path.join(run, "report.json"))
        values = read_values(run)
        irr_netlist = irr_corners(run, values, datadir)
        mismatch_netlist = irr_mismatch(run, values, datadir)
        fc_netlist, fc_dates = fc_codes(os.path.abspath(arguments.fc_codes), datadir)
        titles = {
            "irr_title": f"Least IRR of the I and Q outputs after trim\n"
                         f"irr bench, signoff run of invif ended {ended}, {irr_netlist}",
            "mismatch_title": f"Least IRR from 1.5 to 2.5 MHz, fixed-seed mismatch samples\n"
                              f"irr bench, signoff run of invif ended {ended}, {mismatch_netlist}",
            "fc_title": f"Centre frequency at each trim code\n"
                        f"fc_codes bench, signoff sim of invif on {fc_dates}, {fc_netlist}",
        }
        with open(os.path.join(datadir, "titles.gp"), "w") as handle:
            for name, text in titles.items():
                handle.write(f"{name} = {gnuplot_string(text)}\n")
    except (InputError, OSError) as error:
        print(f"datasheet_data.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_data.py: wrote the plot data into {relative(datadir)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
