import re
from pathlib import Path

from thruvo import liberty, tables
from thruvo.errors import ThruvoError

# Prefixes of Liberty units, as shares of the SI unit
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

SENSES = {"negative_unate": True, "positive_unate": False}


def unit(text, base, what):
    """The SI value of a Liberty unit such as 1ns or 100ps, whose base letter is base."""
    found = re.fullmatch(rf"\s*(1|10|100)?\s*([fpnum]?){base}\s*", text or "")
    if not found:
        raise ThruvoError(f"{what} is {text!r}, not a unit of {base}")
    return int(found.group(1) or 1) * PREFIXES[found.group(2)]


def units(library):
    """Time, capacitance, leakage and energy units of a parsed library, in s, F, W and J."""
    time = unit(library.attribute("time_unit"), "s", "time_unit")
    voltage = unit(library.attribute("voltage_unit"), "V", "voltage_unit")
    leakage = unit(library.attribute("leakage_power_unit"), "W", "leakage_power_unit")
    if "capacitive_load_unit" not in library.complex:
        raise ThruvoError("the library has no capacitive_load_unit")
    parts = library.complex["capacitive_load_unit"]
    if len(parts) != 2:
        raise ThruvoError(f"capacitive_load_unit is {parts}, not a number and a unit")
    capacitance = number(parts[0], "capacitive_load_unit") * unit(parts[1].lower(), "f", "capacitive_load_unit")

    # internal power tables hold energy, in voltage times capacitance units
    return {"time": time, "capacitance": capacitance, "leakage": leakage, "energy": voltage * capacitance}


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ThruvoError(f"{what} is {text!r}, not a number") from None


def power_tables(library, cell, pin, related):
    """rise_power and fall_power of the output pin's internal power for the related input."""
    output = cell.one("pin", pin)
    groups = [group for group in output.find("internal_power") if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise ThruvoError(f"{cell.names[0]} has {len(groups)} internal_power groups from {related} to {pin}, not 1")
    found = {}
    for kind in ("rise_power", "fall_power"):
        group = groups[0].one(kind)
        tables.check_template(library, group, "power_lut_template", tables.POWER_VARIABLES)
        found[kind] = tables.from_group(group, f"{cell.names[0]} {related} to {pin} {kind}")
    return found


def single_arc(cell, where):
    """Input pin, output pin and whether the arc between them inverts."""
    pins = {}
    for pin in cell.find("pin"):
        pins.setdefault(pin.attributes.get("direction"), []).append(pin.names[0])
    inputs, outputs = pins.get("input", []), pins.get("output", [])
    if len(inputs) != 1 or len(outputs) != 1:
        raise ThruvoError(f"{cell.names[0]} in {where} has {len(inputs)} inputs and {len(outputs)} outputs, "
                          "not one of each")
    (pin,), (output,) = inputs, outputs
    arcs = [arc for arc in cell.one("pin", output).find("timing") if arc.attributes.get("related_pin") == pin]
    if len(arcs) != 1:
        raise ThruvoError(f"{cell.names[0]} has {len(arcs)} arcs from {pin} to {output}, not 1")
    sense = arcs[0].attribute("timing_sense")
    if sense not in SENSES:
        raise ThruvoError(f"{cell.names[0]} {pin} to {output} is {sense}, neither inverting nor non-inverting")
    return pin, output, SENSES[sense]


def figures(lib_path, cell, lef=None):
    """Datasheet figures of a single-input cell from one Liberty file, by name, in the units of the name."""
    where = Path(lib_path)
    library = liberty.read(where)
    found = library.find("cell", cell)
    if len(found) != 1:
        raise ThruvoError(f"{where} has {len(found)} cells named {cell}, not 1")
    group = found[0]
    scale = units(library)
    pin, output, inverting = single_arc(group, where)

    # area
    if lef:
        if not Path(lef).is_file():
            raise ThruvoError(f"{lef} not found")
        area = liberty.area(lef, cell)
    else:
        area = number(group.attribute("area"), f"{cell} area")

    # FO4 point, loaded by four of its own inputs
    capacitance = number(group.one("pin", pin).attribute("capacitance"), f"{cell} {pin} capacitance")
    delays = tables.arc_tables(library, group, output, pin)
    point = tables.fo4(delays["cell_rise"], delays["cell_fall"], delays["rise_transition"],
                       delays["fall_transition"], capacitance, inverting=inverting)

    # energy of one output rise and one output fall at the FO4 slews
    powers = power_tables(library, group, output, pin)
    into_rise, into_fall = point["fall_transition"], point["rise_transition"]
    if not inverting:
        into_rise, into_fall = into_fall, into_rise
    energy = powers["rise_power"].at(into_rise, point["load"]) + powers["fall_power"].at(into_fall, point["load"])

    leakage = number(group.attribute("cell_leakage_power"), f"{cell} cell_leakage_power")
    ps = scale["time"] / 1e-12
    ff = scale["capacitance"] / 1e-15
    return {
        "area_um2": area,
        "input_capacitance_ff": capacitance * ff,
        "fo4_load_ff": point["load"] * ff,
        "fo4_rise_delay_ps": point["rise_delay"] * ps,
        "fo4_fall_delay_ps": point["fall_delay"] * ps,
        "fo4_delay_ps": (point["rise_delay"] + point["fall_delay"]) / 2 * ps,
        "fo4_rise_transition_ps": point["rise_transition"] * ps,
        "fo4_fall_transition_ps": point["fall_transition"] * ps,
        "leakage_pw": leakage * scale["leakage"] / 1e-12,
        "energy_fj": energy * scale["energy"] / 1e-15,
    }


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
