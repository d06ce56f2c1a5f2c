#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from fractions import Fraction
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DOC = ROOT / 'doc' / 'sizing.md'

CORNERS = {
    'tt': ('mos_tt', 'res_typ', 1.20, 25),
    'ss': ('mos_ss', 'res_wcs', 1.08, 125),
    'ss_cold': ('mos_ss', 'res_wcs', 1.08, -40),
}

# finger widths of the cells, in um
PAIR_FINGER = 5.0
TAIL_FINGER = 7.0

# the MOS capacitor of the capacitor variant, in um
CAPACITOR = {'w': 10.0, 'l': 2.0, 'ng': 2}

# limits of the rule and of the window, in V
VGS_OFF_LIMIT = 0.0
MARGIN_LIMIT = 0.050
SWING_LIMIT = 0.450

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
RESULT = re.compile(r'^sizing (\d+) ([a-z_0-9]+) (' + NUMBER + r')$')
PROBLEM = re.compile(r'^\s*(?:Error\b|.*\bfailed!\s*$|.*[Tt]imestep too small|.*simulation\(s\) aborted)')

GREATEST = {'vgs_off', 'delay'}
LEAST = {'swing', 'margin', 'ratio', 'shift'}


class SizingError(Exception):
    pass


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
    return [' '.join(line.split()) for line in match.group(0).splitlines() if line[:1] in ('X', 'x')]


def parameters(line):
    return dict(re.findall(r'(\w+)=([\d.]+)u?', line))


def chosen_point(cell_text):
    lines = {line.split()[0]: parameters(line) for line in devices(cell_text, 'cmlbuf_x1')}
    try:
        point = {
            'pair_w': float(lines['XM1']['w']), 'pair_l': float(lines['XM1']['l']),
            'tail_w': float(lines['XM3']['w']), 'tail_l': float(lines['XM3']['l']),
            'load_w': float(lines['XR1']['w']), 'load_l': float(lines['XR1']['l']),
            'shift_w': float(lines['XR3']['w']), 'shift_l': float(lines['XR3']['l']),
            'sink_w': float(lines['XM4']['w']),
        }
    except KeyError as missing:
        raise SizingError(f'cmlbuf_x1.cdl lacks {missing}') from None
    point.update(reference_scale=1.0, capacitor=False)
    return point


def fingers(width, finger):
    return max(1, round(width / finger))


def cell_values(point):
    capacitor = ''
    if point['capacitor']:
        size = f"w={number(CAPACITOR['w'])}u l={number(CAPACITOR['l'])}u ng={CAPACITOR['ng']} m=1"
        capacitor = ('\n* shifter capacitors\n'
                     f'XC1 Y dy Y VSS sg13_lv_nmos {size}\n'
                     f'XC2 Y_N dy_n Y_N VSS sg13_lv_nmos {size}\n')
    values = {
        'pair_w': number(point['pair_w']), 'pair_l': number(point['pair_l']),
        'pair_ng': fingers(point['pair_w'], PAIR_FINGER),
        'tail_w': number(point['tail_w']), 'tail_l': number(point['tail_l']),
        'tail_ng': fingers(point['tail_w'], TAIL_FINGER),
        'load_w': number(point['load_w']), 'load_l': number(point['load_l']),
        'shift_w': number(point['shift_w']), 'shift_l': number(point['shift_l']),
        'sink_w': number(point['sink_w']), 'sink_ng': fingers(point['sink_w'], TAIL_FINGER),
        'shift_cap': capacitor,
    }
    for ratio in (2, 4):
        values[f'clock{ratio}_w'] = number(ratio * point['pair_w'])
        values[f'clock{ratio}_ng'] = fingers(ratio * point['pair_w'], PAIR_FINGER)
    values['clock_w'], values['clock_ng'] = values['clock2_w'], values['clock2_ng']
    return values


def scaled_bias(bias_text, scale):
    """Scale the length of the reference resistor of cmlbias."""
    count = 0

    def scale_line(match):
        nonlocal count
        count += 1
        return match.group(1) + number(float(match.group(2)) * scale) + 'u'

    text = re.sub(r'^(XR[34] \S+ \S+ \S+ rppd w=\S+ l=)([\d.]+)u', scale_line, bias_text, flags=re.M)
    if count != 2:
        raise SizingError(f'cmlbias.cdl has {count} reference resistor segments, expected 2')
    return text


