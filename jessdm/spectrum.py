import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coefficients, measure, post

BAND = 50e3
SETTLE_CYCLES = 256
COUNTED_CYCLES = 4096
SINE_COLUMNS = ("time", "clk", "dout", "x1", "x2")

# A constant under the periodic Hann window falls into bins 0 and 1 only, and a
# coherent tone into its own bin and one either side. Bin 2 is noise.
DC_BINS = 2
TONE_HALF_WIDTH = 1


class SpectrumError(measure.DataError):
    pass


@dataclass(frozen=True)
class Spectrum:
    tone_bin: int
    band_bin: int
    noise_bins: int
    signal_dbfs: float
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float


def read_bitstream(path, length=None):
    """Bits of a file, as +1 and -1.

    The file holds 0/1 or +1/-1 values separated by any white space, one
    alphabet a file. A 1 (or +1) is +FS. With length given, the last length
    values are kept and a shorter file fails.
    """
    try:
        words = Path(path).read_text().split()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: not a text file") from None
    if not words:
        raise SpectrumError(f"{path}: holds no bits")

    alphabet = set(words)
    if "0" in alphabet and "-1" in alphabet:
        raise SpectrumError(f"{path}: mixes 0 and -1")
    if alphabet <= {"0", "1"}:
        bits = np.array([1.0 if word == "1" else -1.0 for word in words])
    elif alphabet <= {"+1", "1", "-1"}:
        bits = np.array([-1.0 if word == "-1" else 1.0 for word in words])
    else:
        allowed = {"0", "1", "+1", "-1"}
        index = next(index for index, word in enumerate(words) if word not in allowed)
        if index == len(words) - 1 and words[index] in ("+", "-"):
            raise SpectrumError(f"{path}: ends inside value {index + 1}; is the file truncated?")
        raise SpectrumError(f"{path}: value {index + 1} is '{words[index][:20]}', not 0/1 or +1/-1")

    if length is not None:
        if len(bits) < length:
            raise SpectrumError(f"{path}: holds {len(bits)} bits, {length} needed; is the file truncated?")
        bits = bits[-length:]
    return bits


def window(length, kind="hann"):
    if kind == "hann":
        # periodic form, which makes the coherent lobe exactly three bins
        return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    if kind == "rectangular":
        return np.ones(length)
    raise ValueError(f"unknown window '{kind}'")


def analyse(samples, fs=coefficients.FS, band=BAND, tone_bin=None, kind="hann"):
    """SNDR, HD2 and HD3 of a coherent tone in a record of samples in units of FS.

    Noise and distortion are summed over the bins up to band, less the DC bins
    and the tone's lobe. Harmonics are read as lobes of the same width at two
    and three times the tone bin, and are left in the SNDR.
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    band_bin = int(np.floor(band * length / fs + 1e-9))
    weights = window(length, kind)
    power = np.abs(np.fft.rfft(weights * samples)) ** 2

    lowest = DC_BINS + TONE_HALF_WIDTH
    highest = band_bin - TONE_HALF_WIDTH
    if highest < lowest:
        raise SpectrumError(f"{length} samples leave no room for a tone below {band:g} Hz")
    if tone_bin is None:
        tone_bin = lowest + int(np.argmax(power[lowest:highest + 1]))
    elif not lowest <= tone_bin <= highest:
        raise SpectrumError(f"tone bin {tone_bin} must lie from {lowest} to {highest}")

    def lobe(centre):
        return slice(centre - TONE_HALF_WIDTH, centre + TONE_HALF_WIDTH + 1)

    inband = np.zeros(len(power), dtype=bool)
    inband[DC_BINS:band_bin + 1] = True
    inband[lobe(tone_bin)] = False
    signal = float(np.sum(power[lobe(tone_bin)]))
    noise = float(np.sum(power[inband]))
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")

    def harmonic(order):
        centre = order * tone_bin
        if centre + TONE_HALF_WIDTH >= len(power):
            return float("nan")
        return 10 * np.log10(np.sum(power[lobe(centre)]) / signal)

    # a full-scale sine (amplitude 1) gives (length/2)^2 sum(w^2)/length in its lobe
    full_scale = 0.25 * length * np.sum(weights ** 2)
    return Spectrum(tone_bin=tone_bin, band_bin=band_bin, noise_bins=int(np.sum(inband)),
                    signal_dbfs=10 * np.log10(signal / full_scale), sndr_db=10 * np.log10(signal / noise),
                    hd2_dbc=harmonic(2), hd3_dbc=harmonic(3))


def tone_figures(result):
    return {"tone_bin": result.tone_bin, "signal_dbfs": result.signal_dbfs, "sndr_db": result.sndr_db,
            "hd2_dbc": result.hd2_dbc, "hd3_dbc": result.hd3_dbc}


def sine_figures(folder):
    """Figures of a modulator_sine run folder; writes its counted bits to bits.txt."""
    table = measure.read_table(folder / "sine.txt", SINE_COLUMNS)
    time = table["time"]
    period = 1 / coefficients.FS
    level = 0.5 * (np.max(table["clk"]) + np.min(table["clk"]))
    edges = measure.crossings(time, table["clk"], level)
    cycles = int(np.sum(edges + 0.5 * period <= time[-1]))
    figures = {"cycles": cycles}
    if cycles < SETTLE_CYCLES + COUNTED_CYCLES:
        return figures

    edges = measure.clock_edges(time, table["clk"], COUNTED_CYCLES, SETTLE_CYCLES)
    bitstream = measure.bits(time, table["dout"], edges, period)
    (folder / "bits.txt").write_text("".join(f"{bit}\n" for bit in bitstream))

    start, stop = edges[0], edges[-1] + period
    figures.update(tone_figures(analyse(2.0 * bitstream - 1)))
    figures.update({
        "x1_peak_v": measure.peak(time, table["x1"], start, stop),
        "x2_peak_v": measure.peak(time, table["x2"], start, stop),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.spectrum",
                                     description="SNDR, HD2 and HD3 of a bit stream, or of a modulator_sine run")
    parser.add_argument("bits", nargs="?", help="file of 0/1 or +1/-1 values")
    parser.add_argument("--post", action="store_true", help="read the modulator_sine run folder")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder for --post")
    parser.add_argument("--length", type=int, default=None, help="keep the last LENGTH bits")
    parser.add_argument("--tone-bin", type=int, default=None, help="default: the largest bin in the band")
    parser.add_argument("--fs", type=float, default=coefficients.FS)
    parser.add_argument("--band", type=float, default=BAND)
    args = parser.parse_args(argv)
    if args.post == (args.bits is not None):
        parser.error("give a bit file or --post")

    try:
        if args.post:
            folder = Path(args.dir)
            figures = sine_figures(folder)
            figures["cpu_min"] = post.cpu_seconds(folder / "run.log") / 60
            if "sndr_db" not in figures:
                measure.print_figures(figures)
                print(f"error: {folder / 'sine.txt'}: the run stopped after {figures['cycles']} of "
                      f"{SETTLE_CYCLES + COUNTED_CYCLES} cycles", file=sys.stderr)
                return 1
        else:
            figures = tone_figures(analyse(read_bitstream(args.bits, args.length), args.fs, args.band, args.tone_bin))
    except measure.DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
