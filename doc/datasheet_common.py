"""Shared by the datasheet scripts: paths, input errors and the netlist a run simulated."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class InputError(Exception):
    pass


def relative(path):
    return os.path.relpath(path, ROOT)


def need(path):
    if not os.path.isfile(path):
        raise InputError(f"{relative(path)} is missing")
    return path


# A row's place in values.csv ("ss_hot sample 3", "tt cload=2p") names the
# run folder of its bench, with spaces and '=' as underscores
def bench_folder(run, bench, where):
    return os.path.join(run, "spec", bench, re.sub(r"[ =]", "_", where))


# values.csv calls every netlist "schematic", so we read what the cells file
# that signoff wrote beside the deck says about the section instead
def extracted(folder):
    with open(need(os.path.join(folder, "cells.spice"))) as handle:
        text = handle.read()
    return re.search(r"^\* complex_section, extracted", text, re.M) is not None