def sink_ratio(point):
    return Fraction(point['sink_w'] / point['tail_w']).limit_denominator(100)


def points(chosen):
    """The chosen point, one axis at a time around it, and the capacitor variant.

    Each entry is (axis, label, position on its axis, point)."""
    result = [('chosen', 'chosen', 0, {})]
    for width in (20, 30, 60):
        result.append(('pair', f'pair {width} um', width, {'pair_w': float(width)}))
    for scale in (0.9, 1.1, 1.2):
        result.append(('ratio', f'R_ref x {scale:g}', scale, {'reference_scale': scale}))
    for k in (Fraction(1, 32), Fraction(1, 10), Fraction(3, 20)):
        # shifter scaled with 1/k to hold d
        result.append(('sink', f'k {k}', k, {'sink_w': float(k * Fraction(chosen['tail_w'])),
                                             'shift_l': chosen['shift_l'] * float(sink_ratio(chosen) / k)}))
    for scale in (0.5, 1.5, 2.0):
        result.append(('shift', f'shifter x {scale:g}', scale, {'shift_l': chosen['shift_l'] * scale}))
    result.append(('capacitor', 'MOS capacitor', 1, {'capacitor': True}))
    return [(axis, label, position, dict(chosen, **change)) for axis, label, position, change in result]


def chosen_on_axis(axis, chosen):
    """Label and position of the chosen point in the table of one axis."""
    return {
        'pair': (f"pair {number(chosen['pair_w'])} um (chosen)", chosen['pair_w']),
        'ratio': ('R_ref x 1 (chosen)', 1),
        'sink': (f'k {sink_ratio(chosen)} (chosen)', sink_ratio(chosen)),
        'shift': ('shifter x 1 (chosen)', 1),
        'capacitor': ('no capacitor (chosen)', 0),
    }[axis]


def spiceinit(work, pdk):
    osdi = Path(pdk) / 'libs.tech' / 'ngspice' / 'osdi'
    lines = ['set num_threads=1', 'set ng_nomodcheck']
    lines += [f'osdi {osdi / name}' for name in ('mosvar.osdi', 'psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi')]
    (work / '.spiceinit').write_text('\n'.join(lines) + '\n')


def simulate(deck):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent))
    process = subprocess.run(['ngspice', '-b', deck.name], cwd=deck.parent, env=env,
                             capture_output=True, text=True)
    output = process.stdout + process.stderr
    deck.with_suffix('.log').write_text(output)
    if process.returncode != 0:
        raise SizingError(f'{deck.name}: ngspice exited with {process.returncode}')
    try:
        return read_figures(output)
    except SizingError as problem:
        raise SizingError(f'{deck.name}: {problem}') from None


STATIC_FIGURES = ['vgs_off_buf', 'vgs_off_load', 'swing_buf', 'ratio', 'shift', 'tail_margin_buf',
                  'sink_margin_buf', 'logic_buf']
for clock in (2, 4):
    STATIC_FIGURES += [f'vgs_off_clock{clock}', f'vgs_off_upper{clock}', f'swing_lat{clock}',
                       f'tail_margin_lat{clock}', f'sink_margin_lat{clock}', f'q_high{clock}']
STATES = (1, 2, 3, 4)
# stored value in track 1, hold 1, track 0 and hold 0
Q_HIGH = {1: 1.0, 2: 1.0, 3: 0.0, 4: 0.0}


