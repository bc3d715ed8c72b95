#!/usr/bin/env python3
"""The core's own extraction: Magic's rc extraction of the flattened layout, with every
transistor named by the unit it belongs to.

    extract.py --gds GDS --top CELL --ports "P1 P2 ..." --units FILE --work DIR --out NETLIST

The layout is flattened by KLayout and read by Magic, which extracts it with wire
resistance, as sign-off's own rc extraction does, and writes both a SPICE netlist and a
.sim file. The .sim file gives each transistor's place, and lists the transistors in the
netlist's order with the same terminal nodes; a device whose terminals, model or size
differ between the two stops the step. Each transistor then takes the name of the unit in
the units file (name kind x y, um) whose centre is nearest to its own, as
X<unit>__f<k>, k counting the unit's fingers from the left. A device with no unit within
MAX_DISTANCE_UM, a unit with no device, or two units of one kind with different finger
counts stops the step. Node names keep Magic's, with its '.' of a net's resistor pieces
written as '__' and '#' dropped.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

MAX_DISTANCE_UM = 4.0


class ExtractError(Exception):
    pass


def spice_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def is_param(field):
    return "=" in field


def spice_devices(lines):
    """(index into lines, name, drain, gate, source, body, model, w, l) of each X line."""
    devices = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        nodes = [f for f in fields[1:] if not is_param(f)]
        params = dict(f.split("=", 1) for f in fields[1:] if is_param(f))
        if len(nodes) != 5 or "w" not in params or "l" not in params:
            raise ExtractError(f"netlist line {index + 1}: expected four nodes, a model, w and l")
        drain, gate, source, body, model = nodes
        try:
            w, l = float(params["w"]), float(params["l"])
        except ValueError:
            raise ExtractError(f"netlist line {index + 1}: w or l is not a number") from None
        devices.append((index, fields[0], drain, gate, source, body, model, w, l))
    return devices


def sim_devices(text):
    """(gate, source, drain, body, model, w, l, x, y) of each x line, lengths in um."""
    lines = text.splitlines()
    header = re.match(r"\|\s*units:\s*(\d+)", lines[0]) if lines else None
    if not header:
        raise ExtractError("the .sim file has no units header")
    scale = int(header.group(1)) * 1e-8
    devices = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields or fields[0] != "x":
            continue
        nodes = [f for f in fields[1:] if not is_param(f)]
        params = dict(f.split("=", 1) for f in fields[1:] if is_param(f))
        if len(nodes) != 5 or not all(k in params for k in "lwxy"):
            raise ExtractError(f".sim line {number}: expected four nodes, a model, l, w, x and y")
        gate, source, drain, body, model = nodes
        try:
            l, w, x, y = (float(params[k]) * scale for k in "lwxy")
        except ValueError:
            raise ExtractError(f".sim line {number}: l, w, x or y is not a number") from None
        devices.append((gate, source, drain, body, model, w, l, x, y))
    return devices


def read_units(text):
    units = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ExtractError(f"units line {number}: expected name, kind, x and y")
        name, kind, x, y = fields
        try:
            position = (float(x), float(y))
        except ValueError:
            raise ExtractError(f"units line {number}: coordinates are not numbers") from None
        if name in units:
            raise ExtractError(f"units line {number}: unit {name} listed twice")
        units[name] = (kind, position)
    if not units:
        raise ExtractError("no units")
    return units


def pair(spice, sim):
    """Place of each netlist device, from the .sim device in the same position."""
    if len(spice) != len(sim):
        raise ExtractError(f"the netlist has {len(spice)} transistors and the .sim file {len(sim)}")
    places = []
    for device, placed in zip(spice, sim):
        _, name, drain, gate, source, body, model, w, l = device
        s_gate, s_source, s_drain, s_body, s_model, s_w, s_l, x, y = placed
        if (gate, body, model) != (s_gate, s_body, s_model) or {drain, source} != {s_drain, s_source}:
            raise ExtractError(f"transistor {name} has other terminals or model in the .sim file")
        if abs(w - s_w) > 1e-3 or abs(l - s_l) > 1e-3:
            raise ExtractError(f"transistor {name} has another size in the .sim file")
        # x, y is the channel's lower left corner, with the width along y
        places.append((x + l / 2, y + w / 2))
    return places


def assign(spice, places, units):
    """New name of each device: X<unit>__f<k>, fingers counted from the left."""
    members = {name: [] for name in units}
    for device, (x, y) in zip(spice, places):
        nearest, distance = None, math.inf
        for unit, (_, (ux, uy)) in units.items():
            d = math.hypot(x - ux, y - uy)
            if d < distance:
                nearest, distance = unit, d
        if distance > MAX_DISTANCE_UM:
            raise ExtractError(f"transistor {device[1]} at ({x:.3f}, {y:.3f}) um has no unit "
                               f"within {MAX_DISTANCE_UM} um")
        members[nearest].append((x, y, device[0]))
    counts = {}
    for unit, (kind, _) in units.items():
        if not members[unit]:
            raise ExtractError(f"unit {unit} has no transistor in the layout")
        counts.setdefault(kind, set()).add(len(members[unit]))
    for kind, found in counts.items():
        if len(found) > 1:
            raise ExtractError(f"units of kind {kind} hold different finger counts {sorted(found)}")
    names = {}
    for unit, fingers in members.items():
        for k, (_, _, index) in enumerate(sorted(fingers)):
            names[index] = f"X{unit}__f{k}"
    return names


def node(name):
    return name.replace("#", "").replace(".", "__")


def rename(lines, names, top, ports, source):
    """The netlist with devices renamed, nodes written for ngspice, and the top named with
    its ports in the schematic's order."""
    out = [f"* {top}: the core's own rc extraction, generated by layout/extract.py from {source};",
           "* do not edit by hand. Transistors are named X<unit>__f<finger> after the units file."]
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            found = [node(f) for f in fields[2:]]
            if sorted(found) != sorted(ports):
                raise ExtractError(f"the layout's ports {' '.join(found)} are not {' '.join(ports)}")
            out.append(" ".join([".subckt", top] + ports))
        elif head == ".ends":
            out.append(".ends")
        elif head[0] == "x":
            nodes = [node(f) for f in fields[1:5]]
            out.append(" ".join([names[index]] + nodes + fields[5:]))
        elif head[0] in "rc":
            if "$" in fields:
                fields = fields[:fields.index("$")]
            if len(fields) != 4:
                raise ExtractError(f"netlist line {index + 1}: expected name, two nodes and a value")
            out.append(" ".join([fields[0], node(fields[1]), node(fields[2]), fields[3]]))
        else:
            raise ExtractError(f"netlist line {index + 1}: unexpected element {fields[0]}")
    return "\n".join(out) + "\n"


