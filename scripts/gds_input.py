"""Reading the GDS for the rule scripts; anything that can't be read fails the check."""

import os
import sys

import klayout.db as db


def fail(message):
    for line in str(message).splitlines():
        print(f"# {line}")
    sys.exit(2)


def load(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} can't be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]