def summarise(static, delay):
    require(static, STATIC_FIGURES, STATES)
    require(delay, ['delay_fo1', 'delay_fo4'], (1, 2))
    def every(*names):
        return [value for name in names for value in static[name].values()]

    row = {
        'vgs_off': worst('vgs_off', every(*[name for name in static if name.startswith('vgs_off')])),
        'clock2': worst('vgs_off', every('vgs_off_clock2')),
        'clock4': worst('vgs_off', every('vgs_off_clock4')),
        'swing': worst('swing', every('swing_buf', 'swing_lat2', 'swing_lat4')),
        'ratio': worst('ratio', every('ratio')),
        'shift': worst('shift', every('shift')),
        'tail_buf': worst('margin', every('tail_margin_buf')),
        'tail_lat': worst('margin', every('tail_margin_lat2', 'tail_margin_lat4')),
        'sink': worst('margin', every('sink_margin_buf', 'sink_margin_lat2', 'sink_margin_lat4')),
        'fo1': worst('delay', delay['delay_fo1'].values()),
        'fo4': worst('delay', delay['delay_fo4'].values()),
    }
    logic = all(value == 1.0 for value in static['logic_buf'].values())
    for clock in (2, 4):
        logic = logic and all(static[f'q_high{clock}'][state] == Q_HIGH[state] for state in STATES)
    row['logic'] = logic
    row['meets'] = (logic and row['vgs_off'] <= VGS_OFF_LIMIT and row['swing'] >= SWING_LIMIT
                    and min(row['tail_buf'], row['tail_lat'], row['sink']) >= MARGIN_LIMIT)
    return row


def run_point(work, templates, index, point, corner):
    mos, res, vdd, temperature = CORNERS[corner]
    stem = f'point{index:02d}_{corner}'
    cells = work / f'point{index:02d}_cells.cdl'
    bias = work / f'point{index:02d}_bias.cdl'
    corner_values = {
        'models': templates['models'], 'mos': mos, 'res': res, 'temp': temperature, 'vdd': number(vdd),
        'cells': cells, 'bias': bias, **cell_values(point),
    }
    figures = []
    for name in ('static', 'delay'):
        deck = work / f'{stem}_{name}.sp'
        deck.write_text(fill(templates[name], corner_values))
        figures.append(simulate(deck))
    return summarise(*figures)


def check_chosen(cell_text, template, chosen):
    """The filled template at the chosen point must be the cell's own netlist."""
    built = devices(fill(template, cell_values(chosen)), 'cmlbuf_x1')
    if built != devices(cell_text, 'cmlbuf_x1'):
        raise SizingError('benches/sizing/cells.cdl at the chosen point differs from cells/cmlbuf_x1.cdl')


def millivolts(value):
    return f'{1000 * value:+.0f}'


def table(rows, corners):
    head = ('| Point | Corner | VGS_off (mV) | Clock pair 2x (mV) | Clock pair 4x (mV) | Swing (mV) '
            '| Swing / VGS_rep | d (mV) | Tail margin (mV) | Stack tail margin (mV) | Sink margin (mV) '
            '| FO1 (ps) | FO4 (ps) | Meets |')
    lines = [head, '|' + '---|' * head.count(' | ') + '---|']
    for label, results in rows:
        for corner in corners:
            row = results[corner]
            meets = 'yes' if row['meets'] else ('no, logic' if not row['logic'] else 'no')
            lines.append(
                f"| {label} | {corner} | {millivolts(row['vgs_off'])} | {millivolts(row['clock2'])} "
                f"| {millivolts(row['clock4'])} | {1000 * row['swing']:.0f} | {row['ratio']:.2f} "
                f"| {1000 * row['shift']:.0f} | {1000 * row['tail_buf']:.0f} | {1000 * row['tail_lat']:.0f} "
                f"| {1000 * row['sink']:.0f} | {1e12 * row['fo1']:.0f} | {1e12 * row['fo4']:.0f} | {meets} |")
    return '\n'.join(lines)


def corner_worst(results):
    """Worst of each figure over the corners of one point."""
    kinds = {
        'vgs_off': 'vgs_off', 'clock2': 'vgs_off', 'clock4': 'vgs_off', 'swing': 'swing',
        'tail_buf': 'margin', 'tail_lat': 'margin', 'sink': 'margin', 'fo1': 'delay', 'fo4': 'delay',
    }
    summary = {name: worst(kind, [row[name] for row in results.values()]) for name, kind in kinds.items()}
    summary['window'] = worst('margin', [summary['tail_buf'], summary['tail_lat'], summary['sink']])
    summary['meets'] = all(row['meets'] for row in results.values())
    return summary


