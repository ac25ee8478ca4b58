# -----------------------------------------------------------------------------
# extracted.py    Plate, clock and feedthrough matching of the extracted core
# -----------------------------------------------------------------------------

import re
import sys
from collections import defaultdict
from pathlib import Path

from holdwell.command import Parser, UsageError

PLATE_TARGET       = 0.5      # fF, path A against path B
CLOCK_TARGET       = 0.2      # fF, to one bottom plate
FEEDTHROUGH_TARGET = 1.1      # fF, 0.05 % of the hold node
JUNCTION_TOLERANCE = 1e-3     # um2 and um, rounding of the printed areas
HOLD_NODE          = 1100.0   # fF, Ch and the top plate's parasitics

PATHS  = ("a", "b")
SIDES  = ("p", "n")
KINDS  = ("nmos", "pmos")
CLOCKS = ("cut", "tg", "tgb", "aux", "auxb", "bot")
OTHER  = {"a": "b", "b": "a"}
SIGN   = {"p": 1.0, "n": -1.0}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALE  = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    """An extracted netlist that cannot be measured."""


def top_plate(path, side):
    return f"top{path}{side}"


def bottom_plate(path, side):
    # the extraction names a subcircuit's inner net instance_net
    return f"xpath{path}_bot{side}"


def aux_plate(path, side):
    return f"xpath{path}_aux{side}"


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


def mos_terminals(fields):
    """Kind, drain, source and the junction parameters of a MOS line, or None."""
    nodes = [field for field in fields[1:] if "=" not in field]
    if len(nodes) != 5:
        return None
    kind = next((kind for kind in KINDS if nodes[4].lower().endswith(kind)), None)
    if kind is None:
        return None
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    return kind, nodes[0], nodes[2], parameters


