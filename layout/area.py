# -----------------------------------------------------------------------------
# area.py    Area estimate of the blocks not yet drawn
# -----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=FILE -r layout/area.py, with KLAYOUT_PATH pointing
# at the kit's klayout folder so that SG13_dev loads. Units are um.
#
# Each MOS of the clock generator, mux, buffer and bias is built as the kit's
# PCell, and the sum of their boxes is scaled by the ratio that the drawn core
# shows between its switch area (the core less its capacitor array) and the
# boxes of its own MOS PCells.

import math
import re
import sys
from pathlib import Path

import pya

ROOT   = Path(__file__).resolve().parents[1]
BLOCKS = {
    "holdwell_clkgen": "circuits/holdwell_clkgen.spice",
    "holdwell_mux":    "circuits/holdwell_mux.spice",
    "holdwell_buffer": "circuits/holdwell_buffer.spice",
    "holdwell_bias":   "circuits/holdwell_bias.spice",
}
MOS_CELL = re.compile(r"^(n|p)mosHV")
CAP_CELL = re.compile(r"^cmim")
SCALE    = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER   = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$", re.IGNORECASE)


class AreaError(ValueError):
    pass


# =============================================================================
# Netlist
# =============================================================================

def logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lower().startswith(".include"):
            lines += logical_lines((path.parent / text.split()[1]).resolve(), seen)
        elif text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def value(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        names = {name: number for name, number in scope.items()}
        try:
            return float(eval(expression, {"__builtins__": {}}, names))
        except Exception as error:
            raise AreaError(f"cannot evaluate {text}: {error}") from None
    match = NUMBER.match(text)
    if not match:
        raise AreaError(f"not a number: {text}")
    unit = match.group(2).lower()
    return float(match.group(1)) * (1e6 if unit == "meg" else SCALE[unit])


def assignments(fields):
    pairs = {}
    for field in fields:
        if "=" in field:
            name, text = field.split("=", 1)
            pairs[name.lower()] = text
    return pairs


def read_subcircuits(lines):
    circuits, current = {}, None
    for line in lines:
        fields = re.sub(r"\s*=\s*", "=", line).split()
        head = fields[0].lower()
        if head == ".subckt":
            current = {"defaults": assignments(fields[2:]), "params": [], "body": []}
            circuits[fields[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head == ".param":
            current["params"] += list(assignments(fields[1:]).items())
        elif current is not None and head.startswith("x"):
            current["body"].append(fields)
    return circuits


def devices(circuits, name, overrides=None, scope=None):
    """(kind, w, l, ng) of every MOS under subcircuit name, one entry each."""
    circuit = circuits[name]
    local = {}
    for key, text in circuit["defaults"].items():
        local[key] = value((overrides or {}).get(key, text), scope or {})
    for key, text in circuit["params"]:
        local[key] = value(text, local)
    found = []
    for fields in circuit["body"]:
        positional = [field for field in fields if "=" not in field]
        model = positional[-1].lower()
        given = assignments(fields)
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            width = value(given["w"], local)
            length = value(given["l"], local)
            fingers = int(round(value(given.get("ng", "1"), local)))
            found.append((model[8], width, length, fingers))
        elif model in circuits:
            found += devices(circuits, model, given, local)
        else:
            raise AreaError(f"{name}: {fields[0]} is neither a kit MOS nor a subcircuit")
    return found


# =============================================================================
# PCell boxes
# =============================================================================

def mos_box(layout, cache, kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in cache:
        cell = layout.create_cell(f"{kind}mosHV", "SG13_dev", {
            "w": f"{width * 1e6:.3f}u", "l": f"{length * 1e6:.3f}u", "ng": str(fingers)})
        if cell is None:
            raise AreaError(f"the kit has no {kind}mosHV PCell")
        box = cell.dbbox()
        cache[key] = box.width() * box.height()
    return cache[key]


def drawn_core(path):
    """Core area, capacitor array box and the boxes of its MOS instances."""
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    core = top.dbbox().width() * top.dbbox().height()
    array = pya.DBox()
    mos = 0.0
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        placement = iterator.trans() * iterator.inst_trans()
        box = cell.bbox().transformed(placement).to_dtype(layout.dbu)
        if MOS_CELL.match(cell.name):
            mos += box.width() * box.height()
            iterator.skip_inst_children = True
        elif CAP_CELL.match(cell.name):
            array += box
        iterator.next()
    if mos == 0.0 or array.empty():
        raise AreaError(f"{path}: no MOS or cap_cmim PCells found")
    return core, array.width() * array.height(), mos


def main():
    gds = Path(globals().get("gds", "build/gds/holdwell_core.gds"))
    if not gds.is_file():
        raise AreaError(f"no drawn core at {gds}; run make layout first")
    core, array, core_mos = drawn_core(gds)
    factor = (core - array) / core_mos

    lines = []
    for block, file in BLOCKS.items():
        lines += logical_lines((ROOT / file).resolve())
    circuits = read_subcircuits(lines)

    layout = pya.Layout()
    cache = {}
    total = 0.0
    print(f"core_area_um2 = {core:.0f}")
    print(f"core_array_um2 = {array:.0f}")
    print(f"core_mos_boxes_um2 = {core_mos:.0f}")
    print(f"wiring_factor = {factor:.2f}")
    for block in BLOCKS:
        found = devices(circuits, block)
        boxes = sum(mos_box(layout, cache, *device) for device in found)
        total += boxes * factor
        print(f"{block}: devices = {len(found)}, mos_boxes_um2 = {boxes:.0f}, "
              f"estimate_um2 = {boxes * factor:.0f}")
    print(f"rest_estimate_um2 = {total:.0f}")
    print(f"whole_estimate_um2 = {core + total:.0f}")


try:
    main()
except (AreaError, OSError, KeyError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
