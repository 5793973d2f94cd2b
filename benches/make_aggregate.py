#!/usr/bin/env python3
"""Write the aggregate columns of the whole-circuit benches: subcircuit copies, every device N times as wide.

The source is a schematic or the flat extracted netlist of a drawn cell, whose wiring comes as C elements.
Two copies are written: the other 255 columns on one ramp node, and the 254 columns beside the near and the
far column with the ramp split into groups along the ramp line."""

import argparse
import re
import sys

SCALE = 255

# The 254 columns between the near and the far one, in eight groups along the ramp line. Only
# capacitors touch the ramp in the top cell, so each group carries its share of them on a pin of its
# own while the transistors stay one copy.
LINE_SCALE = 254
LINE_NET = "ramp"
LINE_GROUPS = (32, 32, 32, 32, 32, 32, 31, 31)
CAPACITOR_MODELS = {"cap_cmim", "cparasitic"}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


class AggregateError(RuntimeError):
    pass


def logical_lines(text):
    """Source lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AggregateError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Dict of subcircuit name to (header fields, body lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise AggregateError(f"nested .subckt {fields[1]}")
            current = (fields[1], fields, [])
        elif keyword == ".ends":
            if current is None:
                raise AggregateError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise AggregateError(f".subckt {current[0]} has no .ends")
    return found


def scale_value(text, factor):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise AggregateError(f"can't scale the value {text!r}")
    return f"{float(match.group(1)) * factor:.6g}{match.group(2)}"


def scale_capacitor(fields, line, scale):
    """An extracted wiring capacitor, C name node node value."""
    if len(fields) != 4 or any("=" in field for field in fields):
        raise AggregateError(f"can't read the capacitor {line!r}")
    return " ".join(fields[:3] + [scale_value(fields[3], scale)])


def scale_instance(line, own_names, scale=SCALE):
    """One instance line of the aggregate: kit devices scaled, own cells renamed."""
    fields = line.split()
    if fields[0].upper().startswith("C"):
        return scale_capacitor(fields, line, scale)
    if not fields[0].upper().startswith("X"):
        raise AggregateError(f"only subcircuit instances and capacitors are expected: {line!r}")
    params = [field for field in fields[1:] if "=" in field]
    nodes_and_model = [field for field in fields[1:] if "=" not in field]
    model = nodes_and_model[-1]
    nodes = nodes_and_model[:-1]

    if model in own_names:
        return " ".join([fields[0]] + nodes + [model + f"_x{scale}"] + params)

    values = dict(param.split("=", 1) for param in params)
    if model in MOS:
        multiple = float(values.pop("m", "1")) * scale
        values["m"] = f"{multiple:g}"
        values["mm_ok"] = "0"
    elif model == "cap_cmim":
        values["w"] = scale_value(values.get("w", "7u"), scale)
        values["mm_ok"] = "0"
    elif model == "cparasitic":
        values["c"] = scale_value(values["c"], scale)
    else:
        raise AggregateError(f"no rule to widen {model} in {line!r}")
    return " ".join([fields[0]] + nodes + [model] + [f"{key}={value}" for key, value in values.items()])


def instance_nodes(line, own_names):
    """Nodes of an instance line, and whether it is a capacitor."""
    fields = line.split()
    if fields[0].upper().startswith("C"):
        return fields[1:3], True
    named = [field for field in fields[1:] if "=" not in field]
    return named[:-1], named[-1] in CAPACITOR_MODELS and named[-1] not in own_names


def split_line(body, net, groups, own_names):
    """The top cell's lines with every capacitor on net repeated once a group, on pins net_1, net_2, ..."""
    out = []
    for line in body:
        nodes, capacitor = instance_nodes(line, own_names)
        if net not in nodes:
            out.append(scale_instance(line, own_names, sum(groups)))
            continue
        if not capacitor:
            raise AggregateError(f"{net} reaches more than capacitors, so it can't be split: {line!r}")
        for index, count in enumerate(groups, start=1):
            fields = scale_instance(line, own_names, count).split()
            fields[0] = f"{fields[0]}_{index}"
            fields = [f"{net}_{index}" if field == net else field for field in fields]
            out.append(" ".join(fields))
    return out


def aggregate(texts, top, scale=SCALE, split=None):
    """The aggregate of top, every device scale times as wide.

    split = (net, group sizes) spreads the top cell's capacitors on net over one pin a group; the
    sizes then add up to the scale.
    """
    if split is not None and sum(split[1]) != scale:
        raise AggregateError(f"groups of {list(split[1])} columns do not add up to {scale}")
    cells = {}
    for text in texts:
        cells.update(subcircuits(text))
    if top not in cells:
        raise AggregateError(f"no subcircuit {top}")

    needed = []

    def visit(name):
        if name in needed:
            return
        for line in cells[name][1]:
            fields = [field for field in line.split() if "=" not in field]
            if fields[-1] in cells:
                visit(fields[-1])
        needed.append(name)

    visit(top)
    out = [f"* generated by benches/make_aggregate.py: {top} with every device {scale} times as wide, mm_ok=0"]
    for name in needed:
        header, body = cells[name]
        params = [field for field in header[2:] if "=" in field]
        if params:
            raise AggregateError(f"{name} has parameters, which the aggregate does not scale")
        pins = header[2:]
        if name == top and split is not None:
            net, groups = split
            if net not in pins:
                raise AggregateError(f"{top} has no pin {net} to split")
            at = pins.index(net)
            pins = pins[:at] + [f"{net}_{index}" for index in range(1, len(groups) + 1)] + pins[at + 1:]
            lines = split_line(body, net, groups, cells)
        else:
            lines = [scale_instance(line, cells, scale) for line in body]
        out.append(" ".join([".subckt", f"{name}_x{scale}"] + pins))
        out.extend(lines)
        out.append(f".ends {name}_x{scale}")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args(argv)
    texts = []
    for path in args.sources:
        with open(path) as handle:
            texts.append(handle.read())
    try:
        result = aggregate(texts, args.top) + "\n" + aggregate(texts, args.top, LINE_SCALE, (LINE_NET, LINE_GROUPS))
    except AggregateError as error:
        print(f"make_aggregate: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
