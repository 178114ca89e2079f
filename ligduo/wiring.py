# ==========================================================================
# wiring.py   wiring capacitance of named nets in an extraction
# ==========================================================================

import pathlib
import sys

from ligduo.netlist import NetlistError, number


def capacitors(path):
    """Every plain capacitor card of a flat netlist, as (net, net, farad)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}: cannot read {line!r}")
        found.append((words[1].lower(), words[2].lower(), number(words[3])))
    if not found:
        raise NetlistError(f"{path}: no capacitors, so no extraction to read")
    return found


def net_fF(cards, net):
    """Wiring on one net: every capacitor with an end on it, to ground or to another net."""
    net = net.lower()
    total = sum(value for a, b, value in cards if net in (a, b) and a != b)
    return total * 1e15


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m ligduo.wiring EXTRACTED.spice NET [NET ...]", file=sys.stderr)
        return 2
    cards = capacitors(argv[1])
    nets = {a for a, b, _ in cards} | {b for a, b, _ in cards}
    for net in argv[2:]:
        if net.lower() not in nets:
            print(f"{argv[1]}: net {net} has no wiring capacitance", file=sys.stderr)
            return 1
        print(f"{net} = {net_fF(cards, net):.2f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except NetlistError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