def verdict(chosen_results, others):
    """Sentences on whether the chosen point holds, whether another is clearly better, and what speed costs."""
    chosen = corner_worst(chosen_results)
    cold = chosen_results['ss_cold']
    sentences = []

    # clearly better by 10 mV of VGS_off with no less window
    better = []
    for label, results in others:
        other = corner_worst(results)
        if other['meets'] and other['vgs_off'] <= chosen['vgs_off'] - 0.010 and other['window'] >= chosen['window']:
            better.append((other['vgs_off'], label, other))

    margins = {'tail_buf': 'the tail margin of the buffer', 'tail_lat': 'the tail margin of the stack',
               'sink': 'the sink margin'}
    least, name, corner = min((row[name], name, corner) for corner, row in chosen_results.items()
                              for name in margins)
    if chosen['meets'] and not better:
        sentences += [
            'The study confirms the chosen point. It meets the rule and the window at tt, ss and ss_cold.',
            f"VGS_off is at most {millivolts(chosen['vgs_off'])} mV over every pair and state, the least swing is "
            f"{1000 * chosen['swing']:.0f} mV, and the least margin is {margins[name]} at {corner} "
            f"({1000 * least:.0f} mV).",
            'No swept point is clearly better, which here means at least 10 mV lower in VGS_off with no less '
            'margin over the three corners.',
        ]
    elif chosen['meets']:
        sentences.append(
            f"The chosen point meets the rule and the window at tt, ss and ss_cold, with VGS_off at most "
            f"{millivolts(chosen['vgs_off'])} mV and {margins[name]} at {corner} ({1000 * least:.0f} mV) as its "
            f"least margin, but it is not confirmed, because a swept point is clearly better.")
    else:
        sentences.append('The study does not confirm the chosen point, because it fails the rule, the window, '
                         'the swing or the logic at one corner at least.')
    for _, label, other in sorted(better, key=lambda item: item[0]):
        sentences.append(
            f"The point {label} is clearly better. Its VGS_off is at most {millivolts(other['vgs_off'])} mV, "
            f"{1000 * (chosen['vgs_off'] - other['vgs_off']):.0f} mV lower, its least margin is "
            f"{1000 * other['window']:.0f} mV ({1000 * (other['window'] - chosen['window']):+.0f} mV), and its FO4 "
            f"delay at the slowest corner is {1e12 * other['fo4']:.0f} ps against {1e12 * chosen['fo4']:.0f} ps.")

    sentences.append(
        f"At ss_cold the clock pair of the stack reaches {millivolts(cold['clock2'])} mV with clock devices of two "
        f"times the pair width and {millivolts(cold['clock4'])} mV with four times, and the stack's tail margin is "
        f"{1000 * cold['tail_lat']:.0f} mV.")

    # fastest point within the rule
    faster = [(corner_worst(results), label) for label, results in others]
    faster = [(other, label) for other, label in faster if other['meets'] and other['fo4'] < 0.9 * chosen['fo4']]
    if faster:
        other, label = min(faster, key=lambda item: item[0]['fo4'])
        sentences.append(
            f"The fastest swept point that still meets the rule and the window is {label}, with an FO4 delay of "
            f"{1e12 * other['fo4']:.0f} ps at the slowest corner against {1e12 * chosen['fo4']:.0f} ps "
            f"({100 * (1 - other['fo4'] / chosen['fo4']):.0f}% less). Its VGS_off is at most "
            f"{millivolts(other['vgs_off'])} mV, {1000 * (other['vgs_off'] - chosen['vgs_off']):.0f} mV closer to "
            f"the limit, and its least margin is {1000 * other['window']:.0f} mV.")
    return sentences


