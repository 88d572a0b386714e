from pathlib import Path

import numpy as np
import pytest

from jessdm import spectrum

CASES = Path(__file__).parent / "cases"


def tone(length, cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def dithered_bits(samples, seed):
    # with uniform dither over one LSB of the two levels, the mean of each bit is
    # the input and the error is white with variance 1 - x^2
    dither = np.random.default_rng(seed).uniform(-1, 1, len(samples))
    return np.where(samples + dither > 0, 1.0, -1.0)


def second_order_bits(length, cycles, amplitude, settle=256):
    first = second = 0.0
    out = []
    for index in range(length + settle):
        value = amplitude * np.sin(2 * np.pi * cycles * index / length)
        bit = 1.0 if second >= 0 else -1.0
        first += value - bit
        second += first - 2 * bit
        out.append(bit)
    return np.array(out[settle:])


# known answers

@pytest.mark.parametrize("amplitude", [0.25, 0.5, 0.8])
def test_dithered_bits_read_known_sndr(amplitude):
    length, cycles = 2 ** 18, 41
    result = spectrum.analyse(dithered_bits(tone(length, cycles, amplitude), seed=5))
    noise = (1 - amplitude ** 2 / 2) * 2 * result.noise_bins / length
    expected = 10 * np.log10(amplitude ** 2 / 2 / noise)
    assert result.tone_bin == cycles
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


def test_signal_level_in_dbfs():
    result = spectrum.analyse(tone(4096, 5, 0.5) + 1e-5 * np.random.default_rng(1).standard_normal(4096))
    assert result.signal_dbfs == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert spectrum.analyse(tone(4096, 5, 1.0) + 1e-5).signal_dbfs == pytest.approx(0, abs=0.01)


def test_harmonics_in_dbc():
    length, cycles = 4096, 5
    samples = tone(length, cycles, 0.5) + tone(length, 2 * cycles, 0.005, 1.0) + tone(length, 3 * cycles, 0.05, -2.0)
    samples += 1e-6 * np.random.default_rng(2).standard_normal(length)
    result = spectrum.analyse(samples)
    assert result.hd2_dbc == pytest.approx(-40.0, abs=0.01)
    assert result.hd3_dbc == pytest.approx(-20.0, abs=0.01)
    total = 10 * np.log10(0.5 ** 2 / (0.005 ** 2 + 0.05 ** 2))
    assert result.sndr_db == pytest.approx(total, abs=0.01)


def test_noise_of_one_bin_in_dbc():
    # a second tone carries noise of known power into one bin of the band
    length = 4096
    samples = tone(length, 5, 0.5) + tone(length, 20, 0.5e-3)
    assert spectrum.analyse(samples).sndr_db == pytest.approx(60.0, abs=0.01)


def test_second_order_stream():
    result = spectrum.analyse(second_order_bits(4096, 5, 0.5))
    assert result.tone_bin == 5
    assert result.band_bin == 32
    assert result.noise_bins == 28
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    assert 60 < result.sndr_db < 70
    assert result.hd3_dbc < -70


# bins left out

# Under the Hann window a coherent tone spreads 2/3 of its power into its own bin
# and 1/6 into each neighbour. A small tone next to an excluded bin therefore
# adds 5/6 or 1/6 of its power to a noise floor set by another small tone.
SMALL = 0.5e-3
FIVE_SIXTHS = 60 - 10 * np.log10(1 + 5 / 6)
ONE_SIXTH = 60 - 10 * np.log10(1 + 1 / 6)


def floor_60db(length=4096, cycles=5):
    return tone(length, cycles, 0.5) + tone(length, 20, SMALL)


def test_floor_60db():
    assert spectrum.analyse(floor_60db()).sndr_db == pytest.approx(60.0, abs=0.01)
    assert spectrum.analyse(floor_60db() + tone(4096, 25, SMALL)).sndr_db == pytest.approx(60 - 10 * np.log10(2), abs=0.01)


def test_dc_bins_are_zero_and_one():
    assert spectrum.analyse(floor_60db() + 0.3).sndr_db == pytest.approx(60.0, abs=0.01)
    assert spectrum.analyse(floor_60db() + tone(4096, 2, SMALL)).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)
    assert spectrum.analyse(floor_60db() + tone(4096, 1, SMALL)).sndr_db == pytest.approx(ONE_SIXTH, abs=0.01)


def test_tone_lobe_is_three_bins():
    samples = floor_60db(cycles=9)
    assert spectrum.analyse(samples + tone(4096, 11, SMALL)).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)
    assert spectrum.analyse(samples + tone(4096, 7, SMALL)).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)


def test_band_ends_at_bin_32():
    assert spectrum.analyse(floor_60db() + tone(4096, 32, SMALL)).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)
    assert spectrum.analyse(floor_60db() + tone(4096, 33, SMALL)).sndr_db == pytest.approx(ONE_SIXTH, abs=0.01)


def test_given_tone_bin():
    length = 4096
    samples = tone(length, 5, 0.5) + tone(length, 20, 0.5e-3)
    assert spectrum.analyse(samples, tone_bin=20).sndr_db < -50
    with pytest.raises(spectrum.SpectrumError, match="tone bin 2"):
        spectrum.analyse(samples, tone_bin=2)


