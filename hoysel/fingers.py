"""Writes an extracted netlist with each transistor's fingers joined into one multi-finger device.

Usage: python -m hoysel.fingers EXTRACTED OUT

Magic extracts a generated transistor finger by finger, so the drawn ring holds 250 MOSFETs
where its schematic has 35 multi-finger devices, and every bench that holds it runs three to
four times slower. Fingers that share gate, bulk, model, length and width and whose source and
drain nets are the same pair (in either order, because neighbouring fingers alternate) become one
instance of one finger with m the finger count. Each finger's junctions stay on the net they
touch: the instance's drain area and perimeter are the mean, over the fingers, of those on the
instance's drain net, whichever side of a finger that net is, and the same for its source. So the
instance carries exactly the fingers' currents and the junctions of each net. Capacitors,
resistors, MIM capacitors and every net are kept.
"""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUMMED = ("ad", "as", "pd", "ps")


class FingerError(ValueError):
    """An extracted netlist that can't be read."""


def parameters(words, line_number):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(NUMBER, value):
            raise FingerError(f"line {line_number}: parameter {word!r} is not NAME=NUMBER")
        values[name.lower()] = float(value)
    return values


def number_text(value):
    return f"{value:.6g}"


def joined(lines):
    """Netlist lines with each group of parallel fingers written as one device."""
    groups = {}
    order = []
    inside = False
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            order.append(("text", line))
            continue
        if words[0].startswith("+"):
            raise FingerError(f"line {line_number}: continuation lines are not read")
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise FingerError(f"line {line_number}: a subcircuit inside a subcircuit")
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise FingerError(f"line {line_number}: .ends without .subckt")
            inside = False
        if keyword[0] != "x" or len(words) < 6 or not MOSFET.match(words[5]):
            order.append(("text", line))
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:], line_number)
        for name in ("w", "l") + SUMMED:
            if name not in values:
                raise FingerError(f"line {line_number}: {words[0]} has no {name}")
        if values.get("nf", 1) != 1 or "m" in values or "mult" in values:
            raise FingerError(f"line {line_number}: {words[0]} is already more than one finger")
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": []}
            order.append(("device", key))
        # A finger drawn the other way round has its drain on the group's source net
        if drain != groups[key]["drain"]:
            values = values | {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
        groups[key]["fingers"].append(values)
    if inside:
        raise FingerError("the last subcircuit has no .ends")

    out = []
    for kind, item in order:
        if kind == "text":
            out.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, length, width = item
        fingers = group["fingers"]
        count = len(fingers)
        means = {name: sum(finger[name] for finger in fingers) / count for name in SUMMED}
        out.append(" ".join([group["name"], group["drain"], gate, group["source"], bulk, model,
                             f"w={number_text(width)}", f"l={number_text(length)}"]
                            + [f"{name}={number_text(means[name])}" for name in SUMMED]
                            + ([f"m={count}"] if count > 1 else [])))
    return out


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python -m hoysel.fingers EXTRACTED OUT")
    source, target = Path(arguments[0]), Path(arguments[1])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError(f"{source} holds no subcircuit")
    out = joined(lines)
    before = sum(1 for line in lines if line[:1].lower() == "x")
    after = sum(1 for line in out if line[:1].lower() == "x")
    target.write_text("\n".join(out) + "\n")
    print(f"{source}: {before} devices, {after} after joining fingers, written to {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FingerError as error:
        raise SystemExit(f"fingers: {error}")
