import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coefficients, measure, post

BAND = 50e3
SETTLE_CYCLES = 256
COUNTED_CYCLES = 4096
TONE_BIN = 5
SINE_COLUMNS = ("time", "clk", "dout", "x1", "x2")

# A constant under the periodic Hann window falls into bins 0 and 1 only, and a
# coherent tone into its own bin and one either side. Bin 2 is noise.
DC_BINS = 2
TONE_HALF_WIDTH = 1

HEADER = re.compile(r"# bits (\d+)(?: tone_bin (\d+))?")
ALPHABETS = ({"0": -1.0, "1": 1.0}, {"-1": -1.0, "+1": 1.0})


class SpectrumError(measure.DataError):
    pass


@dataclass(frozen=True)
class Record:
    bits: np.ndarray
    tone_bin: int | None


@dataclass(frozen=True)
class Spectrum:
    tone_bin: int
    band_bin: int
    noise_bins: int
    signal_dbfs: float
    sndr_db: float
    noise_dbfs: float
    hd2_dbc: float | None
    hd3_dbc: float | None


def read_bitstream(path, length=None, tone_bin=None):
    """The record of a bit file, with its bits as +1 and -1.

    A record holds one value a line, either 0 and 1 or +1 and -1 throughout,
    and a 1 (or +1) is +FS. Lines that begin with # are comments. A header
    line ahead of the values states the number of bits and the bin of the
    test tone, in exactly the form "# bits 4096 tone_bin 5", or "# bits 4096"
    for a record without a tone. Only comments may come before it.

    A file without a header needs length, and tone_bin if the record has a
    tone. With a header, a length or tone_bin given must agree with it. A
    record that holds another number of bits than stated fails.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: not a text file") from None
    lines = text.splitlines()

    # header among the leading comments
    header = header_line = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].startswith("#"):
            break
        if words[:2] == ["#", "bits"]:
            header = HEADER.fullmatch(" ".join(words))
            if header is None:
                raise SpectrumError(f"{path}: line {number} is not a header of the form '# bits N tone_bin K'")
            header_line = number
            break

    if header:
        stated_length = int(header[1])
        stated_tone = None if header[2] is None else int(header[2])
        if length is not None and length != stated_length:
            raise SpectrumError(f"{path}: the header states {stated_length} bits, but {length} were given")
        if tone_bin is not None and tone_bin != stated_tone:
            stated = "no tone bin" if stated_tone is None else f"tone bin {stated_tone}"
            raise SpectrumError(f"{path}: the header states {stated}, but tone bin {tone_bin} was given")
        length, tone_bin = stated_length, stated_tone
    elif length is None:
        raise SpectrumError(f"{path}: has no header line '# bits N tone_bin K', so its length and tone bin "
                            f"must be given")

    # one value a line
    values = []
    alphabet = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if number == header_line:
            continue
        if not words:
            raise SpectrumError(f"{path}: line {number} is empty")
        if words[0].startswith("#"):
            if HEADER.fullmatch(" ".join(words)):
                where = "a second header" if header else "a header after the values"
                raise SpectrumError(f"{path}: line {number} is {where}; are two records joined?")
            continue
        if len(words) > 1:
            raise SpectrumError(f"{path}: line {number} holds {len(words)} values, not one")
        word = words[0]
        if alphabet is None:
            alphabet = next((choice for choice in ALPHABETS if word in choice), None)
        if alphabet is not None and word in alphabet:
            values.append(alphabet[word])
        elif any(word in choice for choice in ALPHABETS):
            raise SpectrumError(f"{path}: mixes 0/1 and +1/-1 (line {number} is '{word}')")
        elif number == len(lines) and not text.endswith("\n"):
            raise SpectrumError(f"{path}: ends inside line {number}; is the file truncated?")
        else:
            raise SpectrumError(f"{path}: line {number} is '{word[:20]}', not 0, 1, +1 or -1")

    if not values:
        raise SpectrumError(f"{path}: holds no bits")
    if len(values) != length:
        hint = "; is the file truncated?" if len(values) < length else ""
        raise SpectrumError(f"{path}: holds {len(values)} bits, {length} stated{hint}")
    return Record(np.array(values), tone_bin)


def write_bitstream(path, bits, tone_bin, comment=None):
    """Writes bits (0/1, +1/-1 or booleans) as a record for read_bitstream.

    Each line of comment comes first, after "# ", so that a stored record can
    name the command that wrote it on its first line. The header follows,
    "# bits N tone_bin K" with N the number of bits and K the bin of the tone,
    or "# bits N" when tone_bin is None. Then come the bits, one 0 or 1 a line.
    """
    values = np.asarray(bits)
    notes = (comment or "").splitlines()
    if values.ndim != 1 or len(values) == 0:
        raise SpectrumError(f"{path}: no bits to write")
    if not (np.all(np.isin(values, (0, 1))) or np.all(np.isin(values, (-1, 1)))):
        raise SpectrumError(f"{path}: bits to write must be 0/1 or +1/-1")
    if tone_bin is not None and (int(tone_bin) != tone_bin or tone_bin < 0):
        raise SpectrumError(f"{path}: tone bin {tone_bin} is not a bin")
    # a comment line that starts with "bits" would read as a header
    if any(note.split()[:1] == ["bits"] for note in notes):
        raise SpectrumError(f"{path}: a comment line may not start with 'bits'")

    lines = [f"# {note}" for note in notes]
    lines.append(f"# bits {len(values)}" + ("" if tone_bin is None else f" tone_bin {int(tone_bin)}"))
    lines += ["1" if value > 0 else "0" for value in values]
    Path(path).write_text("\n".join(lines) + "\n")


def window(length, kind="hann"):
    if kind == "hann":
        # periodic form, which makes the coherent lobe exactly three bins
        return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    if kind == "rectangular":
        return np.ones(length)
    raise ValueError(f"unknown window '{kind}'")


def analyse(samples, tone_bin, fs=coefficients.FS, band=BAND, kind="hann"):
    """SNDR, in-band noise, HD2 and HD3 of a coherent tone at tone_bin, in a record of samples in units of FS.

    Noise and distortion are summed over the bins up to band, less the DC bins
    and the tone's lobe. Harmonics are read as lobes of the same width at two
    and three times the tone bin, and are left in the SNDR. The in-band noise
    leaves out the lobes of the harmonics in the band as well. A harmonic above
    the band has no figure (None).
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
        raise SpectrumError("no tone bin given")
    if not lowest <= tone_bin <= highest:
        raise SpectrumError(f"tone bin {tone_bin} of {length} must lie from {lowest} to {highest}")

    def lobe(centre):
        return slice(centre - TONE_HALF_WIDTH, centre + TONE_HALF_WIDTH + 1)

    inband = np.zeros(len(power), dtype=bool)
    inband[DC_BINS:band_bin + 1] = True
    inband[lobe(tone_bin)] = False
    signal = float(np.sum(power[lobe(tone_bin)]))
    noise = float(np.sum(power[inband]))
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")

    # harmonics in the band
    harmonics = {order: order * tone_bin for order in (2, 3) if order * tone_bin <= band_bin}
    floor = inband.copy()
    for centre in harmonics.values():
        floor[lobe(centre)] = False
    floor_power = float(np.sum(power[floor]))
    if floor_power <= 0:
        raise SpectrumError("no noise in the band besides the harmonics")

    def harmonic(order):
        if order not in harmonics:
            return None
        return 10 * np.log10(np.sum(power[lobe(harmonics[order])]) / signal)

    # a full-scale sine (amplitude 1) gives (length/2)^2 sum(w^2)/length in its lobe
    full_scale = 0.25 * length * np.sum(weights ** 2)
    return Spectrum(tone_bin=tone_bin, band_bin=band_bin, noise_bins=int(np.sum(inband)),
                    signal_dbfs=10 * np.log10(signal / full_scale), sndr_db=10 * np.log10(signal / noise),
                    noise_dbfs=10 * np.log10(floor_power / full_scale), hd2_dbc=harmonic(2), hd3_dbc=harmonic(3))


