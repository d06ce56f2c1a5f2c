#!/usr/bin/env python3
"""Usage: bypass.py NETLIST CELL DRAIN:OUTPUT DRAIN:OUTPUT"""
import re
import sys

VALUE = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$')
SCALE = {'': 1.0, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'a': 1e-18}


class BypassError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise BypassError(f'capacitor value {text} is not a number')
    unit = match.group(2).lower()
    if unit not in SCALE:
        raise BypassError(f'capacitor value {text} has an unknown scale')
    return float(match.group(1)) * SCALE[unit]


def base(net):
    return net.split('__', 1)[0]


def subcircuit(text, cell):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == '.subckt' and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == '.ends':
            return lines
        if inside:
            lines.append(line)
    raise BypassError(f'the netlist has no complete subcircuit {cell}')


def couplings(lines):
    """Summed capacitance between every two base nets, keyed by the sorted pair."""
    table = {}
    nets = set()
    for line in lines:
        words = line.split()
        if words[0][0] in '*+':
            continue
        if words[0][0] in 'Cc':
            if len(words) < 4:
                raise BypassError(f'capacitor line is too short: {line}')
            first, second = base(words[1]), base(words[2])
            key = tuple(sorted((first, second)))
            table[key] = table.get(key, 0.0) + farads(words[3])
        for word in words[1:]:
            if '=' not in word:
                nets.add(base(word))
    return table, nets


def measure(text, cell, sides):
    table, nets = couplings(subcircuit(text, cell))
    for drain, output in sides:
        for net in (drain, output):
            if net not in nets:
                raise BypassError(f'{cell} has no net {net}')
    own = [table.get(tuple(sorted((drain, output))), 0.0) for drain, output in sides]
    cross = []
    for drain, _ in sides:
        for other_drain, output in sides:
            if other_drain != drain:
                cross.append(table.get(tuple(sorted((drain, output))), 0.0))
    return {
        'bypass_min_ff': min(own) * 1e15,
        'bypass_max_ff': max(own) * 1e15,
        'cross_ff': max(cross) * 1e15,
    }


def main(argv):
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    path, cell = argv[1], argv[2]
    sides = []
    for pair in argv[3:]:
        if pair.count(':') != 1 or '' in pair.split(':'):
            print(f'bypass: {pair} is not DRAIN:OUTPUT', file=sys.stderr)
            return 2
        sides.append(tuple(pair.split(':')))
    try:
        with open(path) as handle:
            text = handle.read()
        figures = measure(text, cell, sides)
    except (OSError, BypassError) as problem:
        print(f'bypass: {problem}', file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f'{name} = {value:.3f}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
