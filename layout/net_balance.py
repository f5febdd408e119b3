#!/usr/bin/env python3
"""Differential net balance"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_NETLIST = Path("build/extracted/sar_comparator.spice")
DEFAULT_PAIRS = [("INP", "INN"), ("DP", "DN"), ("LP", "LN")]
DEFAULT_LIMIT_FF = 0.3
DEFAULT_CLOCKS = ["CLKC", "CLKB", "CLKI"]
DEFAULT_CLOCK_LIMIT_FF = 0.005

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    """A netlist that cannot be read as a whole."""


@dataclass
class Net:
    capacitance: float = 0.0
    junction_area: float = 0.0
    junction_perimeter: float = 0.0
    elements: int = 0


@dataclass
class Netlist:
    nets: dict = field(default_factory=dict)
    couplings: dict = field(default_factory=dict)

    def net(self, name):
        return self.nets.setdefault(name.lower(), Net())


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blanks dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse(text):
    """Capacitance and junction sums of every net in a flat netlist."""
    netlist = Netlist()
    elements = 0
    for number, line in logical_lines(text):
        tokens = line.split()
        kind = tokens[0][0].upper()
        try:
            if tokens[0].lower() in (".subckt", ".ends", ".end"):
                continue
            if kind == "C":
                add_capacitor(netlist, tokens)
            elif kind in "XM":
                add_device(netlist, tokens)
            elif kind == "R":
                if len(tokens) < 4:
                    raise ValueError("a resistor needs two nodes and a value")
                for node in tokens[1:3]:
                    netlist.net(node).elements += 1
            else:
                raise ValueError(f"unknown element or statement {tokens[0]}")
        except ValueError as error:
            raise NetlistError(f"line {number}: {error}: {line}") from None
        elements += 1
    if elements == 0:
        raise NetlistError("no elements")
    return netlist


def add_capacitor(netlist, tokens):
    """Count a capacitor on both its nets, once on a net that it shorts."""
    if len(tokens) < 4:
        raise ValueError("a capacitor needs two nodes and a value")
    farads = value(tokens[3])
    nodes = {tokens[1].lower(), tokens[2].lower()}
    for node in nodes:
        net = netlist.net(node)
        net.capacitance += farads
        net.elements += 1
    if len(nodes) == 2:
        key = frozenset(nodes)
        netlist.couplings[key] = netlist.couplings.get(key, 0.0) + farads


def add_device(netlist, tokens):
    """Add a MOS's junction areas and perimeters to its drain and source nets."""
    nodes = [token for token in tokens[1:] if "=" not in token]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, text = token.split("=", 1)
            parameters[key.lower()] = value(text)
    for node in nodes[:-1]:
        netlist.net(node).elements += 1
    if not {"ad", "as"} & parameters.keys():
        return
    if len(nodes) != 5:
        raise ValueError("a MOS needs drain, gate, source, bulk and a model")
    drain, source = netlist.net(nodes[0]), netlist.net(nodes[2])
    drain.junction_area += parameters.get("ad", 0.0)
    drain.junction_perimeter += parameters.get("pd", 0.0)
    source.junction_area += parameters.get("as", 0.0)
    source.junction_perimeter += parameters.get("ps", 0.0)


def balance(netlist, pairs, limit_ff, clocks=(), clock_limit_ff=DEFAULT_CLOCK_LIMIT_FF):
    """Printed lines and the pairs over the limit; a missing net raises."""
    lines, failures = [], []
    for first, second in pairs:
        missing = [name for name in (first, second, *clocks) if name.lower() not in netlist.nets]
        if missing:
            raise NetlistError(f"net {', '.join(missing)} is not in the netlist")
        a, b = netlist.nets[first.lower()], netlist.nets[second.lower()]
        difference = (a.capacitance - b.capacitance) * 1e15
        pair = f"{first}/{second}"
        lines.append(f"{pair} capacitance {a.capacitance * 1e15:.3f} fF / {b.capacitance * 1e15:.3f} fF, "
                     f"difference {difference:+.3f} fF (limit {limit_ff:g})")
        lines.append(f"{pair} junction area {a.junction_area * 1e12:.4f} um2 / {b.junction_area * 1e12:.4f} um2, "
                     f"perimeter {a.junction_perimeter * 1e6:.3f} um / {b.junction_perimeter * 1e6:.3f} um")
        if abs(difference) > limit_ff:
            failures.append(f"{pair} differ by {abs(difference):.3f} fF")
        for clock in clocks:
            to_first = netlist.couplings.get(frozenset((clock.lower(), first.lower())), 0.0) * 1e15
            to_second = netlist.couplings.get(frozenset((clock.lower(), second.lower())), 0.0) * 1e15
            skew = to_first - to_second
            lines.append(f"{clock} to {pair} {to_first:.4f} fF / {to_second:.4f} fF, "
                         f"difference {skew:+.4f} fF (limit {clock_limit_ff:g})")
            if abs(skew) > clock_limit_ff:
                failures.append(f"{clock} couples to {pair} unequally by {abs(skew):.4f} fF")
    return lines, failures


def pair_argument(text):
    names = text.split(",")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"a pair is two net names joined by a comma, not {text}")
    return tuple(names)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Total capacitance and junctions of differential nets in an extracted netlist")
    parser.add_argument("netlist", nargs="?", type=Path, default=DEFAULT_NETLIST)
    parser.add_argument("--pair", action="append", type=pair_argument, help="two nets, such as DP,DN (default INP/INN, DP/DN, LP/LN)")
    parser.add_argument("--limit", type=float, default=DEFAULT_LIMIT_FF, help="largest capacitance difference in fF")
    parser.add_argument("--clock", action="append", help="a clock net whose coupling to both nets of a pair must agree (default CLKC, CLKB, CLKI)")
    parser.add_argument("--no-clocks", action="store_true", help="judge no clock coupling")
    parser.add_argument("--clock-limit", type=float, default=DEFAULT_CLOCK_LIMIT_FF, help="largest clock coupling difference in fF")
    options = parser.parse_args(arguments)

    print(f"net_balance: reading {options.netlist}")
    try:
        text = options.netlist.read_text()
        clocks = [] if options.no_clocks else options.clock or DEFAULT_CLOCKS
        lines, failures = balance(parse(text), options.pair or DEFAULT_PAIRS, options.limit, clocks, options.clock_limit)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"net_balance: error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    if failures:
        print(f"net_balance: {'; '.join(failures)}")
        return 1
    print(f"net_balance: every pair within {options.limit:g} fF, every clock coupling within {options.clock_limit:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