def read_netlist(path):
    """Capacitors (net, net, farads), MOS junctions and every net named in the deck."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None

    capacitors = []
    junctions = []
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
            mos = mos_terminals(fields)
            if mos is None:
                continue
            kind, drain, source, parameters = mos
            try:
                for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                    junctions.append((net, kind, spice_number(parameters.get(area, "0")) * 1e12,
                                      spice_number(parameters.get(perimeter, "0")) * 1e6))
            except ValueError:
                raise NetlistError(f"{path}:{number}: cannot read the junction of "
                                   f"{line!r}") from None
    if not capacitors:
        raise NetlistError(f"{path}: no capacitor in the netlist")
    return capacitors, junctions, nets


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
    nets = ["inp", "inn"]
    nets += [name(p, s) for name in (top_plate, bottom_plate, aux_plate)
             for p in PATHS for s in SIDES]
    nets += [f"{clock}_{p}" for clock in CLOCKS for p in PATHS]
    return nets


def plate_figures(figures, totals):
    differences = []
    for kind, name in (("top", top_plate), ("bottom", bottom_plate)):
        for path in PATHS:
            for side in SIDES:
                figures[f"{kind}_{path}{side}_ff"] = totals[name(path, side)]
    for kind in ("top", "bottom"):
        for side in SIDES:
            difference = figures[f"{kind}_a{side}_ff"] - figures[f"{kind}_b{side}_ff"]
            figures[f"{kind}_{side}_difference_ff"] = difference
            differences.append(abs(difference))
    figures["plate_difference_max_ff"] = max(differences)
    figures["plate_target_ff"] = PLATE_TARGET


def clock_figures(figures, pairs):
    def coupling(clock, source, target, side):
        return pairs[frozenset((f"{clock}_{source}", bottom_plate(target, side)))]

    differences = []
    for clock in CLOCKS:
        for source in PATHS:
            for target in PATHS:
                for side in SIDES:
                    figures[f"{clock}_{source}_to_bottom_{target}{side}_ff"] = \
                        coupling(clock, source, target, side)
        for side in SIDES:
            own = coupling(clock, "a", "a", side) - coupling(clock, "b", "b", side)
            cross = coupling(clock, "a", "b", side) - coupling(clock, "b", "a", side)
            figures[f"{clock}_own_{side}_difference_ff"] = own
            figures[f"{clock}_cross_{side}_difference_ff"] = cross
            differences += [abs(own), abs(cross)]
    figures["clock_difference_max_ff"] = max(differences)
    figures["clock_target_ff"] = CLOCK_TARGET


def feedthrough_figures(figures, pairs):
    # While one path holds, the other tracks: its plus plates follow inp and
    # its minus plates inn.
    differences = []
    for path in PATHS:
        other = OTHER[path]
        drive = {}
        for side in SIDES:
            victim = top_plate(path, side)
            aggressors = {"inp": ("inp", 1.0), "inn": ("inn", -1.0)}
            for name, plate in (("top", top_plate), ("aux", aux_plate)):
                for aggressor in SIDES:
                    aggressors[f"{name}_{other}{aggressor}"] = (plate(other, aggressor),
                                                                 SIGN[aggressor])
            total = 0.0
            for label, (net, sign) in aggressors.items():
                value = pairs[frozenset((victim, net))]
                figures[f"top_{path}{side}_to_{label}_ff"] = value
                total += sign * value
            figures[f"feedthrough_{path}{side}_ff"] = total
            drive[side] = total
        difference = drive["p"] - drive["n"]
        figures[f"feedthrough_{path}_ff"] = difference
        figures[f"feedthrough_{path}_percent"] = 100.0 * difference / (2 * HOLD_NODE)
        differences.append(abs(difference))
    figures["feedthrough_max_ff"] = max(differences)
    figures["feedthrough_target_ff"] = FEEDTHROUGH_TARGET


def junction_figures(figures, junctions):
    sums = defaultdict(float)
    for net, kind, area, perimeter in junctions:
        sums[(net, kind, "area")] += area
        sums[(net, kind, "perimeter")] += perimeter
    areas, perimeters = [], []
    for side in SIDES:
        for kind in KINDS:
            for path in PATHS:
                net = top_plate(path, side)
                figures[f"junction_{path}{side}_{kind}_um2"] = sums[(net, kind, "area")]
                figures[f"junction_{path}{side}_{kind}_um"] = sums[(net, kind, "perimeter")]
            area = (figures[f"junction_a{side}_{kind}_um2"]
                    - figures[f"junction_b{side}_{kind}_um2"])
            perimeter = (figures[f"junction_a{side}_{kind}_um"]
                         - figures[f"junction_b{side}_{kind}_um"])
            figures[f"junction_{side}_{kind}_difference_um2"] = area
            figures[f"junction_{side}_{kind}_difference_um"] = perimeter
            areas.append(abs(area))
            perimeters.append(abs(perimeter))
    figures["junction_difference_max_um2"] = max(areas)
    figures["junction_difference_max_um"] = max(perimeters)


def measure(path):
    capacitors, junctions, nets = read_netlist(path)
    missing = [net for net in required_nets() if net not in nets]
    if missing:
        raise NetlistError(f"{path}: no net {', '.join(missing)} in the netlist")
    pairs, totals = couplings(capacitors)

    figures = {}
    plate_figures(figures, totals)
    clock_figures(figures, pairs)
    feedthrough_figures(figures, pairs)
    junction_figures(figures, junctions)
    return figures


def failures(figures):
    """One line for each figure beyond its target."""
    lines = []
    checks = (("plate_difference_max_ff", PLATE_TARGET, "fF"),
              ("clock_difference_max_ff", CLOCK_TARGET, "fF"),
              ("feedthrough_max_ff", FEEDTHROUGH_TARGET, "fF"),
              ("junction_difference_max_um2", JUNCTION_TOLERANCE, "um2"),
              ("junction_difference_max_um", JUNCTION_TOLERANCE, "um"))
    for name, target, unit in checks:
        if figures[name] > target:
            lines.append(f"{name} is {figures[name]:.4f} {unit}, above {target:g} {unit}")
    return lines


# =============================================================================
# Command line
# =============================================================================

def build_parser():
    parser = Parser(prog="python3 -m holdwell.extracted",
                    description="Plate, clock, feedthrough and junction matching of the "
                                "extracted holdwell_core; exits 1 when a figure is beyond "
                                "its target.")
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
        print(f"{name} = {round(value, 4) + 0.0:.4f}")
    lines = failures(figures)
    for line in lines:
        print(f"fail: {line}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