def tone_figures(result):
    figures = {"tone_bin": result.tone_bin, "signal_dbfs": result.signal_dbfs, "sndr_db": result.sndr_db,
               "noise_dbfs": result.noise_dbfs}
    if result.hd2_dbc is not None:
        figures["hd2_dbc"] = result.hd2_dbc
    if result.hd3_dbc is not None:
        figures["hd3_dbc"] = result.hd3_dbc
    return figures


def sine_figures(folder, tone_bin=TONE_BIN):
    """Figures of a modulator_sine run folder with its tone at tone_bin; writes its counted bits to bits.txt."""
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
    write_bitstream(folder / "bits.txt", bitstream, tone_bin,
                    f"counted bits of {folder / 'sine.txt'} after {SETTLE_CYCLES} settling cycles")

    start, stop = edges[0], edges[-1] + period
    figures.update(tone_figures(analyse(2.0 * bitstream - 1, tone_bin)))
    figures.update({
        "x1_peak_v": measure.peak(time, table["x1"], start, stop),
        "x2_peak_v": measure.peak(time, table["x2"], start, stop),
    })
    return figures


def deck_tone_bin():
    """Tone bin of the modulator_sine run, from $SIGNOFF_TONE_CYCLES and $SIGNOFF_COUNTED where set."""
    values = {}
    for name, default in (("counted", COUNTED_CYCLES), ("tone_cycles", TONE_BIN)):
        text = os.environ.get(f"SIGNOFF_{name.upper()}", str(default))
        try:
            values[name] = float(text)
        except ValueError:
            raise SpectrumError(f"{name} = '{text}' is not a number") from None
    if values["counted"] != COUNTED_CYCLES:
        raise SpectrumError(f"the deck counts {values['counted']:g} cycles, but {COUNTED_CYCLES} are analysed")
    if values["tone_cycles"] != int(values["tone_cycles"]):
        raise SpectrumError(f"tone_cycles = {values['tone_cycles']:g} is not a whole number of cycles")
    return int(values["tone_cycles"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m jessdm.spectrum",
        description="SNDR, in-band noise, HD2 and HD3 of a bit record, or of a modulator_sine run",
        epilog="A record without a header line needs --length and --tone-bin. At the default --fs and --band, "
               "the tone of N bits must lie from bin 3 to N/128 - 1. HD2 or HD3 is omitted when the harmonic "
               "lies above the band.")
    parser.add_argument("bits", nargs="?", help="record of 0/1 or +1/-1 values, one a line")
    parser.add_argument("--post", action="store_true",
                        help="read the modulator_sine run folder, with the tone from $SIGNOFF_TONE_CYCLES "
                             f"(default {TONE_BIN})")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder for --post")
    parser.add_argument("--length", type=int, default=None, help="number of bits of a record without a header")
    parser.add_argument("--tone-bin", type=int, default=None, help="tone bin of a record without a header")
    parser.add_argument("--fs", type=float, default=coefficients.FS)
    parser.add_argument("--band", type=float, default=BAND)
    args = parser.parse_args(argv)
    if args.post == (args.bits is not None):
        parser.error("give a bit file or --post")
    if args.post and (args.length is not None or args.tone_bin is not None):
        parser.error("--length and --tone-bin go with a bit file")

    try:
        if args.post:
            folder = Path(args.dir)
            figures = sine_figures(folder, deck_tone_bin())
            statistics = post.run_statistics(folder / "run.log")
            figures["cpu_min"] = statistics.pop("cpu_s") / 60
            figures.update(statistics)
            if "sndr_db" not in figures:
                measure.print_figures(figures)
                print(f"error: {folder / 'sine.txt'}: the run stopped after {figures['cycles']} of "
                      f"{SETTLE_CYCLES + COUNTED_CYCLES} cycles", file=sys.stderr)
                return 1
        else:
            record = read_bitstream(args.bits, args.length, args.tone_bin)
            if record.tone_bin is None:
                raise SpectrumError(f"{args.bits}: no tone bin in the header or from --tone-bin")
            try:
                result = analyse(record.bits, record.tone_bin, args.fs, args.band)
            except SpectrumError as error:
                raise SpectrumError(f"{args.bits}: {error}") from None
            figures = tone_figures(result)
    except measure.DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