def describe_axis(axis, chosen, bias_text):
    reference = re.search(r'^XR3 \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u', bias_text, re.M)
    if not reference:
        raise SizingError('cmlbias.cdl has no reference resistor XR3')
    texts = {
        'pair': 'The input pair width is swept, and the clock devices of the stack follow at two and four times '
                'the pair width. The replica in cmlbias keeps its own width, so a pair of another width runs at '
                'another current density than the replica.',
        'ratio': f"The bias ratio is swept by scaling the length of both reference resistor segments of cmlbias "
                 f"(rppd {reference.group(1)} x {reference.group(2)} um each at the chosen point). The point is "
                 f"named by the scale, and the column Swing / VGS_rep gives the ratio that results.",
        'sink': f"The sink ratio k is swept around the chosen {sink_ratio(chosen)}. The shifter length is scaled "
                f"with 1/k, so that d stays near its chosen value.",
        'shift': f"The shift d is swept by scaling the shifter length (rppd {number(chosen['shift_w'])} x "
                 f"{number(chosen['shift_l'])} um at the chosen point).",
        'capacitor': f"An sg13_lv_nmos of {number(CAPACITOR['w'])} x {number(CAPACITOR['l'])} um in "
                     f"{CAPACITOR['ng']} fingers is placed across each shifter resistor of every buffer, with its "
                     f"gate on the drain and its source and drain on the output. The static levels do not change, "
                     f"because the capacitor carries no DC current.",
    }
    return texts[axis]


