import argparse
import re
import sys
from collections import OrderedDict

FINGER = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(text):
    values = OrderedDict()
    for item in text.split():
        key, sep, value = item.partition("=")
        if not sep:
            raise ValueError(f"unreadable device parameter {item!r}")
        values[key.lower()] = value
    return values


def merge(lines):
    """One MOS line for each group of fingers in parallel: the same model, w and l on the same four nets (drain and
    source either way round). The group is written with m (the simulator's multiplier) and mult (the kit's mismatch
    scale) equal to its count, and each finger's junction the group's mean, so currents, charges and mismatch stay
    those of the fingers. Every other line is kept as it is."""
    groups, order, out = {}, [], []
    for line in lines:
        match = FINGER.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values or "mult" in values:
            raise ValueError(f"device {name} already has a multiplier")
        for key in ("w", "l", *JUNCTION):
            if key not in values:
                raise ValueError(f"device {name} lacks {key}")
        junction = {key: number(values[key]) for key in JUNCTION}
        if drain > source:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        key = (drain, gate, source, body, model.lower(), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, **{k: 0.0 for k in JUNCTION}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k in JUNCTION:
            group[k] += junction[k]
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, body, model, w, l = item
            count = group["count"]
            junction = " ".join(f"{k}={group[k] / count:.6g}" for k in JUNCTION)
            text.append(f"{group['name']} {drain} {gate} {source} {body} {model} {junction} w={w} l={l} m={count} mult={count}")
        else:
            text.append(item)
    return text, sum(g["count"] for g in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        text, fingers, devices = merge(lines)
    except (OSError, ValueError) as error:
        raise SystemExit(f"merge_devices: {error}") from None
    if fingers == 0:
        raise SystemExit(f"merge_devices: no MOS device in {args.netlist}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main()
