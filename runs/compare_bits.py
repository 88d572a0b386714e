"""Bits of whole-modulator runs, written beside each run and compared exactly."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jessdm import coefficients, measure

PERIOD = 1 / coefficients.FS


def run_bits(folder, name):
    table = measure.read_table(folder / name, ("time", "clk", "dout"))
    time, clock, dout = table["time"], table["clk"], table["dout"]
    edges = measure.crossings(time, clock, 0.5 * (np.max(clock) + np.min(clock)))
    edges = edges[edges + 0.5 * PERIOD <= time[-1]]
    bits = measure.bits(time, dout, edges, PERIOD)
    text = "".join(str(bit) for bit in bits)
    (folder / "bits.txt").write_text(text + "\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 runs/compare_bits.py")
    parser.add_argument("reference", type=Path, help="run folder")
    parser.add_argument("others", type=Path, nargs="+", help="run folders")
    parser.add_argument("--file", default="modulator.txt")
    args = parser.parse_args(argv)

    reference = run_bits(args.reference, args.file)
    print(f"{args.reference}: {len(reference)} bits, {reference.count('1')} ones")
    failed = 0
    for folder in args.others:
        bits = run_bits(folder, args.file)
        common = min(len(bits), len(reference))
        differ = [index for index in range(common) if bits[index] != reference[index]]
        same = not differ and len(bits) == len(reference)
        first = f", first at cycle {differ[0]}" if differ else ""
        print(f"{folder}: {len(bits)} bits, {len(differ)} differ{first}, {'identical' if same else 'NOT identical'}")
        failed += not same
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
