# ==========================================================================
# netlist.py   flat device list of a simulated SPICE deck
# ==========================================================================

import dataclasses
import pathlib
import re

import numpy as np

TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Device:
    kind: str
    path: str
    nets: dict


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
    """Instance name, nets and cell of an x line, parameters dropped."""
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise NetlistError(f"cannot read instance: {' '.join(words)}")
    return words[0].lower(), [n.lower() for n in positional[:-1]], positional[-1].lower()


def read_deck(path):
    """Subcircuits and top-level instances of a deck and its includes."""
    subckts, top, current = {}, [], None
    for line in _logical_lines(path)[1:]:
        words = line.split()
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
        for name, nets, cell in instances:
            full = f"{prefix}{name}"
            mapped = [netmap.get(n, n if not prefix or n in GROUND else f"{prefix}{n}")
                      for n in nets]
            if cell in TERMINALS:
                if len(mapped) != len(TERMINALS[cell]):
                    raise NetlistError(f"{full}: {len(mapped)} nets for {cell}")
                found.append(Device(cell, full, dict(zip(TERMINALS[cell], mapped))))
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
