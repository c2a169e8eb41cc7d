import math
import os
import re

import numpy as np

PARAMETER = re.compile(r"^#\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_lines(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such case file")
    with open(path, encoding="utf-8") as handle:
        return handle.read().splitlines()


def read_case(path, columns):
    """Columns of a case file by name, as float arrays.

    A case file is CSV. Lines starting with # are comments, the first other
    line is the header and must name exactly the expected columns, and every
    row after it holds one number per column.
    """
    columns = list(columns)
    header = None
    rows = []
    for number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            header = fields
            if header != columns:
                raise ValueError(f"{path}:{number}: header {','.join(header)} is not {','.join(columns)}")
            continue
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {text!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite field in {text!r}")
        rows.append(values)

    if header is None:
        raise ValueError(f"{path}: no header")
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}


def case_parameters(path):
    """The name = value comment lines of a case file, as finite floats."""
    parameters = {}
    for number, line in enumerate(read_lines(path), start=1):
        match = PARAMETER.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: parameter {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: parameter {match.group(1)} is not finite")
        parameters[match.group(1)] = value
    return parameters
