#!/usr/bin/env python3
import argparse
import concurrent.futures
import hashlib
import itertools
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DOC = ROOT / 'doc' / 'sizing.md'

CORNERS = {
    'tt': ('mos_tt', 'res_typ', 1.20, 25),
    'ss': ('mos_ss', 'res_wcs', 1.08, 125),
    'ss_cold': ('mos_ss', 'res_wcs', 1.08, -40),
}

# ss_cold with the kit's mismatch libraries, one run a seed
MISMATCH = ('mos_ss_mismatch', 'res_wcs_mismatch', 1.08, -40)
SEEDS = tuple(range(1, 31))

# axes of the grid
PAIR_WIDTHS = (20.0, 25.0, 30.0, 35.0, 40.0)
SINK_RATIOS = (Fraction(1, 16), Fraction(1, 12), Fraction(1, 10))
SHIFT_SCALES = (0.8, 1.0)
REFERENCE_SCALES = (1.0, 1.05)
CLOCK_RATIOS = (2, 3, 4)
BYPASSES = (0, 200, 400)

# capacitor from each drain node to VSS, as a part of the bypass
BYPASS_TO_VSS = 0.05

# limits of the rule and of the window, in V
VGS_OFF_LIMIT = 0.0
MARGIN_LIMIT = 0.050
SWING_LIMIT = 0.450

# the choice asks for this much VGS_off at every corner, in V
CHOICE_VGS_OFF = -0.020

# largest change of a static level that the bypass may cause, in V
BYPASS_TOLERANCE = 0.1e-3

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
RESULT = re.compile(r'^sizing (\d+) ([a-z_0-9]+) (' + NUMBER + r')$')
PROBLEM = re.compile(r'^\s*(?:Error\b|.*\bfailed!\s*$|.*[Tt]imestep too small|.*simulation\(s\) aborted)')
SEARCH = re.compile(r'^search at (' + NUMBER + r') MHz: ')

GREATEST = {'vgs_off', 'delay'}
LEAST = {'swing', 'margin', 'ratio', 'shift'}

STATIC_FIGURES = ['vgs_off_buf', 'vgs_off_load', 'swing_buf', 'ratio', 'shift', 'tail_margin_buf',
                  'sink_margin_buf', 'logic_buf', 'vgs_off_clock', 'vgs_off_upper', 'swing_lat',
                  'tail_margin_lat', 'sink_margin_lat', 'q_high']
LEVELS = [name for name in STATIC_FIGURES if name not in ('ratio', 'logic_buf', 'q_high')]
STATES = (1, 2, 3, 4)
# stored value in track 1, hold 1, track 0 and hold 0
Q_HIGH = {1: 1.0, 2: 1.0, 3: 0.0, 4: 0.0}

FILTERS = {
    'vgs_off': 'VGS_off above 0 V at tt, ss or ss_cold',
    'swing': 'swing below 450 mV at tt, ss or ss_cold',
    'logic': 'wrong logic value at tt, ss or ss_cold',
    'window': 'a margin of the window below 50 mV at ss',
    'mismatch': 'a mismatch sample with VGS_off above 0 V at ss_cold',
}


class SizingError(Exception):
    pass


class Point(NamedTuple):
    """One static point of the grid. The bypass does not change the static levels, so it is not part of it."""
    pair: float
    sink: Fraction
    shift: float
    reference: float
    clock: int


class Rate(NamedTuple):
    """Result of a bisection deck in MHz, or the lowest step it tried when it never passed."""
    megahertz: float
    below: bool


def worst(kind, values):
    values = list(values)
    if not values:
        raise SizingError(f'no {kind} values to judge')
    if kind in GREATEST:
        return max(values)
    if kind in LEAST:
        return min(values)
    raise SizingError(f'{kind} is not a figure with a worst value')


def read_figures(text):
    """Return {figure: {state: value}} from the sizing lines of one ngspice run."""
    figures = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if PROBLEM.match(line):
            raise SizingError(f'ngspice reported a problem on line {line_number}: {line.strip()}')
        if not line.startswith('sizing'):
            continue
        match = RESULT.match(line.rstrip())
        if not match:
            raise SizingError(f'garbled result on line {line_number}: {line.strip()!r}')
        state, figure, value = int(match.group(1)), match.group(2), float(match.group(3))
        if state in figures.setdefault(figure, {}):
            raise SizingError(f'{figure} of state {state} is reported twice')
        figures[figure][state] = value
    return figures


def read_search(text, figure):
    """Return the Rate that a bisection deck printed as figure (in GHz)."""
    values = []
    steps = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if PROBLEM.match(line):
            raise SizingError(f'ngspice reported a problem on line {line_number}: {line.strip()}')
        if line.startswith('note:'):
            raise SizingError(f'the search is undecided, line {line_number}: {line.strip()}')
        if line.startswith(figure):
            match = re.match(figure + r' = (' + NUMBER + r')$', line.rstrip())
            if not match:
                raise SizingError(f'garbled result on line {line_number}: {line.strip()!r}')
            values.append(1e3 * float(match.group(1)))
        elif line.startswith('search at'):
            match = SEARCH.match(line)
            if not match:
                raise SizingError(f'garbled search step on line {line_number}: {line.strip()!r}')
            steps.append(float(match.group(1)))
    if not steps:
        raise SizingError(f'no search step before {figure}')
    if len(values) > 1:
        raise SizingError(f'{figure} is reported {len(values)} times')
    if values:
        return Rate(values[0], False)
    return Rate(min(steps), True)


def require(figures, names, states):
    for name in names:
        got = sorted(figures.get(name, {}))
        if got != list(states):
            raise SizingError(f'{name} has states {got}, expected {list(states)}')


def fill(template, values):
    def field(match):
        if match.group(1) not in values:
            raise SizingError(f'template field {match.group(0)} has no value')
        return str(values[match.group(1)])

    return re.sub(r'@(\w+)@', field, template)


def number(value):
    return f'{value:.6g}'


