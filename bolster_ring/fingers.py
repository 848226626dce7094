import argparse
import pathlib
import re

JUNCTIONS = ("ad", "as", "pd", "ps")


def _parameters(words, line_number):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"line {line_number}: '{word}' is not name=value")
        values[name.lower()] = value
    return values


def merged_fingers(netlist):
    # Parallel fingers of one size on the same nets become one kit device with m=, its junction
    # areas and perimeters the fingers' mean, so that every total stays as extracted.
    lines = netlist.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read; join them first")
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or "=" in words[5]:
            continue
        drain, gate, source, body, model = words[1:6]
        values = _parameters(words[6:], number)
        if "m" in values or "mult" in values:
            raise ValueError(f"line {number}: device already carries a multiplier")
        missing = [name for name in ("w", "l") + JUNCTIONS if name not in values]
        if missing:
            raise ValueError(f"line {number}: {words[0]} has no {', '.join(missing)}")
        key = (model, gate, body, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, body), "name": words[0], "count": 0,
                           "sums": dict.fromkeys(JUNCTIONS, 0.0), "first": number - 1}
            order.append(key)
        group = groups[key]
        swapped = drain != group["nets"][0]
        for name in JUNCTIONS:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            group["sums"][name] += float(values[own])
        group["count"] += 1
        lines[number - 1] = None

    for key in order:
        group = groups[key]
        model, _, _, _, w, l = key
        count = group["count"]
        sizes = " ".join(f"{name}={group['sums'][name] / count:.6g}" for name in JUNCTIONS)
        lines[group["first"]] = f"{group['name']} {' '.join(group['nets'])} {model} {sizes} w={w} l={l} m={count}"
    return "\n".join(line for line in lines if line is not None) + "\n"


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    text = pathlib.Path(args.netlist).read_text()
    if not re.search(r"^\.subckt ", text, flags=re.MULTILINE | re.IGNORECASE):
        parser.error(f"{args.netlist}: no subcircuit")
    pathlib.Path(args.output).write_text(merged_fingers(text))


if __name__ == "__main__":
    main()