def build(spice_text, sim_text, units_text, top, ports, source):
    lines = spice_lines(spice_text)
    spice = spice_devices(lines)
    if not spice:
        raise ExtractError("the netlist holds no transistor")
    places = pair(spice, sim_devices(sim_text))
    names = assign(spice, places, read_units(units_text))
    return rename(lines, names, top, ports, source)


MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {top}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {top}.spice
ext2sim extresist on
ext2sim -o {top}.sim
puts "EXTRACTION FINISHED"
quit -noprompt
"""


def flatten(gds, top, out):
    import klayout.db as db
    if not os.path.exists(gds):
        raise ExtractError(f"no layout {gds}")
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        raise ExtractError(f"{gds} has no cell {top}")
    cell.flatten(-1, True)
    layout.write(out)


def run_magic(gds, top, work):
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), top=top))
    log = os.path.join(work, "extract.log")
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"],
                                cwd=work, stdout=handle, stderr=subprocess.STDOUT, timeout=900)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "EXTRACTION FINISHED" not in text:
        raise ExtractError(f"magic's extraction did not finish, see {log}")
    paths = [os.path.join(work, f"{top}.{suffix}") for suffix in ("spice", "sim")]
    for path in paths:
        if not os.path.exists(path):
            raise ExtractError(f"magic wrote no {path}, see {log}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="the schematic's port order")
    parser.add_argument("--units", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        shutil.rmtree(args.work, ignore_errors=True)
        os.makedirs(args.work)
        flat = os.path.join(args.work, f"{args.top}.gds")
        flatten(args.gds, args.top, flat)
        spice_path, sim_path = run_magic(flat, args.top, args.work)
        texts = []
        for path in (spice_path, sim_path, args.units):
            with open(path) as handle:
                texts.append(handle.read())
        netlist = build(*texts, args.top, args.ports.split(), args.gds)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
