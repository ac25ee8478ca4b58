# -----------------------------------------------------------------------------
# wide_space.py    Metal space beside wide lines, unshielded
# -----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=FILE -rd rules=JSON -r layout/wide_space.py,
# where JSON is the kit's DRC rule values (sg13g2_tech_default.json).
#
# The kit's deck checks M1.e, M1.f, Mn.e and Mn.f as the space between the
# metal and its own wide part, with KLayout's shielding on. The wide part's
# edges lie on the metal's own edges, which then shield every pair, so the
# deck reports none. This runs the same four rules with shielding off and
# exits 1 on any pair.

import json
import sys

import pya

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0)}
RULES  = ("e", "f")
DBU    = 0.001


class RuleError(ValueError):
    pass


def rule_values(path, metal, rule):
    with open(path) as handle:
        values = json.load(handle)["drc_rules"]
    key = "M1_" + rule if metal == "Metal1" else "Mn_" + rule
    try:
        return values[key], values[key + "_w"], values[key + "_cr"]
    except KeyError as missing:
        raise RuleError(f"{path} has no {missing}") from None


def violations(region, space, width, run):
    # the wide part as the kit's deck derives it, then its space to the metal
    half = round(width / 2 / DBU)
    wide = region.sized(-half).sized(half)
    return region.separation_check(
        wide, round(space / DBU), False, pya.Region.Euclidian, None,
        round(run / DBU) + 1, None, False)


def main():
    gds, rules = globals().get("gds"), globals().get("rules")
    if not gds or not rules:
        raise RuleError("usage: klayout -zz -rd gds=FILE -rd rules=JSON -r layout/wide_space.py")

    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    count = 0
    for metal, (layer, datatype) in METALS.items():
        index = layout.find_layer(layer, datatype)
        region = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
        region.merge()
        name = "M1" if metal == "Metal1" else "M" + metal[-1]
        for rule in RULES:
            space, width, run = rule_values(rules, metal, rule)
            # each pair comes once from either side
            pairs = {}
            for pair in violations(region, space, width, run).each():
                pairs[str(pair.bbox())] = pair
            for pair in pairs.values():
                centre = pair.bbox().to_dtype(DBU).center()
                print(f"{name}.{rule}: {pair.distance() * DBU:.3f} um at "
                      f"({centre.x:.3f}, {centre.y:.3f})")
            print(f"{name}.{rule} {len(pairs)} (space {space} um beside lines over "
                  f"{width} um, run over {run} um)")
            count += len(pairs)
    if count:
        print(f"error: wide_space: {count} pairs in {gds}", file=sys.stderr)
        sys.exit(1)


try:
    main()
except (RuleError, OSError, RuntimeError) as error:
    print(f"error: wide_space: {error}", file=sys.stderr)
    sys.exit(2)
