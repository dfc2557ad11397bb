#!/usr/bin/env python3
"""Merge the finger instances of Magic's flat netlist into one multi-finger MOS each."""
import argparse
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def value_of(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def spice_number(value):
    """Shortest form with an engineering suffix (300u, 57p)."""
    if value == 0:
        return "0"
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9999999:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def logical_lines(text):
    """Lines with SPICE continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line.rstrip()])
    return lines


class Finger:
    def __init__(self, number, line):
        where = f"line {number}"
        tokens = line.split()
        if len(tokens) < 7 or "=" in "".join(tokens[:6]):
            raise NetlistError(f"{where}: a MOS instance needs four nets, a model and its sizes: {line!r}")
        self.name = tokens[0]
        self.drain, self.gate, self.source, self.bulk = tokens[1:5]
        self.model = tokens[5]
        self.order = []
        self.params = {}
        for token in tokens[6:]:
            key, sign, text = token.partition("=")
            if not sign or not key or not text:
                raise NetlistError(f"{where}: {token!r} is not name=value")
            key = key.lower()
            if key in self.params:
                raise NetlistError(f"{where}: {key} given twice")
            self.order.append(key)
            self.params[key] = text
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{where}: no {key}")
        self.sizes = {key: value_of(self.params[key], where) for key in SUMMED + ("l", "ng", "m") if key in self.params}
        if self.sizes.get("m", 1) != 1:
            raise NetlistError(f"{where}: m={self.params['m']} is not a single instance")

    def key(self):
        """Instances with equal keys are fingers of one drawn device."""
        others = tuple(sorted((key, value) for key, value in self.params.items()
                              if key not in SUMMED + ("l", "ng")))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)),
                round(self.sizes["l"] * 1e12), others)


def merge(fingers):
    """One instance for a group of parallel fingers, oriented as the first."""
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    count = 0
    for finger in fingers:
        swapped = finger.drain != first.drain
        for key in SUMMED:
            own = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            totals[key] += finger.sizes.get(own, 0.0)
        count += int(round(finger.sizes.get("ng", 1)))
    params = dict(first.params)
    for key in SUMMED:
        if key in params or totals[key]:
            params[key] = spice_number(totals[key])
    params["ng"] = str(count)
    order = first.order + [key for key in params if key not in first.order]
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join(words + [f"{key}={params[key]}" for key in order])


def merge_netlist(text):
    """The netlist with every group of fingers replaced by one instance where its first finger stood."""
    output = []
    groups = {}
    for number, line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and len(tokens) > 5 and MOS.match(tokens[5]):
            finger = Finger(number, line)
            group = groups.setdefault(finger.key(), [])
            if not group:
                output.append(group)
            group.append(finger)
        elif tokens and tokens[0][0] in "Xx" and any(MOS.match(token) for token in tokens[1:]):
            raise NetlistError(f"line {number}: a MOS instance needs four nets, a model and its sizes: {line!r}")
        else:
            output.append(line)
    if not groups:
        raise NetlistError("no MOS instance found")
    lines = [merge(item) if isinstance(item, list) else item for item in output]
    return "\n".join(lines) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's flat netlist (signoff extract)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, fingers, devices = merge_netlist(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = f"* {args.netlist} with its MOS fingers merged by scripts/merge_fingers.py\n"
    with open(args.output, "w") as handle:
        handle.write(header + merged)
    print(f"{fingers} MOS instances merged into {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