def document(command, chosen, bias_text, study, results, seconds, jobs):
    titles = {'pair': 'Input pair width', 'ratio': 'Bias ratio', 'sink': 'Sink ratio',
              'shift': 'Shift', 'capacitor': 'MOS capacitor across the shifter'}
    corners = list(CORNERS)
    others = [(label, results[index]) for index, (axis, label, _, _) in enumerate(study) if axis != 'chosen']
    lines = [
        f'<!-- Generated by benches/sizing/sizing.py, do not edit. Made by: {command} -->',
        '# Sizing study',
        '',
        'The sizing bench evaluates the level window of the library on schematic netlists. In each run every '
        'cmlbuf_x1 has the sizing under study, and VBN comes from cmlbias (cells/cmlbias.cdl). The two-level '
        'stack is the lower part of cmllat_x1. Its clock pair (CK, CK_N) steers the tail current into a sample '
        'pair (D, D_N) or into a hold pair whose gates sit on the shifted outputs Q and Q_N. The clock devices '
        'are two and four times the input pair width, and the tail, loads, shifters and sinks are those of the '
        'buffer.',
        '',
        f"The chosen point is the sizing of cells/cmlbuf_x1.cdl and cells/cmlbias.cdl, with a "
        f"{number(chosen['pair_w'])} um input pair, a sink of {sink_ratio(chosen)} of the tail, an rppd shifter of "
        f"{number(chosen['shift_w'])} x {number(chosen['shift_l'])} um and rppd loads of "
        f"{number(chosen['load_w'])} x {number(chosen['load_l'])} um. The bench checks that its buffer netlist "
        f"at this point equals the cell's. Each axis is swept on its own around the chosen point, at tt, ss "
        f"and ss_cold.",
        '',
        '## Chosen point',
        '',
        ' '.join(verdict(results[0], others)),
        '',
        table([('chosen', results[0])], corners),
        '',
    ]
    for axis in ('pair', 'ratio', 'sink', 'shift', 'capacitor'):
        label, position = chosen_on_axis(axis, chosen)
        rows = [(position, label, results[0])]
        rows += [(place, name, results[index]) for index, (kind, name, place, _) in enumerate(study)
                 if kind == axis]
        rows.sort(key=lambda row: row[0])
        lines += [f'## {titles[axis]}', '', describe_axis(axis, chosen, bias_text), '',
                  table([(name, runs) for _, name, runs in rows], corners), '']
    lines += [
        '## Method',
        '',
        'Each point runs two transient decks at each corner, benches/sizing/static.sp and '
        'benches/sizing/delay.sp, with the cells of benches/sizing/cells.cdl filled in for the point.',
        '',
        'In the static deck, ideal levels steer cmlbuf_x1 drivers for D and for the clock of each stack. The '
        'stacks track D = 1, hold it while D falls, track D = 0 and hold it while D rises, and the buffer sees '
        'both input states. Each state is read 24 ns after its last edge. VGS_off is the greatest VIL - V_tail '
        'over the buffer, its load, the clock pairs of both stacks and the upper pair that carries the tail '
        'current, in every state. An upper pair without current is not judged, because its common source node '
        'only floats. The tail margin is V_tail less the saturation voltage of the tail device (the vdss '
        'operating-point value of the PSP model). The sink margin is the low output level less the saturation '
        'voltage of the sink, taken the same way. The swing is the least differential output level of the '
        'buffer and both stacks, VGS_rep is the gate voltage of the replica in cmlbias, and d is the low drain '
        'level of the buffer less its low output level.',
        '',
        'In the delay deck, an ideal pulse passes one shaping stage into a cmlbuf_x1 driver, which drives the '
        'buffer under test. The buffer is loaded by one or by four cmlbuf_x1. The delay is the greater of the '
        'rising and the falling differential 50% crossing from the buffer input to its output.',
        '',
        'Each figure in the tables is the worst over the states and pairs at its corner. That is the greatest '
        'VGS_off and delay, and the least swing, ratio, d and margin. A point meets the rule and the window '
        f"(column Meets) when VGS_off is at most {1000 * VGS_OFF_LIMIT:.0f} mV, every margin is at least "
        f"{1000 * MARGIN_LIMIT:.0f} mV, the swing is at least {1000 * SWING_LIMIT:.0f} mV, and the buffer and both "
        'stacks hold the right logic value in every state.',
        '',
        '| Corner | MOS | rppd | VDD | Temperature |',
        '|---|---|---|---|---|',
        *[f'| {name} | {mos} | {res} | {vdd:.2f} V | {temp} C |'
          for name, (mos, res, vdd, temp) in CORNERS.items()],
        '',
        f'The study took {seconds / 60:.1f} minutes with {jobs} ngspice runs at a time.',
        '',
    ]
    return '\n'.join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description='Sizing study of cmlbuf_x1 and of the stack of cmllat_x1.')
    parser.add_argument('--jobs', type=int, default=2, help='ngspice runs at a time, at most 3')
    parser.add_argument('--work', help='folder for the decks and logs, a temporary folder if not given')
    parser.add_argument('--output', default=str(DOC), help='the document to write')
    parser.add_argument('--pdk', default=os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2'))
    options = parser.parse_args(argv)
    jobs = max(1, min(3, options.jobs))

    cell_text = (ROOT / 'cells' / 'cmlbuf_x1.cdl').read_text()
    bias_text = (ROOT / 'cells' / 'cmlbias.cdl').read_text()
    templates = {name: (HERE / f'{name}.sp').read_text() for name in ('static', 'delay')}
    templates['models'] = str(Path(options.pdk) / 'libs.tech' / 'ngspice' / 'models')
    cells_template = (HERE / 'cells.cdl').read_text()
    chosen = chosen_point(cell_text)
    check_chosen(cell_text, cells_template, chosen)

    work = Path(options.work or tempfile.mkdtemp(prefix='sizing.'))
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work, options.pdk)
    study = points(chosen)
    for index, (_, _, _, point) in enumerate(study):
        (work / f'point{index:02d}_cells.cdl').write_text(fill(cells_template, cell_values(point)))
        (work / f'point{index:02d}_bias.cdl').write_text(scaled_bias(bias_text, point['reference_scale']))

    start = time.time()
    results = [{} for _ in study]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {pool.submit(run_point, work, templates, index, point, corner): (index, corner)
                for index, (_, _, _, point) in enumerate(study) for corner in CORNERS}
        for run in concurrent.futures.as_completed(runs):
            index, corner = runs[run]
            try:
                results[index][corner] = run.result()
            except SizingError:
                for other in runs:
                    other.cancel()
                raise
            print(f'sizing: {study[index][1]} at {corner} done', flush=True)
    seconds = time.time() - start

    command = ' '.join(shlex.quote(word) for word in ['python3', 'benches/sizing/sizing.py'] + argv)
    Path(options.output).write_text(document(command, chosen, bias_text, study, results, seconds, jobs))
    print(f'sizing: wrote {options.output} after {seconds:.0f} s')
    if not options.work:
        shutil.rmtree(work)
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main(sys.argv[1:]))
    except SizingError as problem:
        print(f'sizing: {problem}', file=sys.stderr)
        sys.exit(1)