def devices(text, subckt):
    """Return the device lines of one subcircuit, with single spaces."""
    match = re.search(r'^\.subckt ' + subckt + r'\b.*?^\.ends', text, re.M | re.S | re.I)
    if not match:
        raise SizingError(f'no subcircuit {subckt}')
    return [' '.join(line.split()) for line in match.group(0).splitlines() if line[:1] in ('X', 'x', 'C', 'c')]


def parameters(line):
    return dict(re.findall(r'(\w+)=([\d.]+)u?', line))


def landed_sizes(buffer_text, latch_text):
    """Sizes of the landed cells, which every point of the grid is scaled from."""
    buffer = {line.split()[0]: parameters(line) for line in devices(buffer_text, 'cmlbuf_x1')}
    latch = {line.split()[0]: parameters(line) for line in devices(latch_text, 'cmllat_x1')}
    try:
        sizes = {
            'pair_w': float(buffer['XM1']['w']), 'pair_l': float(buffer['XM1']['l']),
            'tail_w': float(buffer['XM3']['w']), 'tail_l': float(buffer['XM3']['l']),
            'load_w': float(buffer['XR1']['w']), 'load_l': float(buffer['XR1']['l']),
            'shift_w': float(buffer['XR3']['w']), 'shift_l': float(buffer['XR3']['l']),
            'sink_w': float(buffer['XM4']['w']), 'clock_w': float(latch['XM1']['w']),
        }
        # every grid point keeps the landed cells' finger widths
        for name, line in (('pair', buffer['XM1']), ('tail', buffer['XM3']), ('sink', buffer['XM4']),
                           ('clock', latch['XM1'])):
            sizes[name + '_finger'] = float(line['w']) / int(line['ng'])
    except KeyError as missing:
        raise SizingError(f'the landed cells lack {missing}') from None
    return sizes


def landed_point(sizes):
    clock = sizes['clock_w'] / sizes['pair_w']
    if clock != round(clock):
        raise SizingError(f'the landed clock pair is {number(clock)} times the input pair, not a whole ratio')
    return Point(sizes['pair_w'], Fraction(sizes['sink_w'] / sizes['tail_w']).limit_denominator(100), 1.0, 1.0,
                 int(clock))


def grid():
    return [Point(*values) for values in itertools.product(PAIR_WIDTHS, SINK_RATIOS, SHIFT_SCALES,
                                                           REFERENCE_SCALES, CLOCK_RATIOS)]


def fingers(width, finger):
    return max(1, round(width / finger))


def shifter_length(sizes, point):
    """The shifter length scales with 1/k to hold d, and then with the shift scale of the point."""
    landed_sink = Fraction(sizes['sink_w'] / sizes['tail_w']).limit_denominator(100)
    return sizes['shift_l'] * float(landed_sink / point.sink) * point.shift


def bypass_lines(pairs, femtofarads):
    if not femtofarads:
        return ''
    lines = ['', '* shifter bypass']
    for index, (drain, output) in enumerate(pairs, 1):
        lines.append(f'CB{index} {drain} {output} {number(femtofarads)}f')
        lines.append(f'CD{index} {drain} VSS {number(BYPASS_TO_VSS * femtofarads)}f')
    return '\n'.join(lines) + '\n'


def cell_values(sizes, point, bypass):
    sink_w = float(point.sink * Fraction(sizes['tail_w']))
    clock_w = point.clock * point.pair
    return {
        'pair_w': number(point.pair), 'pair_l': number(sizes['pair_l']),
        'pair_ng': fingers(point.pair, sizes['pair_finger']),
        'tail_w': number(sizes['tail_w']), 'tail_l': number(sizes['tail_l']),
        'tail_ng': fingers(sizes['tail_w'], sizes['tail_finger']),
        'load_w': number(sizes['load_w']), 'load_l': number(sizes['load_l']),
        'shift_w': number(sizes['shift_w']), 'shift_l': number(shifter_length(sizes, point)),
        'sink_w': number(sink_w), 'sink_ng': fingers(sink_w, sizes['sink_finger']),
        'clock_w': number(clock_w), 'clock_ng': fingers(clock_w, sizes['clock_finger']),
        'bypass_buf': bypass_lines((('dy', 'Y'), ('dy_n', 'Y_N')), bypass),
        'bypass_lat': bypass_lines((('dq', 'Q'), ('dq_n', 'Q_N')), bypass),
    }


def bias_netlist(bias_text, sizes, point):
    """cmlbias with its replica at the pair's current density and its reference resistor scaled."""
    counts = {'replica': 0, 'reference': 0}

    def replica(match):
        counts['replica'] += 1
        width = float(match.group(2)) * point.pair / sizes['pair_w']
        return f"{match.group(1)}{number(width)}u{match.group(3)}{fingers(width, sizes['pair_finger'])}"

    def reference(match):
        counts['reference'] += 1
        return match.group(1) + number(float(match.group(2)) * point.reference) + 'u'

    text = re.sub(r'^(XM1 \S+ \S+ \S+ \S+ sg13_lv_nmos w=)([\d.]+)u( l=\S+ ng=)(\d+)', replica, bias_text, flags=re.M)
    text = re.sub(r'^(XR[34] \S+ \S+ \S+ rppd w=\S+ l=)([\d.]+)u', reference, text, flags=re.M)
    if counts != {'replica': 1, 'reference': 2}:
        raise SizingError(f"cmlbias.cdl has {counts['replica']} replicas and {counts['reference']} reference "
                          f"resistor segments, expected 1 and 2")
    return text


def check_landed(cells, sizes, template, bias_text):
    """The filled templates at the landed point must be the cells' own netlists."""
    point = landed_point(sizes)
    built = fill(template, cell_values(sizes, point, 0))
    for name, text in cells.items():
        if devices(built, name) != devices(text, name):
            raise SizingError(f'benches/sizing/cells.cdl at the landed point differs from cells/{name}.cdl')
    if bias_netlist(bias_text, sizes, point) != bias_text:
        raise SizingError('the scaled cmlbias at the landed point differs from cells/cmlbias.cdl')


