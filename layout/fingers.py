"""Extracted core with its parallel fingers as one device each.

Magic extracts every gate stripe of a multi-finger device as a device of its
own, which more than doubles the core's devices in the channel's simulations.
Fingers with the same model, length, gate, body and pair of source and drain
nets are put back together with nf, their widths, areas and perimeters summed
on the nets they belong to. Capacitors and every other line pass unchanged.

    python3 layout/fingers.py EXTRACTED MERGED
"""

import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)$")
SIDE = {"ad": "pd", "as": "ps"}


class NetlistError(Exception):
    pass


def parameters(text, line):
    values = {}
    for token in text.split():
        match = PARAMETER.match(token)
        if not match:
            raise NetlistError(f"unreadable parameter {token!r} in: {line}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise NetlistError(f"parameter {token!r} is not a number in: {line}") from None
    if "w" not in values or "l" not in values:
        raise NetlistError(f"device without w and l: {line}")
    return values


def merge(lines):
    groups, order, out, at = {}, [], [], None
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest, line)
        extra = tuple(sorted((key, value) for key, value in values.items()
                             if key not in ("w", "ad", "as", "pd", "ps", "nf")))
        key = (model.lower(), gate, body, frozenset((drain, source)), extra)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body,
                           "model": model, "extra": extra, "w": 0.0, "fingers": 0, "area": {}, "perimeter": {}}
            order.append(key)
            if at is None:
                at = len(out)
        group = groups[key]
        group["w"] += values["w"]
        group["fingers"] += int(values.get("nf", 1))
        for area, perimeter in SIDE.items():
            net = drain if area == "ad" else source
            group["area"][net] = group["area"].get(net, 0.0) + values.get(area, 0.0)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + values.get(perimeter, 0.0)

    merged = []
    for key in order:
        group = groups[key]
        drain, source = group["drain"], group["source"]
        if drain == source:
            sides = {"ad": group["area"][drain] / 2, "as": group["area"][drain] / 2,
                     "pd": group["perimeter"][drain] / 2, "ps": group["perimeter"][drain] / 2}
        else:
            sides = {"ad": group["area"][drain], "as": group["area"][source],
                     "pd": group["perimeter"][drain], "ps": group["perimeter"][source]}
        words = [group["name"], drain, group["gate"], source, group["body"], group["model"]]
        words += [f"{name}={value:.6g}" for name, value in sides.items()]
        words += [f"w={group['w']:.6g}"] + [f"{name}={value:.6g}" for name, value in group["extra"]]
        words.append(f"nf={group['fingers']}")
        merged.append(" ".join(words))
    if at is None:
        raise NetlistError("the netlist holds no device")
    return out[:at] + merged + out[at:]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 layout/fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text = handle.read()
        lines = merge(text.replace("\n+", " ").splitlines())
    except (OSError, NetlistError) as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
