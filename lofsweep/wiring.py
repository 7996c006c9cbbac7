import argparse
import re
import sys
from pathlib import Path

RING = ("xring_out1", "xring_out2", "ring")
GROUNDS = {"VSS", "0", "GND", "SUB", "VSUBS"}
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any card")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def couplings(text):
    """Every capacitor of the netlist as {(net, net): farad}, both orders, summed."""
    cards = lines(text)
    if not any(card.lower().startswith(".subckt") for card in cards):
        raise NetlistError("no .subckt card, so this is no extracted netlist")
    found = {}
    for card in cards:
        if not card[0] in "cC":
            continue
        fields = card.split()
        if len(fields) < 4:
            raise NetlistError(f"short capacitor card {card!r}")
        a, b = fields[1], fields[2]
        farad = value(fields[3].split("=")[-1])
        for key in ((a, b), (b, a)):
            found[key] = found.get(key, 0.0) + farad
    return found


def nets(text):
    found = set()
    for card in lines(text):
        fields = card.split()
        if card.lower().startswith(".subckt"):
            found.update(fields[2:])
        elif card[0] in "xXcCrRmM":
            found.update(field for field in fields[1:] if "=" not in field)
    return found


def ring_loads(text, ring=RING):
    """{node: {"ground": F, "other": F, ring node: F}} of every ring node, where other holds every
    net that is neither ground nor a ring node (supplies, starved rails, the buffer)."""
    present = nets(text)
    missing = [node for node in ring if node not in present]
    if missing:
        raise NetlistError("ring node%s not in the netlist: %s" % ("s" * (len(missing) > 1), ", ".join(missing)))
    caps = couplings(text)
    loads = {}
    for node in ring:
        load = {"ground": 0.0, "other": 0.0}
        load.update({other: 0.0 for other in ring if other != node})
        for (a, b), farad in caps.items():
            if a != node or b == node:
                continue
            if b in ring:
                load[b] += farad
            elif b.upper() in GROUNDS:
                load["ground"] += farad
            else:
                load["other"] += farad
        loads[node] = load
    return loads


def report(loads, ground_limit=None, between_limit=None):
    """Table lines and the list of figures over their limit."""
    ring = list(loads)
    out = ["%-12s %9s %9s  %s" % ("node", "ground_ff", "other_ff", "  ".join("%-12s" % node for node in ring))]
    over = []
    for node, load in loads.items():
        cells = ["%-12s" % ("-" if other == node else "%.3f" % (load[other] * 1e15)) for other in ring]
        out.append("%-12s %9.3f %9.3f  %s" % (node, load["ground"] * 1e15, load["other"] * 1e15, "  ".join(cells)))
        if ground_limit is not None and load["ground"] > ground_limit:
            over.append(f"{node} to ground")
        for other in ring:
            if other != node and between_limit is not None and load[other] > between_limit:
                over.append(f"{node} to {other}")
    for node, load in loads.items():
        out.append("%s_ground_ff = %.3f" % (node, load["ground"] * 1e15))
        out.append("%s_other_ff = %.3f" % (node, load["other"] * 1e15))
    worst = max(load[other] for node, load in loads.items() for other in ring if other != node)
    out.append("ring_between_max_ff = %.3f" % (worst * 1e15))
    return out, over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofsweep.wiring",
                                     description="Wiring capacitance of the ring nodes in an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--node", action="append", help="ring node (default: %s)" % " ".join(RING))
    parser.add_argument("--ground-max", type=float, help="limit to ground, fF")
    parser.add_argument("--between-max", type=float, help="limit between two ring nodes, fF")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"wiring: cannot read {args.netlist}: {error}", file=sys.stderr)
        return 2
    try:
        loads = ring_loads(text, tuple(args.node or RING))
    except NetlistError as error:
        print(f"wiring: {args.netlist}: {error}", file=sys.stderr)
        return 2
    scale = 1e-15
    lines_out, over = report(loads, args.ground_max and args.ground_max * scale,
                             args.between_max and args.between_max * scale)
    print("\n".join(lines_out))
    if over:
        print("wiring: over budget: " + ", ".join(over), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
