import math
import os
import re
import sys

import klayout.db as db

# average dc limits at 90 C from the kit's technology lef
CUT_LIMIT_MA = {0: 0.36, 1: 0.29, 2: 0.48, 3: 0.48}
STRAP_LIMIT_MA_PER_UM = {1: 2.8, 2: 2.8, 3: 6.8, 4: 6.8}

CUT_LAYER = {0: (67, 44), 1: (68, 44), 2: (69, 44), 3: (70, 44)}
METAL_LAYER = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20)}

# cuts this close belong to one cluster, and the cuts this near a strap's
# end carry its whole current
CLUSTER_GAP_UM = 0.4
END_ZONE_UM = 0.8
STEP_UM = 0.05


def fail(message):
    print(f"current_density: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(script):
    try:
        text = open(script).read()
    except OSError as error:
        fail(f"cannot read {script}: {error}")
    match = re.search(r"^array set current \{\n(.*?)^\}", text, re.M | re.S)
    if not match:
        fail(f"no current table in {script}")
    table = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        try:
            name, value = fields
            table[name] = float(value)
        except ValueError:
            fail(f"unparsed line in the current table: {line!r}")
    if not table:
        fail("the current table is empty")
    return table


def read_paths(path, table):
    entries = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    for line in lines:
        fields = line.split()
        try:
            branch, kind, level = fields[0], fields[1], int(fields[2])
            box = db.DBox(*[float(value) for value in fields[3:7]])
            if len(fields) != 7 or kind not in ("via", "metal"):
                raise ValueError
        except (ValueError, IndexError):
            fail(f"unparsed line in {path}: {line!r}")
        if branch not in table:
            fail(f"{branch} is not in the current table")
        if kind == "via" and level not in CUT_LAYER or kind == "metal" and level not in METAL_LAYER:
            fail(f"unknown level in {path}: {line!r}")
        entries.append((branch, kind, level, box))
    unused = set(table) - {entry[0] for entry in entries}
    if unused:
        fail(f"no array or strap drawn for {', '.join(sorted(unused))}")
    return entries


# a layer missing from the layout is empty, and any array or strap listed
# on it fails below
def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def clusters(cuts, dbu):
    grow = int(round(CLUSTER_GAP_UM / 2 / dbu))
    groups = cuts.sized(grow).merged()
    return [(group, cuts.interacting(db.Region(group)).count()) for group in groups.each()]


def strap_width(metal, box, dbu):
    local = metal & db.Region(box.to_itype(dbu))
    horizontal = box.width() >= box.height()
    length = box.width() if horizontal else box.height()
    samples = max(1, int(length / STEP_UM) - 1)
    narrowest = math.inf
    for i in range(1, samples + 1):
        t = (box.left if horizontal else box.bottom) + i * length / (samples + 1)
        if horizontal:
            probe = db.DBox(t, box.bottom, t + 0.01, box.top).to_itype(dbu)
            thickness = probe.width()
        else:
            probe = db.DBox(box.left, t, box.right, t + 0.01).to_itype(dbu)
            thickness = probe.height()
        narrowest = min(narrowest, (local & db.Region(probe)).area() / thickness * dbu)
    return narrowest


def end_zones(box):
    if box.width() >= box.height():
        return [db.DBox(box.left, box.bottom, box.left + END_ZONE_UM, box.top),
                db.DBox(box.right - END_ZONE_UM, box.bottom, box.right, box.top)]
    return [db.DBox(box.left, box.bottom, box.right, box.bottom + END_ZONE_UM),
            db.DBox(box.left, box.top - END_ZONE_UM, box.right, box.top)]


def main():
    if len(sys.argv) != 4:
        fail("usage: current_density.py LAYOUT.gds PATHS SCRIPT.tcl")
    gds, paths, script = sys.argv[1:]
    table = read_table(script)
    entries = read_paths(paths, table)

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    top = layout.top_cell()
    if top is None:
        fail(f"{gds} has no top cell")

    # under the sign-off, the netlist it simulates must be this cell's
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is not None:
        try:
            text = open(netlist).read()
        except OSError as error:
            fail(f"cannot read {netlist}: {error}")
        if not re.search(rf"^\.subckt\s+{re.escape(top.name)}\s", text, re.M | re.I):
            fail(f"{netlist} holds no subcircuit {top.name}")
    dbu = layout.dbu
    cuts = {level: region(layout, top, layer) for level, layer in CUT_LAYER.items()}
    metals = {level: region(layout, top, layer) for level, layer in METAL_LAYER.items()}
    groups = {level: clusters(cuts[level], dbu) for level in cuts}

    worst = {}

    def judge(branch, ratio, where):
        if ratio > worst.get(branch, (-1, ""))[0]:
            worst[branch] = (ratio, where)

    for branch, kind, level, box in entries:
        current = table[branch]
        where = f"{kind}{level} at {box.center().x:.2f} {box.center().y:.2f}"
        if kind == "via":
            count = cuts[level].interacting(db.Region(box.to_itype(dbu))).count()
            if count == 0:
                fail(f"no cut of {branch} found: {where}")
            judge(branch, current / (count * CUT_LIMIT_MA[level]), where)
            continue

        width = strap_width(metals[level], box, dbu)
        if width <= 0:
            fail(f"strap of {branch} has no metal: {where}")
        judge(branch, current / (width * STRAP_LIMIT_MA_PER_UM[level]), f"{where}, {width:.2f} um")

        # the cut clusters where a strap starts and ends carry its current
        for zone in end_zones(box):
            probe = db.Region(zone.to_itype(dbu))
            for cut_level in (level - 1, level):
                if cut_level not in groups:
                    continue
                for group, count in groups[cut_level]:
                    if probe.interacting(db.Region(group)).count() and \
                            cuts[cut_level].interacting(db.Region(group)).interacting(probe).count():
                        center = group.bbox().center()
                        judge(branch, current / (count * CUT_LIMIT_MA[cut_level]),
                              f"via{cut_level} of {count} cuts at {center.x * dbu:.2f} {center.y * dbu:.2f}")

    for branch in sorted(worst):
        ratio, where = worst[branch]
        print(f"{branch}: {table[branch]:.2f} mA, worst ratio {ratio:.2f} at {where}")
    print(f"dc_paths = {len(entries)}")
    print(f"current_density_ratio = {max(ratio for ratio, _ in worst.values()):.3f}")


main()
