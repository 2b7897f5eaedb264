"""Device lists from SPICE netlists, for benches that probe every npn13G2."""

from pathlib import Path


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    """Ports and instance lines of every .subckt in the files, by lower-case name."""
    found = {}
    for path in paths:
        name = None
        for line in logical_lines(Path(path).read_text()):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                name = fields[1]
                ports = [field for field in fields[2:] if "=" not in field]
                found[name] = (ports, [])
            elif fields[0] == ".ends":
                name = None
            elif name is not None and fields[0].startswith("x"):
                found[name][1].append(fields)
    return found


def transistors(library, cell, prefix, nets):
    """Instance, collector and emitter node of every npn13G2 below an instance, in ngspice names."""
    if cell not in library:
        raise ValueError(f"no .subckt {cell}")
    ports, instances = library[cell]
    if len(nets) != len(ports):
        raise ValueError(f"{cell} has {len(ports)} ports, {len(nets)} nets given")
    mapping = dict(zip(ports, nets))

    def node(net):
        if net in ("0", "gnd"):
            return "0"
        return mapping.get(net, prefix + net)

    found = []
    for fields in instances:
        pins = [field for field in fields[1:] if "=" not in field]
        model, pins = pins[-1], pins[:-1]
        if model == "npn13g2":
            found.append((prefix + fields[0], node(pins[0]), node(pins[2])))
        elif model in library:
            found += transistors(library, model, f"{prefix}{fields[0]}.", [node(pin) for pin in pins])
    return found
