#!/usr/bin/env python3
"""Current density of the drawn joins against the branch currents of the op bench."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

# Kit limits at 90 C: mA per cut, and mA per um of width
CUT_LIMIT_MA = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}
WIDTH_LIMIT_MA_PER_UM = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8, "metal4": 6.8}
GDS_LAYERS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44),
              "metal1": (68, 20), "metal2": (69, 20), "metal3": (70, 20), "metal4": (71, 20)}

DEVICE_LINE = re.compile(r"^device (\S+):.*\bcurrent (\S+) uA\s*$")


class DensityError(Exception):
    pass


def read_currents(path):
    """Branch currents in mA, keyed by instance path without the model's own name (xtia.xm5)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DensityError(f"{path}: cannot read ({error.strerror})")
    currents = {}
    for line in lines:
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        name = ".".join(match.group(1).split(".")[:-1])
        try:
            value = float(match.group(2))
        except ValueError:
            raise DensityError(f"{path}: '{line.strip()}' has no number for its current")
        if not math.isfinite(value) or value < 0:
            raise DensityError(f"{path}: '{line.strip()}' is not a current")
        currents[name] = value * 1e-3
    if not currents:
        raise DensityError(f"{path}: no 'device NAME: ... current N uA' lines")
    return currents


def read_joins(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise DensityError(f"{path}: cannot read ({error.strerror})")
    if not lines:
        raise DensityError(f"{path}: no joins")
    joins = []
    for line in lines:
        words = line.split()
        if len(words) != 8:
            raise DensityError(f"{path}: '{line}' is not 'name device share layer x1 y1 x2 y2'")
        name, device, share, layer = words[:4]
        if layer not in CUT_LIMIT_MA and layer not in WIDTH_LIMIT_MA_PER_UM:
            raise DensityError(f"{path}: join {name} on unknown layer {layer}")
        try:
            share = float(share)
            x1, y1, x2, y2 = (float(word) for word in words[4:])
        except ValueError:
            raise DensityError(f"{path}: '{line}' has a word that is not a number")
        # A share above 1 is a join that also carries a scaled copy's current (main and replica).
        if not 0 < share <= 4 or x1 >= x2 or y1 >= y2:
            raise DensityError(f"{path}: join {name} has share {share} or an empty box")
        joins.append((name, device, share, layer, (x1, y1, x2, y2)))
    return joins


def capacity(layout, cell, layer, box):
    """The join's limit in mA, and what was measured: cuts, or the strap's width in um."""
    index = layout.find_layer(*GDS_LAYERS[layer])
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
    window = db.Box(*(round(value / layout.dbu) for value in box))
    if layer in CUT_LIMIT_MA:
        # A cut counts when its centre lies in the box; the cuts are not merged into one shape.
        cuts = sum(1 for polygon in region.each() if window.contains(polygon.bbox().center()))
        return cuts * CUT_LIMIT_MA[layer], cuts
    inside = (region & db.Region(window)).merged()
    length = max(box[2] - box[0], box[3] - box[1])
    width = inside.area() * layout.dbu ** 2 / length
    return width * WIDTH_LIMIT_MA_PER_UM[layer], width


def check(cell_name, gds, joins, currents):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise DensityError(f"{gds}: cannot read ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise DensityError(f"{gds}: no cell {cell_name}")
    rows = []
    for name, device, share, layer, box in joins:
        if device not in currents:
            raise DensityError(f"join {name}: the op bench printed no current for {device}")
        current = currents[device] * share
        limit, measured = capacity(layout, cell, layer, box)
        rows.append((name, layer, measured, current, limit))
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--op-log", required=True, help="log of the op bench at ff_hot")
    parser.add_argument("--cell", action="append", required=True, metavar="NAME=GDS,JOINS",
                        help="a drawn cell, its GDS and its joins file")
    options = parser.parse_args(arguments)
    failures = 0
    try:
        currents = read_currents(options.op_log)
        for entry in options.cell:
            match = re.fullmatch(r"([^=]+)=([^,]+),(.+)", entry)
            if not match:
                raise DensityError(f"--cell {entry} is not NAME=GDS,JOINS")
            cell_name, gds, joins_path = match.groups()
            if not os.path.isfile(gds):
                raise DensityError(f"{gds}: no such file")
            for name, layer, measured, current, limit in check(cell_name, gds, read_joins(joins_path), currents):
                over = current > limit
                failures += over
                amount = f"{measured:.0f} cuts" if layer in CUT_LIMIT_MA else f"{measured:.2f} um"
                print(f"{'OVER' if over else 'ok':4} {cell_name}.{name}: {layer} {amount}, "
                      f"{current:.3f} mA against {limit:.3f} mA")
    except DensityError as error:
        print(f"check_density: {error}", file=sys.stderr)
        return 2
    if failures:
        print(f"check_density: FAIL: {failures} joins over the kit's limit", file=sys.stderr)
        return 1
    print("check_density: every join within the kit's limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
