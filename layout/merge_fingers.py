"""Join the fingers of Magic's extraction back into the schematic's multi-finger transistors.

Magic extracts each finger of a drawn transistor as a device of its own, so a 10-finger pair becomes ten
devices, each with its own model instance (and under rfmode=1 its own non-quasi-static network). The kit's
model describes a multi-finger device by w, l and ng. This script writes the extraction with the fingers of
each schematic transistor joined into one instance with the schematic's ng: w is the sum of the finger
widths, and ad, as, pd and ps are the sums of the fingers' own extracted junctions on each terminal. Every
other line (the wiring capacitors, MIMs, resistor segments, and devices that the schematic does not hold) is
copied unchanged, except shorted dummies (all four terminals on one net), which carry no signal and are left out.

A schematic device with m=N (identical copies, such as the varactor's single fingers or a band bit's slices)
takes N times its ng fingers and is written with m=N: w and the junctions are those of one copy, the totals
divided by N.

A group of parallel fingers (same model, gate, bulk, source and drain nets, length, finger width and
rfmode) is joined only when the schematic holds devices on the same nets whose fingers add up to the same
count and width; any other count is an error, since it means the layout and the schematic disagree.

    python3 layout/merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice
"""

import re
import sys
from collections import defaultdict

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a size: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def lines_of(path):
    """The netlist's lines with continuations joined."""
    joined = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device(line):
    """(name, [d, g, s, b], model, {param: text}) for a kit MOS line, else None."""
    words = line.split()
    if not words or words[0][0].upper() != "X" or len(words) < 6 or words[5] not in MOS:
        return None
    params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    return words[0], words[1:5], words[5], params


def key(nets, model, params, finger_width):
    drain, gate, source, bulk = (net.lower() for net in nets)
    return (model, frozenset((drain, source)), gate, bulk, round(number(params["l"]) * 1e9),
            round(finger_width * 1e10), params.get("rfmode", "0"))


def schematic_groups(path):
    """For each finger key, the schematic's devices there: a list of (nets, ng)."""
    groups = defaultdict(list)
    for line in lines_of(path):
        found = device(line)
        if not found:
            continue
        name, nets, model, params = found
        fingers = int(params.get("ng", "1"))
        copies = int(params.get("m", "1"))
        groups[key(nets, model, params, number(params["w"]) / fingers)].append((nets, fingers, copies))
    return groups


def joined(name, nets, model, fingers, rfmode, copies):
    """One instance for the fingers, with the schematic's terminal order."""
    spelled = {net.lower(): net for net in fingers[0][1]}  # the extraction's spelling of each net
    drain, gate, source, bulk = (spelled[net.lower()] for net in nets)
    totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
    for _, finger_nets, _, params in fingers:
        same = finger_nets[0].lower() == drain.lower()  # a finger may be drawn with source and drain exchanged
        totals["ad"] += number(params["ad" if same else "as"])
        totals["pd"] += number(params["pd" if same else "ps"])
        totals["as"] += number(params["as" if same else "ad"])
        totals["ps"] += number(params["ps" if same else "pd"])
    width = sum(number(params["w"]) for *_, params in fingers) / copies
    each = {side: total / copies for side, total in totals.items()}
    length = fingers[0][3]["l"]
    text = (f"{name} {drain} {gate} {source} {bulk} {model} ad={each['ad']:.6g} pd={each['pd']:.6g} "
            f"as={each['as']:.6g} ps={each['ps']:.6g} w={width:.6g} l={length} ng={len(fingers) // copies} pre_layout=0")
    text += f" rfmode={rfmode}" if rfmode != "0" else ""
    return text + (f" m={copies}" if copies > 1 else "")


def main(extracted, schematic, out):
    wanted = schematic_groups(schematic)
    lines = lines_of(extracted)
    fingers = defaultdict(list)
    for line in lines:
        found = device(line)
        if found:
            name, nets, model, params = found
            fingers[key(nets, model, params, number(params["w"]))].append(found)

    replaced, written, errors = {}, 0, []
    for group, devices in wanted.items():
        have = fingers.get(group, [])
        need = sum(count * copies for _, count, copies in devices)
        if len(have) != need:
            errors.append(f"{group[0]} on {sorted(group[1])} gate {group[2]}: the schematic has {need} fingers, "
                          f"the extraction {len(have)}")
            continue
        start = 0
        for nets, count, copies in devices:
            part = have[start:start + count * copies]
            start += count * copies
            replaced[part[0][0]] = joined(part[0][0], nets, group[0], part, group[6], copies)
            for finger in part[1:]:
                replaced[finger[0]] = None
            written += 1
    dummies = 0
    for group, devices in fingers.items():
        if group not in wanted and len({net.lower() for net in devices[0][1]}) == 1:
            for finger in devices:
                replaced[finger[0]] = None
                dummies += 1
    if errors:
        raise SystemExit(f"{extracted}: fingers that do not add up to the schematic's devices:\n  " + "\n  ".join(errors))

    with open(out, "w") as stream:
        stream.write(f"* written by layout/merge_fingers.py from {extracted}: the fingers of each schematic transistor\n"
                     f"* joined into one instance with the schematic's ng and m, shorted dummies left out; all else as Magic\n"
                     f"* extracted it\n")
        for line in lines:
            found = device(line)
            if found and found[0] in replaced:
                if replaced[found[0]] is not None:
                    stream.write(replaced[found[0]] + "\n")
            else:
                stream.write(line + "\n")
    dropped = sum(1 for text in replaced.values() if text is None)
    kept = sum(len(group) for group in fingers.values()) - dropped - written
    print(f"{out}: {written} transistors from {written + dropped - dummies} fingers; {dummies} shorted dummies left out; "
          f"{kept} extracted devices kept as they were")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
