# ----------------------------------------------------------------------------
# devices.py   device voltages against each device's own rating
# ----------------------------------------------------------------------------
import dataclasses
import pathlib

# Largest gate-source, gate-drain and drain-source voltage, transients
# included. The 1.8 V devices take the supply's upper limit. The 5 V devices
# are held to their gate-oxide rating on every pair, which is below the
# drain's.
RATING_V = {
    "sky130_fd_pr__nfet_01v8":      1.98,
    "sky130_fd_pr__pfet_01v8":      1.98,
    "sky130_fd_pr__nfet_g5v0d10v5": 5.5,
    "sky130_fd_pr__pfet_g5v0d10v5": 5.5,
}
THIN_V = 1.98

# Kit devices that carry no rating here
UNRATED = ("sky130_fd_pr__cap_mim", "sky130_fd_pr__res_")


@dataclasses.dataclass
class Device:
    name:   str
    model:  str
    drain:  str
    gate:   str
    source: str

    @property
    def rating_v(self):
        return RATING_V[self.model]


@dataclasses.dataclass
class Stress:
    device: Device
    volts:  float
    pair:   tuple


def _lines(text):
    """SPICE lines with continuations joined, comments and blanks dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def _nodes(fields):
    """Nodes of an instance line, its parameters (name=value) left out."""
    return [field for field in fields if "=" not in field]


def subcircuits(*texts):
    """Each subcircuit's ports and instance lines, by name; the first definition wins."""
    cells = {}
    for text in texts:
        current = None
        for line in _lines(text):
            fields = line.split()
            if fields[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {current[0]} is not closed")
                current = (fields[1], _nodes(fields[2:]), [])
            elif fields[0] == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                cells.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None:
                current[2].append(fields)
        if current is not None:
            raise ValueError(f"subcircuit {current[0]} is not closed")
    return cells


def instance(text, name):
    """Nodes and cell of one top-level instance of a deck."""
    for line in _lines(text):
        fields = line.split()
        if fields[0] == name.lower():
            nodes = _nodes(fields[1:])
            return nodes[:-1], nodes[-1]
    raise ValueError(f"instance {name} is not in the deck")


def flat_devices(cells, name, nodes, cell):
    """Every MOS device under one instance, its nets named as the deck names them.

    A port takes the deck's net, with ground called 'ground'. An inner net is
    the instance path joined by underscores (xpair_xp_gate).
    """
    if cell not in cells:
        raise ValueError(f"subcircuit {cell} is not defined")
    ports, body = cells[cell]
    if len(ports) != len(nodes):
        raise ValueError(f"{name} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    nets = {port: ("ground" if node == "0" else node) for port, node in zip(ports, nodes)}

    def net(node):
        if node == "0":
            return "ground"
        return nets.get(node, f"{name}_{node}")

    devices = []
    for fields in body:
        if not fields[0].startswith("x"):
            continue
        inner = _nodes(fields[1:])
        child, terminals = inner[-1], inner[:-1]
        path = f"{name}_{fields[0]}"
        if child in cells:
            devices += flat_devices(cells, path, [net(node) for node in terminals], child)
        elif child in RATING_V:
            if len(terminals) != 4:
                raise ValueError(f"{path}: a MOS device needs four nodes")
            drain, gate, source, _ = (net(node) for node in terminals)
            devices.append(Device(path, child, drain, gate, source))
        elif "fet" in child:
            raise ValueError(f"{path}: no rating for {child}")
        elif not child.startswith(UNRATED):
            raise ValueError(f"{path}: {child} is neither a subcircuit nor a kit device")
    return devices


def pair_maxima(path):
    """Largest magnitude of each node pair, from the deck's device_pairs.txt."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    maxima = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number} has {len(fields)} fields, not 3")
        try:
            volts = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number} is not numeric") from None
        if volts != volts or volts < 0:
            raise ValueError(f"{path}:{number} is not a magnitude")
        maxima[frozenset(fields[:2])] = volts
    if not maxima:
        raise ValueError(f"{path} holds no node pair")
    return maxima


def stresses(devices, maxima):
    """Each device's largest gate-source, gate-drain or drain-source voltage."""
    result = []
    for device in devices:
        worst = None
        for pair in ((device.gate, device.source), (device.gate, device.drain),
                     (device.drain, device.source)):
            if pair[0] == pair[1]:
                volts = 0.0
            else:
                key = frozenset(pair)
                if key not in maxima:
                    raise ValueError(f"{device.name}: no maximum for {pair[0]} and {pair[1]}")
                volts = maxima[key]
            if worst is None or volts > worst.volts:
                worst = Stress(device, volts, pair)
        result.append(worst)
    if not result:
        raise ValueError("no device to rate")
    return result


def worst(stresses_v, thin):
    """The largest stress among the 1.8 V devices (thin) or among the others."""
    chosen = [stress for stress in stresses_v if (stress.device.rating_v == THIN_V) == thin]
    if not chosen:
        return None
    return max(chosen, key=lambda stress: stress.volts)
