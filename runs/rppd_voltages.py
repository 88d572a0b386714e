"""Terminal-to-bulk voltages of every rppd in a run, read from its ascii rawfiles."""
import os
import sys
from pathlib import Path


def logical_lines(path, seen=None):
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(';')[0].rstrip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
            continue
        lower = line.lower()
        if lower.startswith('.include'):
            target = path.parent / line.split()[1].strip('"\'')
            if target.exists():
                lines.extend(logical_lines(target, seen))
            continue
        lines.append(lower)
    return lines


def read_netlist(path):
    subckts, top, stack = {}, [], []
    for line in logical_lines(path):
        words = line.split()
        if words[0] == '.subckt':
            ports = [word for word in words[2:] if '=' not in word]
            stack.append((words[1], ports, []))
        elif words[0] == '.ends':
            name, ports, body = stack.pop()
            subckts[name] = (ports, body)
        elif words[0].startswith('x'):
            (stack[-1][2] if stack else top).append(words)
    return subckts, top


def rppd_instances(subckts, lines, prefix='', mapping=None):
    mapping = mapping or {}
    found = []
    for words in lines:
        plain = [word for word in words if '=' not in word]
        name, nodes, cell = plain[0], plain[1:-1], plain[-1]
        resolved = [node if node == '0' else mapping.get(node, prefix + node) for node in nodes]
        if cell == 'rppd':
            found.append((prefix + name, resolved))
        elif cell in subckts:
            ports, body = subckts[cell]
            inner = dict(zip(ports, resolved))
            found.extend(rppd_instances(subckts, body, prefix + name + '.', inner))
    return found


def read_raw(path):
    text = path.read_text().splitlines()
    count = int(next(line for line in text if line.startswith('No. Variables:')).split(':')[1])
    points = int(next(line for line in text if line.startswith('No. Points:')).split(':')[1])
    start = text.index('Variables:') + 1
    names = [text[start + index].split()[1].lower() for index in range(count)]
    values = []
    for line in text[text.index('Values:') + 1:]:
        words = line.split()
        values.extend(float(word.split(',')[0]) for word in (words[1:] if len(words) == 2 and len(values) % count == 0 else words))
    columns = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith('v(') else name
        columns[key] = [values[row * count + index] for row in range(points)]
    return columns


def voltage(columns, node, row):
    return 0.0 if node == '0' else columns[node][row]


def main():
    folder = Path(os.environ.get('SIGNOFF_DIR', '.'))
    subckts, top = read_netlist(folder / 'run.sp')
    instances = rppd_instances(subckts, top)
    lowest, highest = float('inf'), float('-inf')
    for raw in sys.argv[1:]:
        columns = read_raw(folder / raw)
        rows = len(next(iter(columns.values())))
        print(f'{raw}: {rows} solutions, rppd terminal-to-bulk voltages (first solution, range)')
        for name, (first, second, bulk) in instances:
            spans = []
            for node in (first, second):
                series = [voltage(columns, node, row) - voltage(columns, bulk, row) for row in range(rows)]
                lowest, highest = min(lowest, min(series)), max(highest, max(series))
                spans.append(f'{series[0]:8.4f} [{min(series):.4f}, {max(series):.4f}]')
            print(f'  {name:24s} {first}-{bulk}: {spans[0]}   {second}-{bulk}: {spans[1]}')
    print(f'rppd_instances = {len(instances)}')
    print(f'rppd_lowest_v = {lowest:.6g}')
    print(f'rppd_highest_v = {highest:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
