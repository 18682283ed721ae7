import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
WIRE_LOAD = re.compile(r"^cw_\w*$", re.I)
ALLOWED_DIRECTIVES = {".subckt", ".ends", ".include", ".param"}


def logical_lines(text):
    """Lines with continuations joined and comments removed, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def defined_subcircuits(paths):
    names = set()
    for path in paths:
        for _, line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                names.add(words[1].lower())
    return names


def logic_modules(folder=Path("rtl")):
    """Modules of the RTL. A top cell instantiates the logic under its module's name, and each
    deck fills that subcircuit with the routed gate netlist or a co-simulation wrapper."""
    names = set()
    for path in sorted(Path(folder).glob("*.sv")):
        names.update(name.lower() for name in re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.M))
    return names


def instance_model(words):
    """Subcircuit name of an X line: the last word before the first parameter."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise ValueError("instance without nodes and subcircuit")
    return positional[-1].lower()


def violations(path, project_subcircuits):
    """Each element that is neither a kit device, a project subcircuit nor a cw_ wire load."""
    found = []
    for number, line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head not in ALLOWED_DIRECTIVES:
                found.append(f"{path}:{number}: directive {words[0]} is not allowed in a block")
            continue
        if head[0] == "x":
            try:
                model = instance_model(words)
            except ValueError as error:
                found.append(f"{path}:{number}: {error}")
                continue
            if model.startswith(KIT_PREFIX):
                given = {word.split("=", 1)[0].lower() for word in words if "=" in word}
                if "fet" in model and not {"ad", "as", "pd", "ps"} <= given:
                    found.append(f"{path}:{number}: {words[0]} has no junction areas and perimeters")
                continue
            if model in project_subcircuits:
                if any(re.match(r"^m\s*=", word, re.I) for word in words[1:]):
                    found.append(f"{path}:{number}: m= on a project subcircuit, repeat the instance")
                continue
            found.append(f"{path}:{number}: {model} is neither a kit device nor a project subcircuit")
            continue
        if head[0] == "c" and WIRE_LOAD.match(words[0]):
            continue
        found.append(f"{path}:{number}: element {words[0]} is not a kit device or a cw_ wire load")
    return found


def main(arguments):
    if not arguments:
        print("usage: python -m hoysel.netlist_check BLOCK.spice ...", file=sys.stderr)
        return 2
    blocks = sorted(Path("blocks").glob("*.spice"))
    project = defined_subcircuits(blocks + [Path(name) for name in arguments]) | logic_modules()
    problems = []
    for name in arguments:
        problems += violations(name, project)
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
