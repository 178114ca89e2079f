# ==========================================================================
# netlist.py   flat device list of a simulated SPICE deck
# ==========================================================================

import dataclasses
import math
import pathlib
import re

import numpy as np

TERMINALS = {
    "npn13g2":      ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd":         ("plus", "minus", "bn"),
    "rhigh":        ("plus", "minus", "bn"),
    "rsil":         ("plus", "minus", "bn"),
}
RESISTORS = ("rppd", "rhigh", "rsil")
GROUND    = {"0", "gnd"}
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Device:
    kind: str
    path: str
    nets: dict
    parameters: dict = dataclasses.field(default_factory=dict)


def number(text):
    """Value of a SPICE number such as 2u, 0.5e-6 or 1meg."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _logical_lines(path, seen=None):
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error

    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line.strip())

    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            name = words[1].strip("'\"")
            out.extend(_logical_lines(path.parent / name, seen))
        else:
            out.append(line)
    return out


def _instance(words):
    """Instance name, nets, cell and parameter texts of an x line."""
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise NetlistError(f"cannot read instance: {' '.join(words)}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"cannot read parameter {word!r} of {words[0]}")
            parameters[key.lower()] = value
    return words[0].lower(), [n.lower() for n in positional[:-1]], positional[-1].lower(), parameters


def read_deck(path):
    """Subcircuits and top-level instances of a deck and its includes."""
    subckts, top, current = {}, [], None
    for line in _logical_lines(path)[1:]:
        words = re.sub(r"\s*=\s*", "=", line).split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = subckts.setdefault(words[1].lower(), {"ports": ports, "body": []})
            current["body"] = []
        elif key == ".ends":
            current = None
        elif key.startswith("x"):
            (top if current is None else current["body"]).append(_instance(words))
    return subckts, top


def devices(path):
    subckts, top = read_deck(path)
    found = []

    def walk(instances, prefix, netmap):
        for name, nets, cell, parameters in instances:
            full = f"{prefix}{name}"
            mapped = [netmap.get(n, n if not prefix or n in GROUND else f"{prefix}{n}")
                      for n in nets]
            if cell in TERMINALS:
                if len(mapped) != len(TERMINALS[cell]):
                    raise NetlistError(f"{full}: {len(mapped)} nets for {cell}")
                found.append(Device(cell, full, dict(zip(TERMINALS[cell], mapped)), parameters))
            elif cell in subckts:
                ports = subckts[cell]["ports"]
                if len(ports) != len(mapped):
                    raise NetlistError(f"{full}: {len(mapped)} nets for {len(ports)} ports of {cell}")
                walk(subckts[cell]["body"], f"{full}.", dict(zip(ports, mapped)))

    walk(top, "", {})
    return found


# --------------------------------------------------------------------------
# Device voltage peaks from simulated node voltages
# --------------------------------------------------------------------------

def _wave(waves, net):
    if net in GROUND:
        return 0.0
    key = f"v({net})"
    if key not in waves:
        raise NetlistError(f"node {net} was not saved")
    return np.real(waves[key])


def vce_peak(device_list, waves):
    """Largest collector-emitter voltage over every npn13G2, and its device."""
    worst = (-np.inf, None)
    for device in device_list:
        if device.kind != "npn13g2":
            continue
        value = float(np.max(_wave(waves, device.nets["c"]) - _wave(waves, device.nets["e"])))
        worst = max(worst, (value, device.path), key=lambda item: item[0])
    if worst[1] is None:
        raise NetlistError("no npn13G2 in the netlist")
    return worst


def lv_peak(device_list, waves):
    """Largest voltage across any two terminals of every sg13_lv device."""
    worst = (-np.inf, None)
    for device in device_list:
        if not device.kind.startswith("sg13_lv"):
            continue
        terminals = [_wave(waves, net) for net in device.nets.values()]
        for i in range(len(terminals)):
            for j in range(i + 1, len(terminals)):
                value = float(np.max(np.abs(np.asarray(terminals[i] - terminals[j]))))
                worst = max(worst, (value, device.path), key=lambda item: item[0])
    if worst[1] is None:
        raise NetlistError("no sg13_lv device in the netlist")
    return worst


# --------------------------------------------------------------------------
# Kit resistor current against its rating
# --------------------------------------------------------------------------

# SG13G2 Process Specification Rev. 1.2, sections 2.7 to 2.9 and 2.15,
# each for 11 years at 105 C
WIDTH_RATING      = {"rppd": 1.2e3, "rhigh": 0.6e3}    # A per m of drawn width
CONTACT_RATING    = 0.3e-3                             # A per contact
CONTACT_SIZE      = 0.16e-6
CONTACT_SPACE     = 0.18e-6
CONTACT_ENCLOSURE = 0.07e-6
WIDTH_RANGE       = (0.5e-6, 1e-3)                     # m, what the kit's PCells draw
END_AGREEMENT     = 1e-4                               # relative
END_FLOOR         = 1e-9                               # A


@dataclasses.dataclass
class Load:
    ratio: float
    path: str
    kind: str
    current: float
    width: float


def _parameter(device, name, default):
    text = device.parameters.get(name)
    if text is None:
        if default is None:
            raise NetlistError(f"{device.path}: no {name} given")
        return default
    try:
        value = number(text)
    except NetlistError as error:
        raise NetlistError(f"{device.path}: {error}") from error
    if not math.isfinite(value):
        raise NetlistError(f"{device.path}: {name}={text} is not finite")
    return value


def resistor_width(device):
    """Drawn width of one copy, after checking the parameters that shape it."""
    width = _parameter(device, "w", None)
    copies = _parameter(device, "m", 1.0)
    bends = _parameter(device, "b", 0.0)
    if not WIDTH_RANGE[0] <= width <= WIDTH_RANGE[1]:
        raise NetlistError(f"{device.path}: w={device.parameters['w']} is outside the kit's range")
    if copies <= 0:
        raise NetlistError(f"{device.path}: m={device.parameters['m']} is not positive")
    if bends < 0 or bends != int(bends):
        raise NetlistError(f"{device.path}: b={device.parameters['b']} is not a count of bends")
    return width


# The rsil PCell draws one contact bar across each end, w - 0.14 um long,
# for every width that it accepts. The bar is rated as the square contacts
# that fit along it (0.16 um wide, 0.18 um apart, 0.07 um inside the poly),
# which is the count that the kit's own current calculation uses.
def rsil_contacts(width):
    span = width - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE
    return max(1, math.floor(span / (CONTACT_SIZE + CONTACT_SPACE) + 1e-6))


def resistor_rating(kind, width):
    """Current that one copy of drawn width may carry."""
    if kind == "rsil":
        return rsil_contacts(width) * CONTACT_RATING
    if kind not in WIDTH_RATING:
        raise NetlistError(f"no current rating for {kind}")
    return WIDTH_RATING[kind] * width


def resistor_ratio(kind, width, current):
    return abs(current) / resistor_rating(kind, width)


# The kit wraps r3_cmc as nr1, and ngspice writes its two end-branch
# currents into every op raw. They belong to one copy, because ngspice
# applies m to the stamps and not to the branch unknowns, so neither m nor
# b divides them again (b counts bends, which run in series).
def resistor_current(device, waves):
    """DC current of one copy of a kit resistor, checked at both ends."""
    ends = []
    for end in (1, 2):
        key = f"v(n.{device.path}.nr1#flow(b_re{end}))"
        if key not in waves:
            raise NetlistError(f"current of {device.path} was not saved ({key})")
        ends.append(np.real(np.asarray(waves[key])))
    first, second = ends
    if first.shape != second.shape or first.size == 0:
        raise NetlistError(f"{device.path}: end currents of unequal or zero length")
    size = np.maximum(np.abs(first), np.abs(second))
    if np.any(np.abs(first + second) > END_AGREEMENT * size + END_FLOOR):
        raise NetlistError(f"{device.path}: the currents at its two ends disagree")
    return float(np.max(size))


def resistor_loads(device_list, waves):
    """Ratio of current to rating for every kit resistor."""
    loads = []
    for device in device_list:
        if device.kind not in RESISTORS:
            continue
        width = resistor_width(device)
        current = resistor_current(device, waves)
        loads.append(Load(resistor_ratio(device.kind, width, current), device.path,
                          device.kind, current, width))
    if not loads:
        raise NetlistError("no kit resistor in the netlist")
    return loads
