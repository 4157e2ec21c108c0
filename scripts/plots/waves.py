"""Readers for the tables that the benches write for the datasheet's plots."""

import csv
from pathlib import Path

import numpy as np


def wrdata(path):
    """{name: array} from ngspice's wrdata with wr_vecnames and wr_singlescale; the scale comes first."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the header {' '.join(names)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def printed(path):
    """{name: array} from ngspice's 'print a b > file' table: a header 'Index a b' and rows of numbers.

    In a transient plot the table carries the time scale first and runs on with it alone past the end of
    shorter vectors; those rows are left out.
    """
    names, rows = None, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "Index":
            if names is not None and words[1:] != names:
                raise ValueError(f"{path}: the header changes to {' '.join(words)}")
            names = words[1:]
            continue
        if names is None or not words[0].isdigit():
            continue
        if len(words) == 2 and len(names) > 1:
            # the plot's scale runs on past shorter vectors
            continue
        if len(words) != len(names) + 1:
            raise ValueError(f"{path}: row '{line.strip()}' does not match the header")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise ValueError(f"{path}: unreadable row '{line.strip()}'") from None
    if names is None or not rows:
        raise ValueError(f"{path}: no printed table")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def values(path, row):
    """[(where, value)] of one row from sign-off's spec/values.csv."""
    found = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == row:
                try:
                    found.append((record["where"], float(record["value"])))
                except (KeyError, ValueError):
                    raise ValueError(f"{path}: unreadable record {record}") from None
    if not found:
        raise ValueError(f"{path}: no values of row {row}")
    return found
