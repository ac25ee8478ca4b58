# -----------------------------------------------------------------------------
# extracted.py    Plate and clock matching of the extracted core
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

PLATE_TARGET = 0.5      # fF, path A against path B
CLOCK_TARGET = 0.2      # fF

PATHS  = ("a", "b")
SIDES  = ("p", "n")
CLOCKS = ("cut", "tg", "tgb", "aux", "auxb", "bot")

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALE  = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    """An extracted netlist that cannot be measured."""


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def top_plate(path, side):
    return f"top{path}{side}"


def bottom_plate(path, side):
    # the extraction names a subcircuit's inner net instance_net
    return f"xpath{path}_bot{side}"


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


# =============================================================================
# Reading
# =============================================================================

def statements(text):
    """Lines of the deck with continuations joined, numbered by their first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append([number, stripped])
    return joined


def read_netlist(path):
    """Capacitors (net, net, farads) and every net named in the deck."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None

    capacitors = []
    nets = set()
    for number, line in statements(text):
        fields = line.split()
        first = fields[0].lower()
        if first == ".subckt":
            nets.update(fields[2:])
        elif first[0] == "c":
            try:
                if len(fields) < 4 or "=" in fields[1] + fields[2]:
                    raise ValueError(line)
                value = spice_number(fields[3].split("=")[-1])
            except ValueError:
                raise NetlistError(f"{path}:{number}: cannot read the capacitor line "
                                   f"{line!r}") from None
            capacitors.append((fields[1], fields[2], value))
            nets.update(fields[1:3])
        elif first[0] in "xm":
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
            nets.update(terminals)
    if not capacitors:
        raise NetlistError(f"{path}: no capacitor in the netlist")
    return capacitors, nets


# =============================================================================
# Figures
# =============================================================================

def couplings(capacitors):
    pairs = defaultdict(float)
    totals = defaultdict(float)
    for first, second, value in capacitors:
        if first == second:
            continue
        pairs[frozenset((first, second))] += value * 1e15
        totals[first] += value * 1e15
        totals[second] += value * 1e15
    return pairs, totals


def required_nets():
    nets = [top_plate(p, s) for p in PATHS for s in SIDES]
    nets += [bottom_plate(p, s) for p in PATHS for s in SIDES]
    nets += [f"{clock}_{p}" for clock in CLOCKS for p in PATHS]
    return nets


def measure(path):
    capacitors, nets = read_netlist(path)
    missing = [net for net in required_nets() if net not in nets]
    if missing:
        raise NetlistError(f"{path}: no net {', '.join(missing)} in the netlist")
    pairs, totals = couplings(capacitors)

    figures = {}
    for kind, name in (("top", top_plate), ("bottom", bottom_plate)):
        for path_name in PATHS:
            for side in SIDES:
                figures[f"{kind}_{path_name}{side}_ff"] = totals[name(path_name, side)]
    differences = []
    for kind in ("top", "bottom"):
        for side in SIDES:
            difference = figures[f"{kind}_a{side}_ff"] - figures[f"{kind}_b{side}_ff"]
            figures[f"{kind}_{side}_difference_ff"] = difference
            differences.append(abs(difference))
    figures["plate_difference_max_ff"] = max(differences)
    figures["plate_target_ff"] = PLATE_TARGET

    def to_bottom(net, path_name):
        return sum(pairs[frozenset((net, bottom_plate(path_name, side)))] for side in SIDES)

    differences = []
    for clock in CLOCKS:
        for source in PATHS:
            for target in PATHS:
                figures[f"{clock}_{source}_to_bottom_{target}_ff"] = to_bottom(f"{clock}_{source}", target)
        own = to_bottom(f"{clock}_a", "a") - to_bottom(f"{clock}_b", "b")
        cross = to_bottom(f"{clock}_a", "b") - to_bottom(f"{clock}_b", "a")
        figures[f"{clock}_own_difference_ff"] = own
        figures[f"{clock}_cross_difference_ff"] = cross
        differences += [abs(own), abs(cross)]
    figures["clock_difference_max_ff"] = max(differences)
    figures["clock_target_ff"] = CLOCK_TARGET
    return figures


# =============================================================================
# Command line
# =============================================================================

def build_parser():
    parser = Parser(prog="python3 -m holdwell.extracted",
                    description="Plate and clock matching of the extracted holdwell_core.")
    parser.add_argument("netlist", type=Path, help="extracted SPICE netlist")
    return parser


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        figures = measure(args.netlist)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2 if isinstance(error, UsageError) else 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
