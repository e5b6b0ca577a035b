# ----------------------------------------------------------------------------
# fingers.py  --  merge extracted MOS fingers into multi-finger devices
# ----------------------------------------------------------------------------
#
# Usage: python3 -m ourcolsd.fingers EXTRACTED.spice MERGED.spice
#
# Magic writes one MOS a finger. Fingers on the same four nets, of one model
# and length, are one device of the schematic: they become one instance with
# the widths, areas and perimeters summed and nf set to their count. Drain
# and source swap freely. Capacitors and every other line pass unchanged.

import re
import sys
from collections import OrderedDict

from .wave import BadInput

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(words, line):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise BadInput(f"not a name=value parameter in: {line}")
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise BadInput(f"parameter {name} is not a number in: {line}") from None
    return found


def merge(text):
    """Merged netlist text; the device count before and after."""
    out, groups, order = [], OrderedDict(), []
    fingers = merged = 0
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            raise BadInput("continuation lines are not read")
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
        if low.startswith(".ends"):
            if not inside:
                raise BadInput(".ends with no .subckt")
            for key in order:
                out.append(emit(merged, key, groups[key]))
                merged += 1
            order, groups = [], OrderedDict()
            inside = False
            out.append(line)
            continue
        words = line.split()
        if inside and words and words[0][0] in "Xx" and len(words) >= 6 and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], line)
            for name in ("w", "l"):
                if name not in values:
                    raise BadInput(f"MOS finger without {name}: {line}")
            if "nf" in values or "m" in values:
                raise BadInput(f"MOS finger already multiplied: {line}")
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            key = (drain, gate, source, bulk, model, round(values["l"], 4))
            if key not in groups:
                groups[key] = {name: 0.0 for name in SUMMED}
                groups[key]["nf"] = 0
                order.append(key)
            for name in SUMMED:
                groups[key][name] += values.get(name, 0.0)
            groups[key]["nf"] += 1
            fingers += 1
            continue
        out.append(line)
    if inside:
        raise BadInput(".subckt with no .ends")
    if fingers == 0:
        raise BadInput("no MOS finger found")
    return "\n".join(out) + "\n", fingers, merged


def emit(index, key, total):
    drain, gate, source, bulk, model, length = key
    return (f"XM{index} {drain} {gate} {source} {bulk} {model} "
            f"w={total['w']:.6g} l={length:.6g} nf={total['nf']} "
            f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m ourcolsd.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, fingers, merged = merge(handle.read())
    except (OSError, BadInput) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* merged from {argv[1]} by ourcolsd.fingers: {fingers} fingers, {merged} devices\n")
        handle.write(text)
    print(f"{argv[2]}: {fingers} fingers as {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
