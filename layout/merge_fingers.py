#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.netlist import NetlistError, logical_lines  # noqa: E402

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTION = ("ad", "pd", "as", "ps")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-zA-Z]*)")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Garbled(ValueError):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match or match[3].lower() not in SCALE:
        raise Garbled(f"{where}: '{text}' is not a number")
    return float(match[1] + (match[2] or "")) * SCALE[match[3].lower()]


@dataclass
class Element:
    line: str
    name: str
    nets: list
    model: str = ""
    values: dict = field(default_factory=dict)
    order: list = field(default_factory=list)


@dataclass
class Netlist:
    head: list
    subckt: str
    elements: list
    tail: str


def parse_element(line, where):
    words = line.split()
    name = words[0]
    kind = name[0].lower()
    if kind in "cr":
        if len(words) != 4:
            raise Garbled(f"{where}: {name} needs two nets and a value")
        return Element(line, name, words[1:3], values={kind: number(words[3], where)})
    if kind != "x":
        raise Garbled(f"{where}: {name} is no instance, capacitor or resistor")
    plain = [n for n, word in enumerate(words) if "=" not in word]
    if len(plain) < 3 or plain != list(range(len(plain))):
        raise Garbled(f"{where}: an instance needs nets and a model ahead of its parameters")
    element = Element(line, name, words[1:plain[-1]], words[plain[-1]])
    for word in words[len(plain):]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise Garbled(f"{where}: '{word}' is not a parameter")
        element.values[key.lower()] = number(value, where)
        element.order.append(key.lower())
    return element


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no such netlist")
    try:
        lines = logical_lines(path.read_text(), path, comments=True)
    except NetlistError as error:
        raise Garbled(str(error)) from None
    head, subckt, elements, tail = [], None, [], None
    for row, line in lines:
        where = f"{path}:{row}"
        word = line.split()[0].lower()
        if tail is not None:
            raise Garbled(f"{where}: text after .ends")
        if line.startswith("*"):
            (head if subckt is None else elements).append(line)
        elif word == ".subckt":
            if subckt is not None:
                raise Garbled(f"{where}: a second .subckt; the netlist must be flat")
            subckt = line
        elif word == ".ends":
            if subckt is None:
                raise Garbled(f"{where}: .ends without .subckt")
            tail = line
        elif subckt is None:
            raise Garbled(f"{where}: '{line}' ahead of .subckt")
        else:
            elements.append(parse_element(line, where))
    if subckt is None or tail is None:
        raise Garbled(f"{path}: no .subckt and .ends around the devices")
    if not any(isinstance(e, Element) and e.model for e in elements):
        raise Garbled(f"{path}: no device")
    return Netlist(head, subckt, elements, tail)


def is_mosfet(element):
    return isinstance(element, Element) and len(element.nets) == 4 and MOSFET.fullmatch(element.model)


def key(element):
    drain, gate, source, bulk = element.nets
    sizes = tuple(sorted((k, v) for k, v in element.values.items() if k not in JUNCTION + ("m", "mult")))
    return element.model, tuple(sorted((drain, source))), gate, bulk, sizes


def merge(elements):
    """Parallel MOSFET fingers as one instance with m, each in the place of its first finger."""
    groups, order = {}, []
    for element in elements:
        if is_mosfet(element):
            copies = element.values.get("m", 1.0)
            if element.values.get("mult", copies) != copies:
                raise Garbled(f"{element.name} has mult unlike its m, which a merge cannot keep")
            group = groups.setdefault(key(element), [])
            if not group:
                order.append(group)
            group.append(element)
        else:
            order.append(element)

    merged = []
    for item in order:
        if isinstance(item, list):
            merged.append(item[0].line if len(item) == 1 else combine(item))
        else:
            merged.append(item if isinstance(item, str) else item.line)
    return merged


def combine(fingers):
    """One line for fingers in parallel. Each finger's junctions are summed on their own net, then shared out per copy,
    because m multiplies ad, as, pd and ps as it multiplies the channel."""
    first = fingers[0]
    drain = first.nets[0]
    copies = sum(f.values.get("m", 1.0) for f in fingers)
    totals = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        count = finger.values.get("m", 1.0)
        same = finger.nets[0] == drain
        for near, far in (("ad", "as"), ("pd", "ps")):
            totals[near] += count * finger.values.get(near if same else far, 0.0)
            totals[far] += count * finger.values.get(far if same else near, 0.0)
    values = {k: v for k, v in first.values.items() if k not in ("m", "mult")}
    for name in JUNCTION:
        if any(name in f.values for f in fingers):
            values[name] = totals[name] / copies
    order = [k for k in first.order if k not in ("m", "mult")] + [k for k in JUNCTION if k in values and k not in first.order]
    words = [first.name, *first.nets, first.model] + [f"{k}={values[k]:.6g}" for k in order]
    count = f"{copies:.6g}"
    # mult keeps the kit's mismatch at one draw of the summed area, as the fingers would give together
    return " ".join(words + [f"m={count}", f"mult={count}"])


def nets_of(lines):
    nets = set()
    for line in lines:
        if line.startswith("*"):
            continue
        element = parse_element(line, "merged")
        nets.update(element.nets)
    return nets


def write(netlist, path):
    lines = merge(netlist.elements)
    before = nets_of([e if isinstance(e, str) else e.line for e in netlist.elements])
    if nets_of(lines) != before:
        raise Garbled("the merge lost a net")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = netlist.head + ["* parallel fingers merged into one instance each, with m and mult"]
    path.write_text("\n".join(text + [netlist.subckt] + lines + [netlist.tail]) + "\n")
    return lines


def summary(lines):
    devices = [parse_element(line, "merged") for line in lines if line[0] in "Xx"]
    capacitors = [parse_element(line, "merged") for line in lines if line[0] in "Cc"]
    return len(devices), len(capacitors), sum(c.values["c"] for c in capacitors)


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted flat netlist")
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        netlist = read(args.netlist)
        lines = write(netlist, args.out)
    except Garbled as error:
        sys.exit(f"merge_fingers: {error}")
    before = summary([e if isinstance(e, str) else e.line for e in netlist.elements])
    after = summary(lines)
    print(f"{args.netlist}: {before[0]} devices, {before[1]} capacitors, {before[2] * 1e15:.1f} fF")
    print(f"{args.out}: {after[0]} devices, {after[1]} capacitors, {after[2] * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
