#!/usr/bin/env python3
# ==============================================================================
# signoff_values.py -- reader of the values.csv that signoff leaves
# ==============================================================================
"""Reads spec/values.csv of `signoff sim` or `signoff run` into a dictionary."""

import csv

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    pass


def read_values(path):
    """Rows of a values.csv as {(row, where): (value, unit)}; any garbled line fails."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ValuesError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: not a values.csv of signoff (its header is {lines[0] if lines else 'missing'})")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ValuesError(f"{path}, line {number}: {len(line)} fields, expected {len(HEADER)}")
        try:
            value = float(line[2])
        except ValueError:
            raise ValuesError(f"{path}, line {number}: {line[2]!r} is not a number") from None
        values[(line[0], line[1])] = (value, line[3])
    return values
