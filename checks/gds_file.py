# ==================================================================================================
# gds_file.py
# GDS input shared by the layout checks
# ==================================================================================================

import os

import klayout.db as db

# A GDS file opens with its HEADER record: length 6, record type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckFailure(Exception):
    """An input that cannot be judged, with the reason as its text."""


def read_gds(path):
    if not os.path.isfile(path):
        raise CheckFailure(f"no GDS file {path}")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckFailure(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise CheckFailure(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        detail = str(error).split(", in file:")[0].split(" in Layout.read")[0]
        raise CheckFailure(f"cannot read {path}: {detail}")
    return layout