def every(figures, *names):
    return [value for name in names for value in figures[name].values()]


def summarise_static(figures):
    require(figures, STATIC_FIGURES, STATES)
    logic = (all(value == 1.0 for value in figures['logic_buf'].values())
             and all(figures['q_high'][state] == Q_HIGH[state] for state in STATES))
    return {
        'vgs_off': worst('vgs_off', every(figures, *[name for name in STATIC_FIGURES if name.startswith('vgs_off')])),
        'clock': worst('vgs_off', every(figures, 'vgs_off_clock')),
        'swing': worst('swing', every(figures, 'swing_buf', 'swing_lat')),
        'ratio': worst('ratio', every(figures, 'ratio')),
        'shift': worst('shift', every(figures, 'shift')),
        'tail_buf': worst('margin', every(figures, 'tail_margin_buf')),
        'tail_lat': worst('margin', every(figures, 'tail_margin_lat')),
        'sink': worst('margin', every(figures, 'sink_margin_buf', 'sink_margin_lat')),
        'logic': logic,
    }


def summarise_delay(figures):
    require(figures, ['delay_fo1', 'delay_fo4'], (1, 2))
    return {'fo1': worst('delay', figures['delay_fo1'].values()),
            'fo4': worst('delay', figures['delay_fo4'].values())}


def window(row):
    return worst('margin', [row['tail_buf'], row['tail_lat'], row['sink']])


def static_refusal(results):
    """The first filter that refuses a static point from its nominal rows, or None."""
    if set(results) != set(CORNERS):
        raise SizingError(f'static rows of {sorted(results)}, expected {sorted(CORNERS)}')
    rows = [results[corner] for corner in CORNERS]
    if any(row['vgs_off'] > VGS_OFF_LIMIT for row in rows):
        return 'vgs_off'
    if any(row['swing'] < SWING_LIMIT for row in rows):
        return 'swing'
    if not all(row['logic'] for row in rows):
        return 'logic'
    if window(results['ss']) < MARGIN_LIMIT:
        return 'window'
    return None


def mismatch_summary(samples):
    """Worst, mean and spread of the worst VGS_off of each seed."""
    missing = [seed for seed in SEEDS if seed not in samples]
    extra = sorted(set(samples) - set(SEEDS))
    if missing or extra:
        raise SizingError(f'mismatch samples lack seeds {missing} and have foreign seeds {extra}')
    values = []
    for seed in SEEDS:
        value = samples[seed]
        if not isinstance(value, float) or not math.isfinite(value):
            raise SizingError(f'mismatch sample of seed {seed} is not a number: {value!r}')
        values.append(value)
    highest = worst('vgs_off', values)
    return {'worst': highest, 'mean': statistics.fmean(values), 'deviation': statistics.stdev(values),
            'passes': highest <= VGS_OFF_LIMIT}


def level_difference(first, second):
    """Largest difference of a static level between two runs."""
    require(first, LEVELS, STATES)
    require(second, LEVELS, STATES)
    return max(abs(first[name][state] - second[name][state]) for name in LEVELS for state in STATES)


def preference(candidate):
    point = candidate['point']
    return (-candidate['limit_cold'].megahertz, candidate['fo4'], candidate['bypass'], point.clock, point.pair,
            point.sink, point.shift, point.reference)


def choose(candidates, landed):
    """Return the chosen candidate (or None) and the list of those that qualified.

    A candidate is a dict with point, bypass, passed, vgs_off (worst nominal over the corners), fo4,
    limit_cold and hardened. The choice depends only on the set, never on the order of the list."""
    keys = [(candidate['point'], candidate['bypass']) for candidate in candidates]
    if len(set(keys)) != len(keys):
        raise SizingError('a candidate appears twice')
    reference = [candidate for candidate in candidates if (candidate['point'], candidate['bypass']) == (landed, 0)]
    if not reference:
        raise SizingError('the landed point is not among the candidates')
    floor = reference[0]['hardened']
    if floor.below:
        raise SizingError('the landed point has no hardened rate to compare with')
    qualified = [candidate for candidate in candidates
                 if candidate['passed'] and candidate['vgs_off'] <= CHOICE_VGS_OFF
                 and not candidate['hardened'].below and not candidate['limit_cold'].below
                 and candidate['hardened'].megahertz >= floor.megahertz]
    qualified.sort(key=preference)
    return (qualified[0] if qualified else None), qualified


def spiceinit(folder, pdk):
    osdi = Path(pdk) / 'libs.tech' / 'ngspice' / 'osdi'
    lines = ['set num_threads=1', 'set ng_nomodcheck']
    lines += [f'osdi {osdi / name}' for name in ('mosvar.osdi', 'psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi')]
    (folder / '.spiceinit').write_text('\n'.join(lines) + '\n')


