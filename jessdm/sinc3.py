"""Bit-exact reference of the sinc3 decimator by 64, and its benches."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

RATIO = 64
ORDER = 3
WIDTH = 20
FULL_SCALE = RATIO ** ORDER

# the integrators are chained through registers, and the combs read the last
# one before the decimating edge, so a word lags its newest bit by 3 edges
LATENCY = 3

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sinc3_decimator.sv"
HARNESS = ROOT / "rtl" / "bench" / "sinc3_harness.cpp"
RESET_BENCH = ROOT / "rtl" / "bench" / "sinc3_reset_bench.sv"
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "decimator"

# cases whose words are known from the fourth word after a reset on
KNOWN_ANSWERS = {
    "decimator_ones": FULL_SCALE,
    "decimator_zeros": -FULL_SCALE,
    "decimator_alternating": 0,
}
SETTLED_WORD = 3
RESET_EDGES = 2


class BenchError(measure.DataError):
    pass


def wrap(values, width=WIDTH):
    """Two's-complement wrap of integers to width bits."""
    half = 1 << (width - 1)
    return ((np.asarray(values, dtype=np.int64) + half) & ((1 << width) - 1)) - half


def decimate(bits, width=WIDTH):
    """Words of the cascade of integrators and combs for bits (0/1) after a reset.

    Word m is taken at edge 64 m + 63, counted from the first edge after the
    reset, and every register wraps at width bits as in the RTL.
    """
    step = np.where(np.asarray(bits) > 0, 1, -1).astype(np.int64)

    # value of each integrator after every edge
    integrator1 = wrap(np.cumsum(step), width)
    integrator2 = wrap(np.cumsum(np.concatenate(([0], integrator1[:-1]))), width)
    integrator3 = wrap(np.cumsum(np.concatenate(([0], integrator2[:-1]))), width)

    # the combs see integrator3 as it stood before the decimating edge
    edges = np.arange(RATIO - 1, len(step), RATIO)
    value = integrator3[edges - 1] if len(edges) else np.zeros(0, dtype=np.int64)
    for _ in range(ORDER):
        value = wrap(value - np.concatenate(([0], value[:-1])), width)
    return value


def coefficients():
    """The 190 taps of sinc3 by 64, summing to 2**18."""
    taps = np.ones(1, dtype=np.int64)
    for _ in range(ORDER):
        taps = np.convolve(taps, np.ones(RATIO, dtype=np.int64))
    return taps


def convolve(bits):
    """Words from a direct FIR of the sinc3 taps, without wrap, aligned with decimate."""
    step = np.where(np.asarray(bits) > 0, 1, -1).astype(np.int64)
    full = np.convolve(step, coefficients())
    edges = np.arange(RATIO - 1, len(step), RATIO)
    return full[edges - LATENCY]


# case files

