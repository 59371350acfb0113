"""The macro's netlist flattened, with every device terminal on vdd fed through a meter named after the net it charges."""

import dataclasses
import re
from pathlib import Path

from .spice import ROOT

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SUPPLY, GROUND = "vdd", "vss"


class NetlistError(ValueError):
    """A line that the flattener does not understand, or a subcircuit that is not defined."""


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list

    @property
    def is_mosfet(self):
        return self.model in MOSFETS


def logical_lines(path, seen=None):
    """Lines of a SPICE file and its includes, comments dropped and continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text().split("\n"):
        text = raw.split(" $ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text[1:].strip()
            continue
        words = text.split()
        if words[0].lower() == ".include":
            lines += logical_lines(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(text.strip())
    return lines


def subcircuits(path):
    """{name: (ports, [element words])} of every .subckt in a file and its includes."""
    found, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def flatten(library, name, ports, path=""):
    """Devices of one subcircuit instance with hierarchical net names ('xcontrol.trip'), kit devices as leaves."""
    formal, body = library[name]
    if len(formal) != len(ports):
        raise NetlistError(f"{path or name}: {len(ports)} nodes for {len(formal)} ports of {name}")
    mapping = dict(zip(formal, ports))

    def net(node):
        node = node.lower()
        return "0" if node == "0" else mapping.get(node, path + node)

    devices = []
    for words in body:
        letter = words[0][0].lower()
        if letter == "x":
            fixed = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            model, nodes = fixed[-1].lower(), [net(node) for node in fixed[:-1]]
            if model in library:
                devices += flatten(library, model, nodes, path + words[0].lower() + ".")
            else:
                devices.append(Device(path + words[0].lower(), nodes, model, params))
        elif letter in "cr":
            devices.append(Device(letter + path + words[0][1:].lower(), [net(words[1]), net(words[2])], "", words[3:]))
        else:
            raise NetlistError(f"{path or name}: no flattening for {' '.join(words)!r}")
    return devices


def _far(device, node):
    drain, source = device.nodes[0], device.nodes[2]
    return source if drain == node else drain


class Stacks:
    """Inner nodes of MOSFET stacks: they join channels only, so their charge belongs to the net past them."""

    def __init__(self, devices, ports):
        self.channels, self.fixed = {}, {SUPPLY, GROUND, "0", *ports}
        for device in devices:
            if device.is_mosfet:
                self.fixed.add(device.nodes[1])
                for node in (device.nodes[0], device.nodes[2]):
                    self.channels.setdefault(node, []).append(device)
            else:
                self.fixed.update(device.nodes)

    def past(self, node, came):
        """The net reached from node through the stack, away from the devices in came."""
        while node not in self.fixed:
            others = [device for device in self.channels.get(node, []) if device not in came]
            beyond = {_far(device, node) for device in others}
            if len(beyond) != 1 or SUPPLY in beyond:
                break
            came, node = others, beyond.pop()
        return node


def charged_net(device, stacks):
    """The net that a device charges from vdd, past any stack between them."""
    if device.is_mosfet:
        drain, gate, source = device.nodes[0], device.nodes[1], device.nodes[2]
        if source == SUPPLY and drain != SUPPLY:
            found = drain
        elif drain == SUPPLY and source != SUPPLY:
            found = source
        else:
            found = drain if drain != SUPPLY else gate
        return stacks.past(found, [device])
    return next((node for node in device.nodes if node != SUPPLY), SUPPLY)


def metered(path, top="mekta", drawn=()):
    """(text, meters): the top subcircuit flattened under its own name, with one 0 V meter from vdd for each charged net.

    meters maps each meter's name ('vq12') to the net that it feeds. The subcircuits of the files in drawn
    (extracted layouts) take the place of the schematic's.
    """
    library = subcircuits(path)
    for extracted in drawn:
        library |= subcircuits(extracted)
    if top not in library:
        raise NetlistError(f"{path} defines no subcircuit {top}")
    ports = library[top][0]
    if SUPPLY not in ports:
        raise NetlistError(f"{top} has no {SUPPLY} port")
    devices = flatten(library, top, ports)
    stacks = Stacks(devices, ports)
    meters, by_net, lines = {}, {}, []
    for device in devices:
        nodes = list(device.nodes)
        if SUPPLY in nodes:
            target = charged_net(device, stacks)
            if target not in by_net:
                by_net[target] = f"vq{len(by_net)}"
                meters[by_net[target]] = target
            nodes = [f"{SUPPLY}_{by_net[target][1:]}" if node == SUPPLY else node for node in nodes]
        lines.append(" ".join([device.name, *nodes, *([device.model] if device.model else []), *device.params]))
    head = [f"* {top} flattened, every vdd terminal through a meter named in mekta/netlist.py", f".subckt {top} {' '.join(ports)}"]
    supplies = [f"{meter} {SUPPLY} {SUPPLY}_{meter[1:]} 0" for meter in meters]
    return "\n".join(head + supplies + lines + [".ends", ""]), meters


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with its scale suffix ('12f')."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def wire_loads(path, top="mekta", outputs=r"dout\d+"):
    """{net: capacitance} of the plain capacitors placed in the top subcircuit itself: the estimated wire loads.
    Nets that are input ports are left out, since the bench's sources charge them, not vdd."""
    library = subcircuits(path)
    ports = library[top][0]
    found = {}
    for words in library[top][1]:
        if words[0][0].lower() != "c":
            continue
        net, other = words[1].lower(), words[2].lower()
        if other not in (GROUND, "0") or (net in ports and not re.fullmatch(outputs, net)):
            continue
        found[net] = found.get(net, 0.0) + value(words[3])
    return found


def family(net):
    """A net's name with its indices as '*', so that the eight columns or sixteen rows of one net add up together."""
    return re.sub(r"\d+", "*", net)


def spice_path():
    return ROOT / "spice" / "mekta.spice"