# window

def test_rectangular_window_shows_leakage():
    # a large out-of-band tone off the bin grid, as a modulator's limit cycles give
    length = 4096
    samples = tone(length, 5, 0.5) + tone(length, 700.5, 0.3)
    samples += 1e-3 * np.random.default_rng(3).standard_normal(length)
    hann = spectrum.analyse(samples).sndr_db
    rectangular = spectrum.analyse(samples, kind="rectangular").sndr_db
    assert hann > 65
    assert hann - rectangular > 15


def test_window_is_periodic_hann():
    window = spectrum.window(8)
    assert window == pytest.approx([0, 0.1464466, 0.5, 0.8535534, 1, 0.8535534, 0.5, 0.1464466])


# files

def test_read_both_alphabets(tmp_path):
    (tmp_path / "a.txt").write_text("1 0 0\n1\n")
    (tmp_path / "b.txt").write_text("+1 -1\n-1 1\n")
    assert list(spectrum.read_bitstream(tmp_path / "a.txt")) == [1, -1, -1, 1]
    assert list(spectrum.read_bitstream(tmp_path / "b.txt")) == [1, -1, -1, 1]


def test_read_keeps_last_values(tmp_path):
    (tmp_path / "a.txt").write_text("0 0 1 1 0\n")
    assert list(spectrum.read_bitstream(tmp_path / "a.txt", length=3)) == [1, 1, -1]


def test_mixed_alphabets_fail(tmp_path):
    (tmp_path / "mixed.txt").write_text("0 1 -1\n")
    with pytest.raises(spectrum.SpectrumError, match="mixed.txt: mixes 0 and -1"):
        spectrum.read_bitstream(tmp_path / "mixed.txt")


def test_truncated_file_fails():
    path = CASES / "bits_truncated.txt"
    with pytest.raises(spectrum.SpectrumError, match="bits_truncated.txt: ends inside value .*truncated"):
        spectrum.read_bitstream(path)


def test_short_file_fails(tmp_path):
    text = (CASES / "bits_truncated.txt").read_text().rsplit(" ", 1)[0]
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(spectrum.SpectrumError, match="short.txt: holds 1498 bits, 4096 needed"):
        spectrum.read_bitstream(tmp_path / "short.txt", length=4096)


def test_garbled_file_fails():
    with pytest.raises(spectrum.SpectrumError, match="bits_garbled.txt: value 1235 is 'l'"):
        spectrum.read_bitstream(CASES / "bits_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="none.txt: no such file"):
        spectrum.read_bitstream(tmp_path / "none.txt")


def test_command_line(tmp_path, capsys):
    bits = second_order_bits(4096, 5, 0.5)
    (tmp_path / "bits.txt").write_text("\n".join("1" if bit > 0 else "0" for bit in bits) + "\n")
    assert spectrum.main([str(tmp_path / "bits.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["tone_bin"]) == 5
    assert float(printed["sndr_db"]) == pytest.approx(spectrum.analyse(bits).sndr_db, abs=1e-4)
    assert spectrum.main([str(CASES / "bits_garbled.txt")]) == 1
    assert "bits_garbled.txt" in capsys.readouterr().err


# bench post-processing

def write_sine_run(folder, bits, steps=8, period=156.25e-9, first_edge=10.25e-9):
    cycles = len(bits)
    time = first_edge - period / 2 + np.arange(cycles * steps + steps) * period / steps
    phase = (time - first_edge) / period
    clk = np.where(phase - np.floor(phase) < 0.5, 1.2, 0.0)
    held = np.clip(np.floor(phase - 0.25).astype(int), 0, cycles - 1)
    dout = np.where(bits[held] > 0, 1.2, 0.0)
    x1 = 0.2 * np.sin(2 * np.pi * phase / 64)
    x2 = -0.3 * np.cos(2 * np.pi * phase / 64)
    rows = np.column_stack((time, clk, dout, x1, x2))
    lines = ["time clk dout x1 x2"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "sine.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 4800\n")


def test_post_reads_a_run(tmp_path, capsys):
    bits = np.concatenate((second_order_bits(256, 1, 0.0), second_order_bits(4096, 5, 0.5)))
    write_sine_run(tmp_path, bits)
    assert spectrum.main(["--post", "--dir", str(tmp_path)]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    expected = spectrum.analyse(bits[256:])
    assert printed["cycles"] == 4352
    assert printed["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-4)
    assert printed["hd3_dbc"] == pytest.approx(expected.hd3_dbc, abs=1e-4)
    assert printed["x1_peak_v"] == pytest.approx(0.2, rel=1e-3)
    assert printed["x2_peak_v"] == pytest.approx(0.3, rel=1e-3)
    assert printed["cpu_min"] == 80
    assert (tmp_path / "bits.txt").read_text().split() == [str(int(bit > 0)) for bit in bits[256:]]


def test_post_of_a_stopped_run(tmp_path, capsys):
    write_sine_run(tmp_path, second_order_bits(840, 5, 0.5))
    assert spectrum.main(["--post", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "cycles = 840" in captured.out
    assert "sine.txt: the run stopped after 840 of 4352 cycles" in captured.err
