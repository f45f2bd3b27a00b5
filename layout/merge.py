#!/usr/bin/env python3
"""Merges the parallel devices and capacitors of a flat extracted netlist into one line each."""

import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def statements(lines):
    """Lines with their continuations joined, blank lines and comments dropped"""
    joined = []
    for count, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"line {count}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((count, text))
    return joined


def device(count, tokens):
    """(key, multiplicity, junctions) of a MOS line 'X d g s b model k=v ...', drain and source in order"""
    if len(tokens) < 6 or "=" in "".join(tokens[1:6]):
        raise NetlistError(f"line {count}: a device needs four nodes and a model")
    drain, gate, source, body, model = tokens[1:6]
    params = {}
    for token in tokens[6:]:
        name, _, text = token.partition("=")
        if not name or not text:
            raise NetlistError(f"line {count}: {token!r} is not a parameter")
        params[name.lower()] = text
    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"line {count}: no {name}")
    copies = number(params.pop("m", "1"))
    if copies != round(copies) or copies < 1:
        raise NetlistError(f"line {count}: m={copies:g} is not a whole count")
    junctions = {name: number(params.pop(name, "0")) for name in JUNCTIONS}
    if source < drain:
        drain, source = source, drain
        junctions = {SWAPPED[name]: size for name, size in junctions.items()}
    sizes = tuple(sorted((name, round(number(text), 9)) for name, text in params.items()))
    return (model, drain, gate, source, body, sizes), int(round(copies)), junctions


def merge(lines):
    """Returns the netlist text with parallel devices as one line with m, and capacitors summed"""
    header, devices, capacitors, others, ends = None, {}, {}, [], None
    for count, text in statements(lines):
        tokens = text.split()
        kind = tokens[0][0].upper()
        if tokens[0].lower() == ".subckt":
            header = text
        elif tokens[0].lower() == ".ends":
            ends = text
        elif kind == "X":
            key, copies, junctions = device(count, tokens)
            total = devices.setdefault(key, {"m": 0, **{name: 0.0 for name in JUNCTIONS}})
            total["m"] += copies
            for name in JUNCTIONS:
                total[name] += copies * junctions[name]
        elif kind == "C":
            if len(tokens) != 4:
                raise NetlistError(f"line {count}: a capacitor needs two nodes and a value")
            first, second = sorted(tokens[1:3])
            if first != second:
                capacitors[first, second] = capacitors.get((first, second), 0.0) + number(tokens[3])
        elif kind == "R":
            others.append(text)
        else:
            raise NetlistError(f"line {count}: {tokens[0]!r} is neither a MOS, a capacitor nor a resistor")
    if header is None or ends is None:
        raise NetlistError("no .subckt and .ends around the netlist")

    out = [header]
    for index, (key, total) in enumerate(sorted(devices.items())):
        model, drain, gate, source, body, sizes = key
        copies = total["m"]
        words = [f"X{index}", drain, gate, source, body, model]
        words += [f"{name}={size:.9g}" for name, size in sizes]
        words += [f"{name}={total[name] / copies:.6g}" for name in JUNCTIONS]
        if copies > 1:
            words.append(f"m={copies}")
        out.append(" ".join(words))
    for index, ((first, second), farads) in enumerate(sorted(capacitors.items())):
        out.append(f"C{index} {first} {second} {farads:.6g}")
    out += others
    out.append(ends)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge: {args.source}: {error}")
    name = text.split()[1]
    with open(args.target, "w") as handle:
        handle.write(f"* {name}, extracted by Magic; generated by layout/merge.py, parallel devices merged\n")
        handle.write(text)


if __name__ == "__main__":
    main()