def read_case(path):
    """Symbols of a case file: 1 and 0 are bits (+1 and -1 are taken too), r is a cycle under reset.

    Symbols are separated by white space, and lines that start with # are comments.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: not a text file") from None

    symbols = []
    meaning = {"1": "1", "+1": "1", "0": "0", "-1": "0", "r": "r"}
    for number, line in enumerate(lines, start=1):
        if line.lstrip().startswith("#"):
            continue
        for word in line.split():
            if word not in meaning:
                raise BenchError(f"{path}:{number}: '{word[:20]}' is not 0, 1, +1, -1 or r")
            symbols.append(meaning[word])
    if "0" not in symbols and "1" not in symbols:
        raise BenchError(f"{path}: holds no bits")
    return "".join(symbols)


def expected_words(symbols):
    """Reference words as {edge: word}, edges counted over all symbols."""
    words = {}
    start = None
    for edge, symbol in enumerate(symbols + "r"):
        if symbol == "r":
            if start is not None:
                bits = [1 if bit == "1" else 0 for bit in symbols[start:edge]]
                for index, word in enumerate(decimate(bits)):
                    words[start + RATIO * index + RATIO - 1] = int(word)
            start = None
        elif start is None:
            start = edge
    return words


def known_answer_edges(symbols):
    """Edges of the words from the fourth on after each reset."""
    edges = sorted(expected_words(symbols))
    resets = [edge for edge, symbol in enumerate(symbols) if symbol == "r"]
    chosen = []
    for edge in edges:
        last_reset = max(reset for reset in resets if reset < edge)
        if (edge - last_reset - 1) // RATIO >= SETTLED_WORD:
            chosen.append(edge)
    return chosen


def compare(symbols, got, known=None):
    """Failed words and compared words.

    A word fails if it differs from the reference, is missing or extra, or
    misses its known answer.
    """
    want = expected_words(symbols)
    settled = set(known_answer_edges(symbols)) if known is not None else set()
    failures = len(got.keys() - want.keys())
    for edge, word in want.items():
        if got.get(edge) != word or (edge in settled and got[edge] != known):
            failures += 1
    return failures, len(want.keys() & got.keys())


# generated cases

def second_order_stream(length, cycles, amplitude, seed, dither=1e-3):
    """Bits of an ideal second-order loop with a sine of cycles over length and gaussian dither."""
    noise = np.random.default_rng(seed).normal(0, dither, length)
    first = second = 0.0
    bits = []
    for index in range(length):
        value = amplitude * math.sin(2 * math.pi * cycles * index / length) + noise[index]
        bit = 1 if second >= 0 else -1
        first += value - bit
        second += first - 2 * bit
        bits.append(bit)
    return [1 if bit > 0 else 0 for bit in bits]


def make_case(kind, length, seed):
    rng = np.random.default_rng(seed)
    if kind == "ones":
        return "1" * length
    if kind == "zeros":
        return "0" * length
    if kind == "alternating":
        return "10" * (length // 2)
    if kind == "random":
        return "".join("1" if bit else "0" for bit in rng.integers(0, 2, length))
    if kind == "reset":
        # reset taken in the middle of a word, off the 64-edge grid
        first = length // 2 + 37
        bits = "".join("1" if bit else "0" for bit in rng.integers(0, 2, length))
        return bits[:first] + "rrr" + bits[first:]
    if kind == "modulator":
        return "".join(str(bit) for bit in second_order_stream(length, 3, 0.5, seed))
    raise ValueError(f"unknown case kind '{kind}'")


def write_case(kind, length, seed, out):
    symbols = make_case(kind, length, seed)
    command = f"python3 -m jessdm.sinc3 case {kind} --length {length} --seed {seed}"
    if kind == "modulator":
        command += " (ideal second-order loop, 0.5 FS sine of 3 cycles over the record, 1e-3 FS gaussian dither)"
    out.write(f"# {command}\n")
    for start in range(0, len(symbols), RATIO):
        out.write(" ".join(symbols[start:start + RATIO]) + "\n")


# benches

def run(command, what, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{what}: {command[0]} not found") from None
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError(f"{what}: {command[0]} exited with {result.returncode}")
    return result.stdout


def build_harness(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "-Wno-DECLFILENAME",
         "--Mdir", str(folder), "-o", "sinc3_harness", str(RTL), str(HARNESS)], "verilator build")
    return folder / "sinc3_harness"


def parse_harness(text, length):
    words = {}
    lines = text.splitlines()
    if not lines or lines[-1] != f"edges {length}":
        raise BenchError(f"harness did not read all {length} edges (last line: '{lines[-1] if lines else ''}')")
    for line in lines[:-1]:
        fields = line.split()
        try:
            edge, word = int(fields[0]), int(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"harness printed '{line[:60]}'") from None
        if len(fields) != 2 or edge in words:
            raise BenchError(f"harness printed '{line[:60]}'")
        words[edge] = word
    return words


def bench(paths, folder=BUILD / "bench"):
    cases = [(path, "r" * RESET_EDGES + read_case(path)) for path in paths]
    harness = build_harness(folder)
    failures = words = 0
    for path, symbols in cases:
        edges = folder / (Path(path).stem + ".edges")
        edges.write_text(symbols + "\n")
        got = parse_harness(run([str(harness), str(edges)], f"harness on {path}"), len(symbols))
        case_failures, case_words = compare(symbols, got, KNOWN_ANSWERS.get(Path(path).stem))
        print(f"{Path(path).name}: {case_words} words compared, {case_failures} failures")
        failures += case_failures
        words += case_words
    return failures, words


def reset_test(folder=BUILD / "reset"):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "sinc3_reset_bench.vvp"
    run(["iverilog", "-g2012", "-o", str(program), str(RTL), str(RESET_BENCH)], "iverilog build")
    text = run(["vvp", "-n", str(program)], "vvp")
    found = [line for line in text.splitlines() if line.startswith("unknown_outputs = ")]
    samples = [line for line in text.splitlines() if line.startswith("samples = ")]
    if len(found) != 1 or len(samples) != 1:
        raise BenchError(f"reset test printed no single unknown_outputs and samples line:\n{text[-2000:]}")
    try:
        return int(found[0].split("=")[1]), int(samples[0].split("=")[1])
    except ValueError:
        raise BenchError(f"reset test printed '{found[0]}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.sinc3", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    bench_parser = commands.add_parser("bench", help="Verilator bench against the reference")
    bench_parser.add_argument("streams", nargs="*", help="more stream files, after tests/cases/decimator_*.txt")
    commands.add_parser("reset", help="Icarus reset test from an unknown state")
    case_parser = commands.add_parser("case", help="write a generated case to stdout")
    case_parser.add_argument("kind", choices=("ones", "zeros", "alternating", "random", "reset", "modulator"))
    case_parser.add_argument("--length", type=int, required=True)
    case_parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    if args.command == "case":
        write_case(args.kind, args.length, args.seed, sys.stdout)
        return 0

    try:
        if args.command == "bench":
            paths = sorted(CASES.glob("decimator_*.txt")) + [Path(path) for path in args.streams]
            if not paths:
                raise BenchError(f"no case files in {CASES}")
            failures, words = bench(paths)
            if words == 0:
                raise BenchError("no words compared")
            print(f"words = {words}")
            print(f"failures = {failures}")
        else:
            unknown, samples = reset_test()
            print(f"samples = {samples}")
            print(f"unknown_outputs = {unknown}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
