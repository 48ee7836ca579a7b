import re
import sys
from decimal import Decimal, InvalidOperation

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
# signoff ties each floating net to ground through 1e15 Ohm. Magic finds one under the Kelvin
# resistor of pass_sense.
FLOAT = re.compile(r"rfloat\d+\s+\S+\s+0\s+1e15", re.I)

# Kit devices that the schematic lists one by one, with their terminal count and parameters.
PASSIVES = {"cap_cmim": (2, {"w", "l"}), "rsil": (3, {"w", "l", "b", "m"}), "rppd": (3, {"w", "l", "b", "m"}),
            "rhigh": (3, {"w", "l", "b", "m"})}
JUNCTIONS = ["ad", "pd", "as", "ps"]
FINGER = ["w", "l", "ng", "pre_layout"]
SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3}
UNITS = {"ad": "p", "as": "p", "pd": "u", "ps": "u", "w": "u", "l": "u"}
WRITTEN = JUNCTIONS + ["w", "l", "ng", "m", "pre_layout"]
DIGITS = Decimal("0.000001")


class NetlistError(Exception):
    pass


def parse_value(text):
    exponent = SUFFIXES.get(text[-1:].lower())
    try:
        if exponent is None:
            return Decimal(text)
        return Decimal(text[:-1]).scaleb(exponent)
    except InvalidOperation:
        raise NetlistError(f"bad value {text!r}") from None


def format_value(name, value):
    unit = UNITS.get(name)
    if unit is None:
        return f"{value.normalize():f}"
    scaled = value.scaleb(-SUFFIXES[unit]).quantize(DIGITS).normalize()
    return f"{scaled:f}{unit}"


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or fields[5].lower() not in MODELS:
        raise NetlistError(f"not a known MOS device: {line}")
    drain, gate, source, bulk, model = fields[1:6]
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or key in parameters or key not in JUNCTIONS + FINGER + ["m"]:
            raise NetlistError(f"unexpected parameter {field!r}: {line}")
        parameters[key] = parse_value(text)
    parameters.setdefault("ng", Decimal(1))
    parameters.setdefault("m", Decimal(1))
    missing = set(JUNCTIONS + FINGER) - set(parameters)
    if missing:
        raise NetlistError(f"missing {', '.join(sorted(missing))}: {line}")
    # Magic turns every other finger round. Name order picks one orientation for the set.
    if drain > source:
        drain, source = source, drain
        parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
        parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
    key = (model.lower(), drain, gate, source, bulk) + tuple(parameters[name] for name in FINGER)
    totals = {name: parameters[name] * parameters["m"] for name in JUNCTIONS}
    totals["m"] = parameters["m"]
    return key, totals


def passive_model(line):
    """The kit MIM or resistor that a line instantiates, or None."""
    fields = line.split()
    for model, (terminals, _) in PASSIVES.items():
        if len(fields) > terminals + 1 and fields[terminals + 1].lower() == model:
            return model
    return None


def check_passive(line, model):
    """Its terminals, then its parameters, each given once and each of the kit's."""
    terminals, known = PASSIVES[model]
    fields = line.split()
    parameters = {}
    for field in fields[terminals + 2:]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or key in parameters or key not in known:
            raise NetlistError(f"unexpected parameter {field!r}: {line}")
        parameters[key] = parse_value(text)
    if not {"w", "l"} <= set(parameters):
        raise NetlistError(f"missing w or l: {line}")


def device_lines(sets, first_number, taken, unit_fingers=None):
    """One instance a set, or with unit_fingers one instance of that many fingers for each unit."""
    lines = []
    number = first_number
    for key in sorted(sets):
        model, drain, gate, source, bulk = key[:5]
        totals = sets[key]
        values = {name: totals[name] / totals["m"] for name in JUNCTIONS}
        values.update(zip(FINGER, key[5:]))
        copies = totals["m"]
        if unit_fingers is None:
            units, values["m"] = 1, copies
        elif copies % unit_fingers:
            raise NetlistError(f"{copies} fingers from {drain} to {source} are no whole number of {unit_fingers}-finger units")
        else:
            units, values["m"] = int(copies / unit_fingers), Decimal(unit_fingers)
        for _ in range(units):
            while f"x{number}" in taken:
                number += 1
            fields = [f"X{number}", drain, gate, source, bulk, model]
            fields += [f"{name}={format_value(name, values[name])}" for name in WRITTEN]
            lines.append(" ".join(fields))
            number += 1
    return lines, number


