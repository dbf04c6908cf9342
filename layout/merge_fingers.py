"""Finger merge of the extracted mirror array"""

# Magic writes every finger as its own device, and its own merge writes m=, which would
# give all the fingers one mismatch draw. Fingers of one model, length and finger width on
# the same four nets become one device of the total width with ng fingers instead.

import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")
SUMMED = ("ad", "as", "pd", "ps")
AREAS = ("ad", "as")


class MergeError(ValueError):
    """An extraction that can't be read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"cannot read the value '{text}'")
    return float(match[1]) * SCALE[match[2]]


def lines_of(text):
    """Physical lines with SPICE continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def merge(text):
    """The merged netlist, and (fingers, devices) counts."""
    head, devices, rest = [], [], []
    for line in lines_of(text):
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and "=" not in words[5]:
            nets, model = words[1:5], words[5]
            params = dict(word.split("=", 1) for word in words[6:])
            if not {"w", "l"} <= set(params):
                raise MergeError(f"no w or l in '{line[:80]}'")
            devices.append((nets, model, params))
        elif not devices:
            head.append(line)
        else:
            rest.append(line)
    groups = defaultdict(list)
    for nets, model, params in devices:
        d, g, s, b = nets
        key = (model, g, b, tuple(sorted((d, s))), round(value(params["l"]) * 1e9), round(value(params["w"]) * 1e9))
        groups[key].append((nets, params))
    merged = []
    for number, (key, members) in enumerate(groups.items()):
        model, g, b, _, length, finger = key
        # keep the drain and source of most of the fingers
        sides = defaultdict(int)
        for nets, _ in members:
            sides[(nets[0], nets[2])] += 1
        d, s = max(sides, key=sides.get)
        # a finger turned the other way has its drain's area on the merged device's source
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        totals = dict.fromkeys(SUMMED, 0.0)
        for nets, params in members:
            turned = (nets[0], nets[2]) != (d, s)
            for name in SUMMED:
                totals[swap[name] if turned else name] += value(params.get(name, "0"))
        words = [f"X{number}", d, g, s, b, model,
                 f"w={finger * len(members) / 1000:.6g}u", f"l={length / 1000:.6g}u", f"ng={len(members)}"]
        words += [f"{name}={totals[name] * 1e12:.6g}p" if name in AREAS else f"{name}={totals[name] * 1e6:.6g}u"
                  for name in SUMMED]
        merged.append(" ".join(words))
    if not devices:
        raise MergeError("no device found")
    note = f"* merged by layout/merge_fingers.py: {len(devices)} fingers as {len(merged)} devices"
    return "\n".join([head[0], note, *head[1:], *merged, *rest]) + "\n", (len(devices), len(merged))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, (fingers, count) = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers as {count} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
