"""Merges the parallel fingers of an extracted netlist into one device each.

    python3 scripts/merge_fingers.py EXTRACTED.spice > MERGED.spice

Magic extracts every finger as its own transistor, which makes the filter's runs several times
slower. Fingers that share gate, body, model and length and whose drain and source join the same
two nets are one device: their widths, junction areas and perimeters add, and nf counts them.
Every other line, the capacitors among them, passes through unchanged.
"""

import re
import sys

SUMMED = ("w", "ad", "as", "pd", "ps")


def logical_lines(text):
    """Joins continuation lines onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Name, the four nets, the model and the parameters of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or "fet" not in fields[5]:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            return None
        key, value = field.split("=", 1)
        params[key.lower()] = value
    if any(key not in params for key in ("w", "l")):
        return None
    return fields[0], fields[1:5], fields[5], params


def number(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(text):
    groups, order, others = {}, [], []
    for line in logical_lines(text):
        device = parse_device(line)
        if device is None:
            others.append(line)
            continue
        name, (drain, gate, source, body), model, params = device
        key = (model, params["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, body], "model": model,
                           "params": {k: v for k, v in params.items()}, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            others.append(key)
        group = groups[key]
        swapped = drain != group["nets"][0]
        for field in SUMMED:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if swapped else field
            group["sums"][field] += number(params.get(side, "0"))
        group["count"] += 1

    out = []
    for item in others:
        if isinstance(item, tuple):
            group = groups[item]
            params = dict(group["params"])
            for field in SUMMED:
                if field in params or field == "w":
                    params[field] = f"{group['sums'][field]:.6g}"
            params["nf"] = str(group["count"])
            text = " ".join(f"{key}={value}" for key, value in params.items())
            out.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {text}")
        else:
            out.append(item)
    return "\n".join(out) + "\n", len(order)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    text = open(argv[0]).read()
    if ".subckt" not in text.lower():
        print(f"{argv[0]} holds no subcircuit", file=sys.stderr)
        return 1
    merged, devices = merge(text)
    if devices == 0:
        print(f"{argv[0]} holds no transistor", file=sys.stderr)
        return 1
    sys.stdout.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