def logical_lines(text):
    # A '+' line continues the one before it.
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1][0].append(line[1:])
            lines[-1][1].append(line)
        else:
            lines.append(([line], [line]))
    return [(" ".join(parts), raw) for parts, raw in lines]


# Fingers with the same drain, gate, source, bulk, model, w, l, ng and pre_layout become one
# instance with m copies of the finger, whose junction areas and perimeters are the fingers'
# mean. A device with all four terminals on one net is a shorted dummy and is dropped, since it
# carries no current and no charge. Comments, dot lines, capacitors, signoff's ties of floating
# nets and the kit's MIM units and resistors are copied unchanged, since the schematic lists each of those as its own device.
# Anything else stops the script.
#
# The set is not one device of summed w and ng: the kit's PSP card puts rgo = 35 Ohm into the
# gate of every instance whatever its ng. One such device put 37 Ohm in series with the 62 pF
# pass gate and read the loop's gain margin up to 2.8 dB above Magic's netlist. An instance
# with m copies divides the gate resistance by m, as Magic's separate fingers do.
#
# The kit draws delvto and factuo once per instance with a sigma of A/sqrt(m*w*l), which the
# merged instance keeps, and dl and dw once per instance with a fixed sigma of 3 nm that does not
# shrink with area. Magic's netlist has an instance for each finger, so it averages as many length
# and width draws as the device has fingers and understates the spread of a device that the
# schematic draws once: the EA's input pair offset fell from about 0.45 to 0.16 mV. Each set of the
# EA is one schematic device, so its merged netlist draws once a device, as the schematic does.
# With unit_fingers each set is written as one instance a drawn unit instead, so that the pass
# array keeps the schematic's 80 and 4 instances and the same number of draws.
def merge(text, unit_fingers=None):
    output = []
    sets = None
    count = 0
    taken = set()
    for line, raw in logical_lines(text):
        head = line.lstrip()[:1].lower()
        if head == "x" and passive_model(line):
            check_passive(line, passive_model(line))
            taken.add(line.split()[0].lower())
            output.extend(raw)
        elif head == "x":
            key, totals = parse_device(line)
            drain, gate, source, bulk = key[1:5]
            if drain == gate == source == bulk:
                continue
            if sets is None:
                sets = {}
                output.append(sets)
            if key in sets:
                for name in totals:
                    sets[key][name] += totals[name]
            else:
                sets[key] = totals
        elif head in ("", "*", ".", "c") or FLOAT.fullmatch(line.strip()):
            if line.lstrip().lower().startswith(".ends"):
                sets = None
            output.extend(raw)
        else:
            raise NetlistError(f"unexpected line: {line}")
    lines = []
    for item in output:
        if isinstance(item, dict):
            written, count = device_lines(item, count, taken, unit_fingers)
            lines += written
        else:
            lines.append(item)
    return "\n".join(lines) + "\n"


def main():
    arguments = sys.argv[1:]
    unit_fingers = None
    if arguments[:1] == ["--unit-fingers"] and len(arguments) == 4 and arguments[1].isdigit():
        unit_fingers, arguments = int(arguments[1]), arguments[2:]
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py [--unit-fingers N] EXTRACTED.spice MERGED.spice")
    try:
        with open(arguments[0]) as source:
            text = source.read()
        merged = merge(text, unit_fingers)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {arguments[0]}: {error}")
    with open(arguments[1], "w") as target:
        target.write(merged)


if __name__ == "__main__":
    main()
