# ==============================================================================
# wrdata.py  Reader for ngspice wrdata tables
# ==============================================================================
"""Reads a table that ngspice wrote with wrdata, wr_singlescale and wr_vecnames."""

import os

import numpy as np


def read_table(path, error):
    """Return the header names and a row-by-column array; raise error on bad input."""
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise error(f"{path}: empty")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number in {fields}") from None
    return header, np.array(rows).reshape(len(rows), len(header))
