#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py  --  an extracted netlist with the schematic's MOS instances
# ------------------------------------------------------------------------------
# Magic extracts every gate finger as its own MOS instance. Fingers that share
# gate, bulk and the pair of diffusion nets are gathered again into the
# schematic's instances: a group is cut into devices of the finger counts that
# the flattened schematic gives for the same connection, so a 60-finger tail is
# one device and the fold's eight unit devices stay eight (each instance draws
# its own mismatch in the kit's model, as in the schematic). Where the counts do
# not add up, or a schematic device has no finger, the merge names the group,
# writes nothing and exits 1. A merged device has the summed width, ng fingers,
# and the summed junction areas and perimeters (the kit's model takes given
# areas as the device's totals).
# Fingers whose four terminals are one net (shorted dummies) carry no current
# and no charge and are dropped. Resistors and capacitors pass unchanged. The
# output is a generated file and says so in its first line.
#
#   python3 layout/merge_fingers.py IN.spice OUT.spice SCHEMATIC.spice...
# ------------------------------------------------------------------------------

import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """SPICE number with an SI suffix."""
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"unreadable value {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def logical_lines(text):
    """Lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def subckts(lines):
    """name -> (ports, body lines) of every .subckt."""
    out, cur = {}, None
    for line in lines:
        f = line.split(";")[0].split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            cur = f[1]
            out[cur] = (f[2:], [])
        elif f[0].lower() == ".ends":
            cur = None
        elif cur:
            out[cur][1].append(f)
    return out


def schematic_units(cells, top):
    """(model, l, g, b, {d, s}, finger width) -> finger counts, flattened."""
    units = {}

    def walk(name, netmap, prefix):
        ports, body = cells[name]
        def net(n):
            return netmap.get(n, prefix + n)
        for f in body:
            if f[0][0] not in "xX":
                continue
            if len(f) > 5 and f[5] in MOS_MODELS:
                d, g, s_, b = (net(n) for n in f[1:5])
                params = dict(p.split("=", 1) for p in f[6:] if "=" in p)
                ng = int(value(params.get("ng", "1")))
                key = (f[5], value(params["l"]), g, b, frozenset((d, s_)),
                       round(value(params["w"]) / ng, 12))
                units.setdefault(key, []).append(ng)
                continue
            sub = next((t for t in f[1:] if t in cells), None)
            if sub:
                args = f[1:f.index(sub)]
                walk(sub, {p: net(a) for p, a in zip(cells[sub][0], args)},
                     prefix + f[0] + "_")
    walk(top, {p: p for p in cells[top][0]}, "")
    return units


def merge(lines, units):
    groups = {}          # key -> merged device
    order = []           # output order: other lines and group keys
    dropped = 0
    for line in lines:
        f = line.split()
        if not f or f[0][0] not in "xX" or len(f) < 6 or f[5] not in MOS_MODELS:
            order.append(line)
            continue
        d, g, s, b, model = f[1:6]
        params = dict(p.split("=", 1) for p in f[6:])
        if d == g == s == b:
            dropped += 1
            continue
        ng = int(value(params.get("ng", "1")))
        key = (model, value(params["l"]), g, b, frozenset((d, s)),
               round(value(params["w"]) / ng, 12))
        if key not in groups:
            groups[key] = {"name": f[0], "d": d, "l": params["l"],
                           "rest": {k: v for k, v in params.items()
                                    if k not in SUMMED + ("ng", "l")},
                           "fingers": []}
            order.append(key)
        dev = groups[key]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        flip = d != dev["d"]          # the finger is drawn source-first
        dev["fingers"].append((ng, {p: value(params.get(swap.get(p, p) if flip else p, "0"))
                                    for p in SUMMED}))
    out, devices, errors = [], 0, []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        dev = groups[item]
        model, _, g, b, pair = item[:5]
        s = next(iter(pair - {dev["d"]}), dev["d"])
        fingers = dev["fingers"]
        counts = units.get(item, [])
        extracted = sum(n for n, _ in fingers)
        if sum(counts) != extracted:
            errors.append(f"{dev['name']}: {extracted} extracted fingers, schematic counts "
                          f"{counts or 'none'}")
            continue
        for k, count in enumerate(counts):
            take, taken = [], 0
            while taken < count:
                n, sums = fingers.pop(0)
                take.append(sums)
                taken += n
            if taken != count:
                errors.append(f"{dev['name']}: extracted pieces do not split into the "
                              f"schematic counts {counts}")
            total = " ".join(f"{p}={sum(t[p] for t in take):.6g}" for p in SUMMED)
            rest = " ".join(f"{kk}={v}" for kk, v in dev["rest"].items())
            name = dev["name"] + ("" if k == 0 else f"_{k}")
            out.append(f"{name} {dev['d']} {g} {s} {b} {model} "
                       f"l={dev['l']} ng={taken} {total} {rest}".rstrip())
            devices += 1

    # schematic devices that the layout lacks
    for key, counts in units.items():
        if key not in groups:
            model, length, g, b, pair = key[:5]
            errors.append(f"schematic {model} l={length:.3g} gate {g} between "
                          f"{' and '.join(sorted(pair))}: {sum(counts)} fingers, none extracted")
    return out, devices, dropped, errors


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice SCHEMATIC.spice...")
    with open(argv[1]) as fh:
        lines = logical_lines(fh.read())
    top = next((ln.split()[1] for ln in lines if ln.lower().startswith(".subckt")), None)
    cells = {}
    for path in argv[3:]:
        with open(path) as fh:
            cells.update(subckts(logical_lines(fh.read())))
    if top not in cells:
        sys.exit(f"merge_fingers: the schematic holds no subcircuit {top}")
    units = schematic_units(cells, top)
    fingers = sum(1 for ln in lines if ln.split()[5:6] and ln.split()[5] in MOS_MODELS)
    if fingers == 0:
        sys.exit(f"merge_fingers: no MOS instance in {argv[1]}")
    out, devices, dropped, errors = merge(lines, units)

    # A stale merge must not outlive a failed one.
    if errors:
        if os.path.exists(argv[2]):
            os.remove(argv[2])
        for error in errors:
            print("merge_fingers: " + error, file=sys.stderr)
        sys.exit(f"merge_fingers: {len(errors)} groups do not match the schematic; "
                 f"{argv[2]} not written")

    with open(argv[2], "w") as fh:
        fh.write("* Generated by layout/merge_fingers.py from Magic's extraction; "
                 "do not edit.\n")
        fh.write(f"* {fingers} MOS fingers merged into {devices} devices, "
                 f"{dropped} shorted dummies dropped.\n")
        fh.write("\n".join(out) + "\n")
    print(f"merge_fingers: {fingers} fingers -> {devices} devices, "
          f"{dropped} shorted dummies dropped")


if __name__ == "__main__":
    main(sys.argv)
