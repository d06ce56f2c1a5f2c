"""Open the pin columns in a LEF that Magic wrote with -hide.

Usage: lefmetal3.py FILE.lef FILE.gds HALO_UM

Magic's -hide merges all Metal3 of a cell into one obstruction, which covers the Metal2 pins. The
Metal3 obstruction is written again as one rectangle for each stretch of the cell between the
Metal3-free columns, HALO_UM either side of every signal pin's track.
"""
import re
import sys

import klayout.db as db

METAL3 = (30, 0)
SUPPLIES = {'VDD', 'VSS', 'VBN'}


class LefError(Exception):
    pass


def pin_centres(text):
    centres = []
    for name, body in re.findall(r'(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$', text):
        if name in SUPPLIES:
            continue
        rects = re.findall(r'LAYER Metal2 ;\s*RECT ([-\d.]+) [-\d.]+ ([-\d.]+) [-\d.]+ ;', body)
        if not rects:
            raise LefError(f'pin {name} has no Metal2 rectangle')
        for x0, x1 in rects:
            centres.append((float(x0) + float(x1)) / 2.0)
    return sorted(centres)


def stretches(width, centres, halo):
    """The x ranges of the cell outside every pin column."""
    result = []
    start = 0.0
    for centre in centres:
        if centre - halo > start:
            result.append((start, centre - halo))
        start = max(start, centre + halo)
    if start < width:
        result.append((start, width))
    return result


def metal3_boxes(path, ranges):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise LefError(f'{path} is not a readable layout: {problem}') from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f'{path} has {len(tops)} top cells')
    layer = layout.find_layer(*METAL3)
    if layer is None:
        return []
    metal = db.Region(tops[0].begin_shapes_rec(layer)).merged()
    boxes = []
    dbu = layout.dbu
    covered = db.Region()
    for x0, x1 in ranges:
        window = db.Region(db.Box(round(x0 / dbu), metal.bbox().bottom, round(x1 / dbu), metal.bbox().top))
        inside = metal & window
        if inside.is_empty():
            continue
        covered += inside
        box = inside.bbox()
        boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    if not (metal - covered).is_empty():
        raise LefError('Metal3 lies in a pin column')
    return boxes


def rewrite(lef_path, gds_path, halo):
    with open(lef_path) as handle:
        text = handle.read()
    size = re.search(r'SIZE ([\d.]+) BY ([\d.]+) ;', text)
    if not size:
        raise LefError(f'{lef_path} has no SIZE')
    boxes = metal3_boxes(gds_path, stretches(float(size.group(1)), pin_centres(text), halo))
    block = re.search(r'(?m)^( *)LAYER Metal3 ;\n(?:\1  RECT [^\n]*\n)+', text)
    if not boxes:
        if block:
            raise LefError(f'{lef_path} has a Metal3 obstruction and the layout no Metal3')
        return 0
    if not block:
        raise LefError(f'{lef_path} has no Metal3 obstruction for the layout\'s Metal3')
    indent = block.group(1)
    lines = [f'{indent}LAYER Metal3 ;']
    lines += [f'{indent}  RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;' for x0, y0, x1, y1 in boxes]
    text = text[:block.start()] + '\n'.join(lines) + '\n' + text[block.end():]
    with open(lef_path, 'w') as handle:
        handle.write(text)
    return len(boxes)


if __name__ == '__main__':
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[2])
    try:
        count = rewrite(sys.argv[1], sys.argv[2], float(sys.argv[3]))
    except (OSError, ValueError, LefError) as problem:
        sys.exit(f'lefmetal3: {problem}')
    print(f'lefmetal3: {count} Metal3 obstructions in {sys.argv[1]}')
