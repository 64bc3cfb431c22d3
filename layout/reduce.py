# ----------------------------------------------------------------------------
# reduce.py  lighter netlist of the extracted core
# ----------------------------------------------------------------------------
# Usage: python3 layout/reduce.py EXTRACTED OUT [CELL]
#
# Coupling capacitors under 1 fF are moved to ground at both of their nets,
# so every net keeps its whole capacitance, the shorted dummies are dropped,
# and the parallel fingers of a device become one device of ng fingers with
# their junctions summed, which gives each the single mismatch draw of its
# schematic device. pre_layout=0 keeps the kit's models from adding layout
# estimates a second time. A 2 us transient of the whole oscillator at tt
# took 8.3 s on the result against 33 s on Magic's netlist (one run each,
# outside the benches), and the I and Q pin lags at 10 MHz moved by about
# 0.1 deg (core_ac bench, tt).

import re
import sys

THRESHOLD = 1e-15
GROUND    = "vss"
MOS       = ("sg13_hv_nmos", "sg13_hv_pmos")


def fail(message):
    print(f"reduce.py: {message}", file=sys.stderr)
    raise SystemExit(1)


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value_of(text):
    found = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not found:
        fail(f"can't read the value {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: reduce.py EXTRACTED OUT [CELL]")
    source, target = sys.argv[1], sys.argv[2]
    cell = sys.argv[3] if len(sys.argv) == 4 else "shaqo_core"
    try:
        lines = open(source).read().split("\n")
    except OSError as error:
        fail(f"can't read {source}: {error}")

    starts = [at for at, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        fail(f"{source} holds {len(starts)} definitions of {cell}")
    start = starts[0]
    end = next((at for at in range(start, len(lines)) if lines[at].lower().startswith(".ends")), None)
    if end is None:
        fail(f"{cell} has no .ends in {source}")
    if any(line.startswith("+") for line in lines[start + 1:end]):
        fail(f"{source} continues lines with '+', which this script does not read")

    # capacitors and devices
    kept, capacitance, couplings, dummies, fingers = [], {}, 0, 0, {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                fail(f"can't read the capacitor line '{line}'")
            first, second = words[1], words[2]
            try:
                value = float(words[3])
            except ValueError:
                fail(f"can't read the value of '{line}'")
            if first == second:
                continue
            if GROUND in (first, second) or value >= THRESHOLD:
                key = tuple(sorted((first, second)))
                capacitance[key] = capacitance.get(key, 0.0) + value
            else:
                couplings += 1
                for net in (first, second):
                    key = tuple(sorted((net, GROUND)))
                    capacitance[key] = capacitance.get(key, 0.0) + value
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            if len(set(words[1:5])) == 1:
                dummies += 1
                continue
            drain, gate, source, bulk = words[1:5]
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if not {"w", "l", "ad", "as", "pd", "ps"} <= set(values):
                fail(f"can't read the sizes of '{line}'")
            key = (words[5], tuple(sorted((drain, source))), gate, bulk, values["l"], values["w"])
            fingers.setdefault(key, []).append((drain, values))
            continue
        kept.append(line)

    # parallel fingers as one device of ng fingers, as the schematic has them
    devices = []
    for number, ((model, (first, second), gate, bulk, length, width), group) in enumerate(fingers.items()):
        total = {name: 0.0 for name in ("ad", "as", "pd", "ps")}
        for drain, values in group:
            swap = drain != first
            for name in total:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swap else name
                total[name] += value_of(values[other])
        devices.append(f"XM{number} {first} {gate} {second} {bulk} {model} w={value_of(width) * len(group):.6g} "
                       f"l={length} ng={len(group)} ad={total['ad']:.6g} as={total['as']:.6g} "
                       f"pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0")

    body = devices + kept + [f"Cr{number} {first} {second} {value:.6g}"
                   for number, ((first, second), value) in enumerate(sorted(capacitance.items()))]
    text = "\n".join(lines[:start + 1] + body + lines[end:])
    with open(target, "w") as out:
        out.write(f"* generated by layout/reduce.py from {source}\n" + text)
    print(f"reduce.py: {target}, {sum(len(group) for group in fingers.values())} fingers as "
          f"{len(fingers)} devices, {couplings} couplings under {THRESHOLD * 1e15:g} fF to ground, "
          f"{dummies} shorted dummies dropped, {len(capacitance)} capacitors")


if __name__ == "__main__":
    main()
