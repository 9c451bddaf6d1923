import re
from dataclasses import dataclass, field
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
MOS_SIZES = ("w", "l")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list  # drain, gate, source and bulk, lower case
    kind: str  # n or p
    sizes: dict  # w and l in m
    statement: str


@dataclass
class Subcircuit:
    path: Path
    name: str
    ports: list
    body: str
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)  # (first, second, farads, name)

    @property
    def nets(self):
        found = set()
        for device in self.devices:
            found.update(device.nodes)
        for first, second, _, _ in self.capacitors:
            found.update((first, second))
        return found


def spice_value(text, where):
    match = SPICE_NUMBER.match(text)
    if match is None:
        raise NetlistError(f"{where}: {text!r} is not a value")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def statements(body):
    """Statements of a subcircuit body, continuations joined, comments dropped."""
    found = []
    for line in body.splitlines():
        line = re.split(r"\s[$;]", line.strip())[0]
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def device(statement, where):
    """A transistor statement of the kit: four nodes, a MOS model, and positive w and l."""
    tokens = statement.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    name = tokens[0]
    if len(positional) != 6 or not MOS.match(positional[5]):
        raise NetlistError(f"{where}: {name} is not four nodes and a transistor model of the kit: {statement!r}")
    sizes = {}
    for size in MOS_SIZES:
        if size not in parameters:
            raise NetlistError(f"{where}: {name} has no {size}: {statement!r}")
        sizes[size] = spice_value(parameters[size], f"{where}: {name} {size}")
        if not sizes[size] > 0:
            raise NetlistError(f"{where}: {name} has {size}={parameters[size]}, which is not positive")
    return Device(name, [node.lower() for node in positional[1:5]], MOS.match(positional[5]).group(2).lower(),
                  sizes, statement)


def capacitor(statement, where):
    positional = [token for token in statement.split() if "=" not in token]
    if len(positional) != 4:
        raise NetlistError(f"{where}: cannot read {statement!r}")
    value = spice_value(positional[3], f"{where}: {positional[0]}")
    if not value > 0:
        raise NetlistError(f"{where}: {positional[0]} has {positional[3]}, which is not positive")
    return positional[1].lower(), positional[2].lower(), value, positional[0]


def read_subcircuit(path, name, ports=None):
    """The subcircuit `name` of a netlist, every statement read. With `ports`, they must match in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    found = list(re.finditer(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends\b", text, re.M | re.I | re.S))
    if not found:
        raise NetlistError(f"{path} has no subcircuit {name} with its .ends")
    if len(found) > 1:
        raise NetlistError(f"{path} has {len(found)} subcircuits {name}")
    body = found[0].group(0)
    lines = statements(body)
    names = lines[0].split()[2:]
    if ports is not None and [port.upper() for port in names] != [port.upper() for port in ports]:
        raise NetlistError(f"{path}: {name} has ports {' '.join(names)}, expected {' '.join(ports)}")

    subcircuit = Subcircuit(path, name, names, body)
    where = f"{path}: {name}"
    for statement in lines[1:-1]:
        kind = statement[0].lower()
        if kind in "xm":
            subcircuit.devices.append(device(statement, where))
        elif kind == "c":
            subcircuit.capacitors.append(capacitor(statement, where))
        else:
            raise NetlistError(f"{where}: cannot read {statement!r}")
    if not subcircuit.devices and subcircuit.ports and set(port.upper() for port in names) != {"VDD", "VSS"}:
        raise NetlistError(f"{where} has no transistor")
    return subcircuit
