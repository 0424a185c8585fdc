"""Read the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, the header {len(names)}")
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds nan or inf")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        # a complex vector is written as two columns under one name
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[name] = [row[index] for row in rows]
            index += 1
    return columns


def column(table, name, path="table"):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(table)})") from None