def simulate(folder, text, pdk):
    """Run one deck in a folder of its own and return what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, pdk)
    deck = folder / 'deck.sp'
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    process = subprocess.run(['ngspice', '-b', deck.name], cwd=folder, env=env, capture_output=True, text=True)
    output = process.stdout + process.stderr
    (folder / 'deck.log').write_text(output)
    if process.returncode != 0:
        raise SizingError(f'{folder}: ngspice exited with {process.returncode}')
    return output


def corner_values(models, corner, cells, bias, seed=1):
    mos, res, vdd, temperature = corner
    return {'models': models, 'mos': mos, 'res': res, 'temp': temperature, 'vdd': number(vdd),
            'cells': cells, 'bias': bias, 'seed': seed}


def bench_deck(text, values):
    """A signoff bench with the corner lines, the supply and the cells after its title line."""
    title, body = text.split('\n', 1)
    head = [
        title, '', '* corner',
        f".lib {values['models']}/cornerMOSlv.lib {values['mos']}",
        f".lib {values['models']}/cornerRES.lib {values['res']}",
        f".temp {values['temp']}", f".param vdd={values['vdd']}",
        f".include {values['cells']}", f".include {values['bias']}",
    ]
    return '\n'.join(head) + '\n' + body


def label(point, bypass=None):
    text = (f'w{number(point.pair)}_k{point.sink.numerator}-{point.sink.denominator}_s{number(point.shift)}'
            f'_r{number(point.reference)}_c{point.clock}')
    return text if bypass is None else f'{text}_b{bypass}'


def parsed(folder, reader, text, *arguments):
    try:
        return reader(text, *arguments)
    except SizingError as problem:
        raise SizingError(f'{folder}: {problem}') from None


class Study:
    """Runs the grid through the filters in stages, at most jobs ngspice runs at a time."""

    def __init__(self, work, pdk, texts, sizes, jobs):
        self.work = work
        self.pdk = pdk
        self.texts = texts
        self.sizes = sizes
        self.jobs = jobs
        self.models = str(Path(pdk) / 'libs.tech' / 'ngspice' / 'models')
        self.landed = landed_point(sizes)
        self.written = set()
        self.runs = 0
        self.static = {}
        self.figures = {}
        self.refusal = {}
        self.samples = {}
        self.mismatch = {}
        self.delay = {}
        self.speed = {}
        self.extra = {}
        self.checks = {}

    def netlists(self, point, bypass):
        folder = self.work / 'netlists'
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / f'{label(point, bypass)}_cells.cdl'
        bias = folder / f'w{number(point.pair)}_r{number(point.reference)}_bias.cdl'
        if cells not in self.written:
            cells.write_text(fill(self.texts['cells'], cell_values(self.sizes, point, bypass)))
            self.written.add(cells)
        if bias not in self.written:
            bias.write_text(bias_netlist(self.texts['bias'], self.sizes, point))
            self.written.add(bias)
        return cells, bias

    def folder(self, point, bypass, name):
        return self.work / 'runs' / label(point, None if bypass == 0 else bypass) / name

    def deck(self, name, point, bypass, corner, seed=1):
        cells, bias = self.netlists(point, bypass)
        values = corner_values(self.models, corner, cells, bias, seed)
        if name in ('static', 'delay'):
            return fill(self.texts[name], values)
        return bench_deck(self.texts[name], values)

    def submit(self, kind, key, folder, text, reader, *arguments):
        def job():
            return parsed(folder, reader, simulate(folder, text, self.pdk), *arguments)

        self.pending[self.pool.submit(job)] = (kind, key)

    def run(self):
        self.pending = {}
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as self.pool:
            for point in grid():
                for corner in CORNERS:
                    self.submit('static', (point, corner), self.folder(point, 0, f'static_{corner}'),
                                self.deck('static', point, 0, CORNERS[corner]), read_figures)
            for corner in CORNERS:
                self.submit('bypass', corner, self.folder(self.landed, BYPASSES[-1], f'static_{corner}'),
                            self.deck('static', self.landed, BYPASSES[-1], CORNERS[corner]), read_figures)
            self.submit('repeat', SEEDS[0], self.folder(self.landed, 0, f'mismatch_{SEEDS[0]}_again'),
                        self.deck('static', self.landed, 0, MISMATCH, SEEDS[0]), read_figures)
            while self.pending:
                done, _ = concurrent.futures.wait(self.pending, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in done:
                    kind, key = self.pending.pop(future)
                    try:
                        value = future.result()
                    except SizingError:
                        for other in self.pending:
                            other.cancel()
                        raise
                    self.runs += 1
                    getattr(self, f'finish_{kind}')(key, value)
                    self.check_bypass()
                    self.check_seeds()
        if set(self.checks) != {'bypass', 'seeds'}:
            raise SizingError(f'the checks of the bypass and of the seeds did not both run: {sorted(self.checks)}')

    def finish_static(self, key, figures):
        point, corner = key
        self.figures[key] = figures
        self.static.setdefault(point, {})[corner] = summarise_static(figures)
        if len(self.static[point]) < len(CORNERS):
            return
        self.refusal[point] = static_refusal(self.static[point])
        print(f"sizing: {label(point)} statics {self.refusal[point] or 'pass'}", flush=True)
        if self.refusal[point] is None or point == self.landed:
            for seed in SEEDS:
                self.submit('sample', (point, seed), self.folder(point, 0, f'mismatch_{seed}'),
                            self.deck('static', point, 0, MISMATCH, seed), read_figures)

    def finish_sample(self, key, figures):
        point, seed = key

        # every figure must be there, though only VGS_off is judged
        summarise_static(figures)
        if point == self.landed and seed in SEEDS[:2]:
            self.extra[('seed', seed)] = figures
        values = every(figures, *[name for name in STATIC_FIGURES if name.startswith('vgs_off')])
        self.samples.setdefault(point, {})[seed] = worst('vgs_off', values)
        if len(self.samples[point]) < len(SEEDS):
            return
        self.mismatch[point] = mismatch_summary(self.samples[point])
        passes = self.mismatch[point]['passes']
        if self.refusal[point] is None and not passes:
            self.refusal[point] = 'mismatch'
        print(f"sizing: {label(point)} mismatch worst {1000 * self.mismatch[point]['worst']:+.1f} mV", flush=True)
        if self.refusal[point] is None or point == self.landed:
            for bypass in BYPASSES:
                self.submit_speed(point, bypass)

    def submit_speed(self, point, bypass):
        buffer = (point._replace(clock=CLOCK_RATIOS[0]), bypass)
        if buffer not in self.delay:
            self.delay[buffer] = None
            self.submit('delay', buffer, self.folder(*buffer, 'delay_tt'),
                        self.deck('delay', *buffer, CORNERS['tt']), read_figures)
        self.speed[(point, bypass)] = {}
        for corner in ('tt', 'ss_cold'):
            self.submit('speed', (point, bypass, f'limit_{corner}'), self.folder(point, bypass, f'divider_{corner}'),
                        self.deck('divider', point, bypass, CORNERS[corner]), read_search, 'toggle_ghz')
        self.submit('speed', (point, bypass, 'hardened'), self.folder(point, bypass, 'hardened_ss_cold'),
                    self.deck('hardened', point, bypass, CORNERS['ss_cold']), read_search, 'hardened_ghz')

    def finish_delay(self, key, figures):
        self.delay[key] = summarise_delay(figures)

    def finish_speed(self, key, rate):
        point, bypass, name = key
        self.speed[(point, bypass)][name] = rate
        if len(self.speed[(point, bypass)]) == 3:
            print(f'sizing: {label(point, bypass)} speed done', flush=True)

    def finish_bypass(self, corner, figures):
        self.extra[('bypass', corner)] = figures

    def finish_repeat(self, seed, figures):
        self.extra[('repeat', seed)] = figures

    def check_bypass(self):
        """The bypass must leave the static levels alone."""
        ready = all((self.landed, corner) in self.figures and ('bypass', corner) in self.extra for corner in CORNERS)
        if 'bypass' in self.checks or not ready:
            return
        self.checks['bypass'] = {}
        for corner in CORNERS:
            plain, bypassed = self.figures[(self.landed, corner)], self.extra[('bypass', corner)]
            if any(plain[name] != bypassed[name] for name in ('logic_buf', 'q_high')):
                raise SizingError(f'a bypass of {BYPASSES[-1]} fF changes a logic value at {corner}')
            self.checks['bypass'][corner] = difference = level_difference(plain, bypassed)
            if difference > BYPASS_TOLERANCE:
                raise SizingError(f'a bypass of {BYPASSES[-1]} fF moves a static level by {1000 * difference:.3f} mV '
                                  f'at {corner}, more than {1000 * BYPASS_TOLERANCE:.1f} mV')
            print(f'sizing: a bypass of {BYPASSES[-1]} fF moves the static levels at {corner} by '
                  f'{1000 * difference:.3f} mV at most', flush=True)

    def check_seeds(self):
        """The same seed must give the same levels, and another seed other levels."""
        keys = [('seed', SEEDS[0]), ('repeat', SEEDS[0]), ('seed', SEEDS[1])]
        if 'seeds' in self.checks or any(key not in self.extra for key in keys):
            return
        first, again, second = [self.extra[key] for key in keys]
        if first != again:
            raise SizingError(f'seed {SEEDS[0]} run twice gave different levels')
        self.checks['seeds'] = apart = level_difference(first, second)
        if apart == 0:
            raise SizingError(f'seeds {SEEDS[0]} and {SEEDS[1]} gave the same levels')
        print(f'sizing: seed {SEEDS[0]} run twice gave the same figures, and seeds {SEEDS[0]} and {SEEDS[1]} '
              f'gave levels {1000 * apart:.2f} mV apart at most', flush=True)

    def candidates(self):
        result = []
        for (point, bypass), rates in sorted(self.speed.items()):
            delay = self.delay[(point._replace(clock=CLOCK_RATIOS[0]), bypass)]
            result.append({
                'point': point, 'bypass': bypass, 'passed': self.refusal[point] is None,
                'vgs_off': worst('vgs_off', [row['vgs_off'] for row in self.static[point].values()]),
                'fo1': delay['fo1'], 'fo4': delay['fo4'], 'limit_tt': rates['limit_tt'],
                'limit_cold': rates['limit_ss_cold'], 'hardened': rates['hardened'],
            })
        return result


def blob(text):
    """The git object name of a file with this text, so that the bench version of a figure is known."""
    data = text.encode()
    return hashlib.sha1(b'blob %d\0' % len(data) + data).hexdigest()[:12]


def millivolts(value, digits=0):
    return f'{1000 * value:+.{digits}f}'


def rate(value):
    return f'below {value.megahertz:.0f}' if value.below else f'{value.megahertz:.0f}'


def sink_text(sink):
    return f'1/{sink.denominator}' if sink.numerator == 1 else str(sink)


def static_table(rows):
    head = ('| Point | Corner | VGS_off (mV) | Clock pair (mV) | Swing (mV) | Swing / VGS_rep | d (mV) '
            '| Tail margin (mV) | Stack tail margin (mV) | Sink margin (mV) | Logic |')
    lines = [head, '|' + '---|' * head.count(' | ') + '---|']
    for name, results in rows:
        for corner in CORNERS:
            row = results[corner]
            lines.append(
                f"| {name} | {corner} | {millivolts(row['vgs_off'])} | {millivolts(row['clock'])} "
                f"| {1000 * row['swing']:.0f} | {row['ratio']:.2f} | {1000 * row['shift']:.0f} "
                f"| {1000 * row['tail_buf']:.0f} | {1000 * row['tail_lat']:.0f} | {1000 * row['sink']:.0f} "
                f"| {'right' if row['logic'] else 'wrong'} |")
    return '\n'.join(lines)


def joint_table(study, candidates, chosen):
    head = ('| Pair (um) | k | Shifter (um) | R_ref | Clock | Bypass (fF) | VGS_off (mV) '
            '| Window tt / ss / ss_cold (mV) | Mismatch worst (mV) | Mismatch mean (mV) | Mismatch sd (mV) '
            '| FO1 (ps) | FO4 (ps) | Divider tt (MHz) | Divider ss_cold (MHz) | Hardened ss_cold (MHz) | Note |')
    lines = [head, '|' + '---|' * head.count(' | ') + '---|']
    for candidate in candidates:
        point = candidate['point']
        if not candidate['passed'] and point != study.landed:
            continue
        mismatch = study.mismatch[point]
        notes = []
        if (point, candidate['bypass']) == (study.landed, 0):
            notes.append('landed')
        if chosen is not None and (point, candidate['bypass']) == (chosen['point'], chosen['bypass']):
            notes.append('chosen')
        if not candidate['passed']:
            notes.append(f"refused: {FILTERS[study.refusal[point]]}")
        lines.append(
            f"| {number(point.pair)} | {sink_text(point.sink)} | {number(shifter_length(study.sizes, point))} "
            f"| x {number(point.reference)} | {point.clock}x | {candidate['bypass']} "
            f"| {millivolts(candidate['vgs_off'])} "
            f"| {' / '.join(f'{1000 * window(study.static[point][corner]):.0f}' for corner in CORNERS)} "
            f"| {millivolts(mismatch['worst'], 1)} | {millivolts(mismatch['mean'], 1)} "
            f"| {1000 * mismatch['deviation']:.1f} | {1e12 * candidate['fo1']:.0f} | {1e12 * candidate['fo4']:.0f} "
            f"| {rate(candidate['limit_tt'])} | {rate(candidate['limit_cold'])} | {rate(candidate['hardened'])} "
            f"| {', '.join(notes)} |")
    return '\n'.join(lines)


def refusal_table(study):
    head = '| Refused by | ' + ' | '.join(f'{number(width)} um' for width in PAIR_WIDTHS) + ' | All |'
    lines = [head, '|' + '---|' * (len(PAIR_WIDTHS) + 2)]
    for name, text in list(FILTERS.items()) + [(None, 'none (passed)')]:
        counts = [sum(1 for point, refusal in study.refusal.items() if refusal == name and point.pair == width)
                  for width in PAIR_WIDTHS]
        lines.append(f"| {text[0].upper() + text[1:]} | " + ' | '.join(str(count) for count in counts)
                     + f' | {sum(counts)} |')
    return '\n'.join(lines)


def count(number, singular, plural):
    return f'{number} {singular if number == 1 else plural}'


def unfiltered_margins(study):
    passed = [point for point, refusal in study.refusal.items() if refusal is None]
    sentences = []
    for corner in CORNERS:
        if corner == 'ss':
            continue
        short = sorted(point for point in passed if window(study.static[point][corner]) < MARGIN_LIMIT)
        text = f'{count(len(short), "has", "have")} a margin below {1000 * MARGIN_LIMIT:.0f} mV at {corner}'
        if short:
            least = min(window(study.static[point][corner]) for point in short)
            text += f' (the least is {1000 * least:.0f} mV)'
        sentences.append(text)
    return (f"Of the {count(len(passed), 'static point', 'static points')} that passed, "
            f"{' and '.join(sentences)}, which the filters do not judge.")


def describe_choice(study, candidates, chosen, qualified):
    landed = next(candidate for candidate in candidates
                  if (candidate['point'], candidate['bypass']) == (study.landed, 0))
    passed = [candidate for candidate in candidates if candidate['passed']]
    sentences = [
        f"{count(len(passed), 'candidate', 'candidates')} passed every filter. Of these, "
        f"{count(len(qualified), 'candidate keeps', 'candidates keep')} the nominal VGS_off at or below "
        f"{1000 * CHOICE_VGS_OFF:.0f} mV at every corner and a hardened rate at ss_cold no lower than the "
        f"landed point's {rate(landed['hardened'])} MHz.",
    ]
    if chosen is None:
        sentences.append('No candidate qualifies, so the study names no point.')
        return ' '.join(sentences)
    point = chosen['point']
    bypass = f"a bypass of {chosen['bypass']} fF" if chosen['bypass'] else 'no bypass'
    reference = (f'the reference resistor at {number(point.reference)} times its landed length'
                 if point.reference != 1 else 'the landed reference resistor')
    sentences += [
        f"The chosen point is a {number(point.pair)} um input pair with a sink of {sink_text(point.sink)} of the "
        f"tail, an rppd shifter of {number(study.sizes['shift_w'])} x {number(shifter_length(study.sizes, point))} "
        f"um, {reference}, clock devices of "
        f"{point.clock} times the pair width and {bypass}.",
        f"It divides by two up to {rate(chosen['limit_cold'])} MHz at ss_cold and {rate(chosen['limit_tt'])} MHz "
        f"at tt, against {rate(landed['limit_cold'])} and {rate(landed['limit_tt'])} MHz for the landed point, and "
        f"its hardened rate at ss_cold is {rate(chosen['hardened'])} MHz.",
        f"Its delays at tt are {1e12 * chosen['fo1']:.0f} ps with a fanout of one and {1e12 * chosen['fo4']:.0f} ps "
        f"with four, against {1e12 * landed['fo1']:.0f} and {1e12 * landed['fo4']:.0f} ps.",
        f"Its nominal VGS_off is at most {millivolts(chosen['vgs_off'])} mV over the three corners, the least "
        f"margin of the window at ss is {1000 * window(study.static[point]['ss']):.0f} mV, and the worst of the "
        f"{len(SEEDS)} mismatch samples is {millivolts(study.mismatch[point]['worst'], 1)} mV.",
    ]
    faster = [candidate for candidate in passed if not candidate['limit_cold'].below
              and candidate['limit_cold'].megahertz > chosen['limit_cold'].megahertz]
    if faster:
        short = sum(1 for candidate in faster if candidate['vgs_off'] > CHOICE_VGS_OFF)
        reasons = []
        if short:
            reasons.append(f"{count(short, 'has', 'have')} a nominal VGS_off above {1000 * CHOICE_VGS_OFF:.0f} mV at a "
                           f"corner")
        if len(faster) - short:
            reasons.append(f"{count(len(faster) - short, 'has', 'have')} a hardened rate below the landed point's")
        sentences.append(f"Of the {count(len(faster), 'candidate', 'candidates')} that passed the filters and divide "
                         f"faster at ss_cold, {' and '.join(reasons)}.")
    ties = [candidate for candidate in qualified
            if candidate['limit_cold'] == chosen['limit_cold'] and candidate is not chosen]
    if ties:
        sentences.append(f"{count(len(ties), 'other qualified candidate reaches', 'other qualified candidates reach')} "
                         f"the same divider limit at ss_cold, and the chosen point has the lower FO4 delay or, at "
                         f"an equal delay, comes first in the order of the parameters.")
    return ' '.join(sentences)


def document(command, study, seconds):
    bypass_check, seed_apart = study.checks['bypass'], study.checks['seeds']
    candidates = study.candidates()
    chosen, qualified = choose(candidates, study.landed)
    sizes = study.sizes
    landed = study.landed
    reference = re.search(r'^XR3 \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u', study.texts['bias'], re.M)
    replica = re.search(r'^XM1 \S+ \S+ \S+ \S+ sg13_lv_nmos w=([\d.]+)u', study.texts['bias'], re.M)
    if not reference or not replica:
        raise SizingError('cmlbias.cdl lacks its reference resistor XR3 or its replica XM1')
    points = len(grid())
    axes = [
        ('Input pair width', ', '.join(f'{number(width)} um' for width in PAIR_WIDTHS),
         f"{number(sizes['pair_w'])} um"),
        ('Sink ratio k', ', '.join(sink_text(sink) for sink in SINK_RATIOS), sink_text(landed.sink)),
        ('Shifter length, over its length at that k', ', '.join(f'x {number(scale)}' for scale in SHIFT_SCALES),
         f"x 1 ({number(sizes['shift_w'])} x {number(sizes['shift_l'])} um at k {sink_text(landed.sink)})"),
        ('Reference resistor length (bias ratio)', ', '.join(f'x {number(scale)}' for scale in REFERENCE_SCALES),
         f"x 1 ({reference.group(1)} x {reference.group(2)} um a segment)"),
        ('Clock pair width, over the input pair', ', '.join(f'{ratio}x' for ratio in CLOCK_RATIOS), f'{landed.clock}x'),
        ('Bypass C_b', ', '.join(f'{bypass} fF' for bypass in BYPASSES), '0 fF'),
    ]
    chosen_rows = [('landed', study.static[landed])]
    if chosen is not None and chosen['point'] != landed:
        chosen_rows.insert(0, ('chosen', study.static[chosen['point']]))
    lines = [
        f'<!-- Generated by benches/sizing/sizing.py, do not edit. Made by: {command} -->',
        '# Sizing study',
        '',
        'The sizing study searches the sizing of cmlbuf_x1 and cmllat_x1 on schematic netlists, with VBN from '
        'cmlbias at every corner. Every point of the grid is scaled from the landed cells (cells/cmlbuf_x1.cdl, '
        'cells/cmllat_x1.cdl and cells/cmlbias.cdl), and the bench checks that its netlists at the landed point '
        'equal those cells. The replica of cmlbias is scaled with the input pair '
        f"({replica.group(1)} um at a {number(sizes['pair_w'])} um pair), so every pair width runs at the "
        'replica\'s current density. Each axis below is crossed with every other one.',
        '',
        '| Axis | Levels | Landed |',
        '|---|---|---|',
        *[f'| {name} | {levels} | {value} |' for name, levels, value in axes],
        '',
        'The levels were chosen to keep the whole study within about 90 minutes with four ngspice runs at a '
        'time.',
        '',
        f"The grid has {points} static points, and each one is a candidate with each of the {len(BYPASSES)} "
        'bypass values. The bypass is an ideal capacitor C_b from each drain node (dy, dy_n, dq, dq_n) of every '
        'cmlbuf_x1 and cmllat_x1 to its output, with '
        f'{number(BYPASS_TO_VSS)} x C_b from that drain node to VSS. It carries no DC current, so the static '
        'figures are run once for each static point.',
        '',
        'The filters are applied in this order. At tt, ss and ss_cold every judged pair in every state must keep '
        f'VGS_off at or below {VGS_OFF_LIMIT:.0f} V, the swing must be at least {1000 * SWING_LIMIT:.0f} '
        'mV and the buffer and the latch must hold the right logic value. At ss every margin of the window (the '
        'tail margin of the buffer, the tail margin of the stack and the sink margin) must be at least '
        f'{1000 * MARGIN_LIMIT:.0f} mV. Then {len(SEEDS)} samples of the kit\'s mismatch models at ss_cold must '
        f'each keep the worst VGS_off at or below {VGS_OFF_LIMIT:.0f} V. Each point that passes is run '
        'with every bypass for its delays with fanouts of one and four at tt, its divider limit at tt and at '
        'ss_cold, and its hardened rate at ss_cold.',
        '',
        'The chosen point is taken from the candidates that pass every filter, keep the nominal VGS_off at or '
        f'below {1000 * CHOICE_VGS_OFF:.0f} mV at every corner, and reach a hardened rate at ss_cold no lower '
        'than that of the landed point in the same study. Among them the highest divider limit at ss_cold wins. '
        'A tie goes to the lower FO4 delay, and then to the smaller bypass, clock ratio, pair width, sink ratio, '
        'shifter scale and reference scale, in that order. The choice does not depend on the order in which '
        'the grid is read.',
        '',
        '## Chosen point',
        '',
        describe_choice(study, candidates, chosen, qualified),
        '',
        static_table(chosen_rows),
        '',
        '## Candidates',
        '',
        f"The table holds every candidate that passed the filters, and the landed point ({number(landed.pair)} um, "
        f"k {sink_text(landed.sink)}, clock {landed.clock}x, no bypass) as a reference row, whether it passed or "
        "not. VGS_off is the worst nominal value over tt, ss and ss_cold, and the window at each corner is the "
        'least of its three margins there, of which only the one at ss is a filter. The mismatch columns give the '
        'worst, the mean '
        f'and the sample standard deviation of the worst VGS_off of each of the {len(SEEDS)} samples. The delays '
        'are at tt, and a divider limit or hardened rate given as "below" never passed in its search.',
        '',
        joint_table(study, candidates, chosen),
        '',
        '## Refusals',
        '',
        'Each static point is counted once, under the first filter that refused it.',
        '',
        refusal_table(study),
        '',
        unfiltered_margins(study),
        '',
        '## Method',
        '',
        'The static deck (benches/sizing/static.sp) drives a cmlbuf_x1 and a cmllat_x1 from cmlbuf_x1 drivers '
        'steered by ideal levels, each with a cmlbuf_x1 load. The latch tracks D = 1, holds it while D falls, '
        'tracks D = 0 and holds it while D rises, and the buffer sees both input states. Each state is read 49 '
        'ns after its last edge. VGS_off is the greatest VIL - V_tail over the buffer, its load, the clock pair '
        'and the upper pair that carries the tail current. The tail margin is V_tail less the saturation '
        'voltage of the tail device (the vdss operating-point value of the PSP model), and the sink margin is '
        'the low output level less the saturation voltage of the sink. The swing is the least differential '
        'output level of the buffer and the latch, VGS_rep is the gate voltage of the replica in cmlbias, and '
        'd is the low drain level of the buffer less its low output level.',
        '',
        f'The mismatch run uses the kit\'s mos_ss_mismatch and res_wcs_mismatch libraries at 1.08 V and -40 C, '
        f'so every sg13_lv_nmos, sg13_lv_pmos and rppd of the deck, cmlbias included, draws its own deviation. '
        f'Sample n is the static deck with `.option seed=n`, for n from {SEEDS[0]} to {SEEDS[-1]}. At the landed '
        f'point, seed {SEEDS[0]} run a second time gave the same figures to the last printed digit, and seeds '
        f'{SEEDS[0]} and {SEEDS[1]} gave levels {1000 * seed_apart:.2f} mV apart at most.',
        '',
        'The delay deck (benches/sizing/delay.sp) passes an ideal pulse through one shaping stage into a '
        'cmlbuf_x1 driver, which drives the buffer under test, loaded by one or by four cmlbuf_x1. The delay is '
        'the greater of the rising and the falling differential 50% crossing. The clock ratio does not enter '
        'this deck, so it is run once for the points that differ only in the clock ratio.',
        '',
        'The divider limit and the hardened rate are taken by the signoff benches speed_cmllat_x1 (git blob '
        f"{blob(study.texts['divider'])}) and hardened_cmllat_x1 (git blob {blob(study.texts['hardened'])}), "
        'run as they stand with the corner, the supply and the sizing cells put after their title lines. The '
        'polder-cml reference manual describes both (sections Benches and Hardened rate). The first transient '
        'of speed_cmllat_x1 also times its own latch under test, which has a cmlbias of its own and does not '
        'load the divider. The hardened rate here is that of the divider. The hardened rate of the PRBS-7 chain '
        'is measured on the extracted cells only, and it is not part of this study.',
        '',
        f'The bypass leaves the static levels alone. At the landed point, a bypass of {BYPASSES[-1]} fF moved no '
        'static level by more than the figures below, against a tolerance of '
        f'{1000 * BYPASS_TOLERANCE:.1f} mV that the study enforces.',
        '',
        '| Corner | Largest change of a static level (mV) |',
        '|---|---|',
        *[f'| {corner} | {1000 * difference:.3f} |' for corner, difference in bypass_check.items()],
        '',
        '| Corner | MOS | rppd | VDD | Temperature |',
        '|---|---|---|---|---|',
        *[f'| {name} | {mos} | {res} | {vdd:.2f} V | {temp} C |'
          for name, (mos, res, vdd, temp) in CORNERS.items()],
        f'| ss_cold, mismatch | {MISMATCH[0]} | {MISMATCH[1]} | {MISMATCH[2]:.2f} V | {MISMATCH[3]} C |',
        '',
        'Every figure in this document comes from the run named in its first line. It took '
        f'{seconds / 60:.1f} minutes for {study.runs} ngspice runs, {study.jobs} at a time on one thread each. The '
        'study did not run the ff, sf and fs corners, the extracted netlists, the PRBS-7 chain, the static '
        f'figures with a bypass other than {BYPASSES[-1]} fF at the landed point, mismatch at any corner but '
        'ss_cold, or the speed benches of a point that a filter refused (the landed point aside).',
        '',
    ]
    return '\n'.join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description='Sizing study of cmlbuf_x1 and cmllat_x1.')
    parser.add_argument('--jobs', type=int, default=4, help='ngspice runs at a time, at most 4')
    parser.add_argument('--work', help='folder for the decks and logs, a temporary folder if not given')
    parser.add_argument('--output', default=str(DOC), help='the document to write')
    parser.add_argument('--pdk', default=os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2'))
    options = parser.parse_args(argv)
    jobs = max(1, min(4, options.jobs))

    cells = {name: (ROOT / 'cells' / f'{name}.cdl').read_text() for name in ('cmlbuf_x1', 'cmllat_x1')}
    texts = {name: (HERE / f'{name}.sp').read_text() for name in ('static', 'delay')}
    texts['divider'] = (ROOT / 'benches' / 'speed_cmllat_x1.sp').read_text()
    texts['hardened'] = (ROOT / 'benches' / 'hardened_cmllat_x1.sp').read_text()
    texts['cells'] = (HERE / 'cells.cdl').read_text()
    texts['bias'] = (ROOT / 'cells' / 'cmlbias.cdl').read_text()
    sizes = landed_sizes(cells['cmlbuf_x1'], cells['cmllat_x1'])
    check_landed(cells, sizes, texts['cells'], texts['bias'])
    if landed_point(sizes) not in grid():
        raise SizingError('the landed point is not on the grid')

    work = Path(options.work or tempfile.mkdtemp(prefix='sizing.')).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.time()
    study = Study(work, options.pdk, texts, sizes, jobs)
    study.run()
    seconds = time.time() - start

    command = ' '.join(shlex.quote(word) for word in ['python3', 'benches/sizing/sizing.py'] + argv)
    Path(options.output).write_text(document(command, study, seconds))
    print(f'sizing: wrote {options.output} after {seconds:.0f} s and {study.runs} ngspice runs')
    if not options.work:
        shutil.rmtree(work)
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main(sys.argv[1:]))
    except SizingError as problem:
        print(f'sizing: {problem}', file=sys.stderr)
        sys.exit(1)
