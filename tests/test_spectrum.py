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


def printed(capsys):
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return {name: float(value) for name, value in figures.items()}, captured.err


def zero_one_lines(bits):
    return ["1" if bit > 0 else "0" for bit in bits]


# known answers

@pytest.mark.parametrize("amplitude", [0.25, 0.5, 0.8])
def test_dithered_bits_read_known_sndr(amplitude):
    length, cycles = 2 ** 18, 41
    result = spectrum.analyse(dithered_bits(tone(length, cycles, amplitude), seed=5), tone_bin=cycles)
    noise = (1 - amplitude ** 2 / 2) * 2 * result.noise_bins / length
    expected = 10 * np.log10(amplitude ** 2 / 2 / noise)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(amplitude), abs=0.1)
    assert result.sndr_db == pytest.approx(expected, abs=0.5)

    # the in-band noise leaves out the lobes of both harmonics, six bins
    floor = (1 - amplitude ** 2 / 2) * 2 * (result.noise_bins - 6) / length
    assert result.noise_dbfs == pytest.approx(10 * np.log10(floor / 0.5), abs=0.5)


def test_signal_level_in_dbfs():
    result = spectrum.analyse(tone(4096, 5, 0.5) + 1e-5 * np.random.default_rng(1).standard_normal(4096), tone_bin=5)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert spectrum.analyse(tone(4096, 5, 1.0) + 1e-5, tone_bin=5).signal_dbfs == pytest.approx(0, abs=0.01)


def test_harmonics_in_dbc():
    length, cycles = 4096, 5
    samples = tone(length, cycles, 0.5) + tone(length, 2 * cycles, 0.005, 1.0) + tone(length, 3 * cycles, 0.05, -2.0)
    samples += 1e-6 * np.random.default_rng(2).standard_normal(length)
    result = spectrum.analyse(samples, tone_bin=cycles)
    assert result.hd2_dbc == pytest.approx(-40.0, abs=0.01)
    assert result.hd3_dbc == pytest.approx(-20.0, abs=0.01)
    total = 10 * np.log10(0.5 ** 2 / (0.005 ** 2 + 0.05 ** 2))
    assert result.sndr_db == pytest.approx(total, abs=0.01)


def test_noise_of_one_bin_in_dbc():
    # a second tone carries noise of known power into one bin of the band
    length = 4096
    samples = tone(length, 5, 0.5) + tone(length, 20, 0.5e-3)
    assert spectrum.analyse(samples, tone_bin=5).sndr_db == pytest.approx(60.0, abs=0.01)


def test_in_band_noise_leaves_out_tone_and_harmonics():
    length = 4096
    samples = tone(length, 5, 0.5) + tone(length, 10, 0.005, 1.0) + tone(length, 15, 0.05, -2.0)
    samples += tone(length, 20, 0.5e-3)
    result = spectrum.analyse(samples, tone_bin=5)
    assert result.noise_dbfs == pytest.approx(20 * np.log10(0.5e-3), abs=0.01)
    assert result.sndr_db == pytest.approx(10 * np.log10(0.5 ** 2 / (0.005 ** 2 + 0.05 ** 2 + 0.5e-6 ** 2)), abs=0.01)


def test_in_band_noise_keeps_bins_of_harmonics_above_the_band():
    # tone 13 puts HD2 on bin 26, in the band, and HD3 on bin 39, above it
    length = 4096
    samples = tone(length, 13, 0.5) + tone(length, 26, 0.005) + tone(length, 20, 0.5e-3)
    result = spectrum.analyse(samples, tone_bin=13)
    assert result.noise_dbfs == pytest.approx(20 * np.log10(0.5e-3), abs=0.01)
    assert result.hd2_dbc == pytest.approx(-40.0, abs=0.01)
    assert result.hd3_dbc is None


def test_second_order_stream():
    result = spectrum.analyse(second_order_bits(4096, 5, 0.5), tone_bin=5)
    assert result.tone_bin == 5
    assert result.band_bin == 32
    assert result.noise_bins == 28
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    assert 60 < result.sndr_db < 70
    assert result.noise_dbfs < result.signal_dbfs - result.sndr_db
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
    assert spectrum.analyse(floor_60db(), tone_bin=5).sndr_db == pytest.approx(60.0, abs=0.01)
    samples = floor_60db() + tone(4096, 25, SMALL)
    assert spectrum.analyse(samples, tone_bin=5).sndr_db == pytest.approx(60 - 10 * np.log10(2), abs=0.01)


def test_dc_bins_are_zero_and_one():
    assert spectrum.analyse(floor_60db() + 0.3, tone_bin=5).sndr_db == pytest.approx(60.0, abs=0.01)
    samples = floor_60db() + tone(4096, 2, SMALL)
    assert spectrum.analyse(samples, tone_bin=5).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)
    samples = floor_60db() + tone(4096, 1, SMALL)
    assert spectrum.analyse(samples, tone_bin=5).sndr_db == pytest.approx(ONE_SIXTH, abs=0.01)


def test_tone_lobe_is_three_bins():
    samples = floor_60db(cycles=9)
    assert spectrum.analyse(samples + tone(4096, 11, SMALL), tone_bin=9).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)
    assert spectrum.analyse(samples + tone(4096, 7, SMALL), tone_bin=9).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)


def test_band_ends_at_bin_32():
    samples = floor_60db() + tone(4096, 32, SMALL)
    assert spectrum.analyse(samples, tone_bin=5).sndr_db == pytest.approx(FIVE_SIXTHS, abs=0.01)
    samples = floor_60db() + tone(4096, 33, SMALL)
    assert spectrum.analyse(samples, tone_bin=5).sndr_db == pytest.approx(ONE_SIXTH, abs=0.01)


def test_given_tone_bin():
    length = 4096
    samples = tone(length, 5, 0.5) + tone(length, 20, 0.5e-3)
    assert spectrum.analyse(samples, tone_bin=20).sndr_db < -50
    with pytest.raises(spectrum.SpectrumError, match="tone bin 2"):
        spectrum.analyse(samples, tone_bin=2)


def test_harmonics_above_the_band_have_no_figure():
    samples = tone(4096, 20, 0.5) + tone(4096, 40, 0.005) + tone(4096, 60, 0.005) + tone(4096, 25, SMALL)
    result = spectrum.analyse(samples, tone_bin=20)
    assert result.hd2_dbc is None
    assert result.hd3_dbc is None
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)


# window

def test_rectangular_window_shows_leakage():
    # a large out-of-band tone off the bin grid, as a modulator's limit cycles give
    length = 4096
    samples = tone(length, 5, 0.5) + tone(length, 700.5, 0.3)
    samples += 1e-3 * np.random.default_rng(3).standard_normal(length)
    hann = spectrum.analyse(samples, tone_bin=5).sndr_db
    rectangular = spectrum.analyse(samples, tone_bin=5, kind="rectangular").sndr_db
    assert hann > 65
    assert hann - rectangular > 15


def test_window_is_periodic_hann():
    window = spectrum.window(8)
    assert window == pytest.approx([0, 0.1464466, 0.5, 0.8535534, 1, 0.8535534, 0.5, 0.1464466])


# files

def test_read_both_alphabets(tmp_path):
    (tmp_path / "a.txt").write_text("# bits 4 tone_bin 3\n1\n0\n0\n1\n")
    (tmp_path / "b.txt").write_text("# bits 4 tone_bin 3\n+1\n-1\n-1\n+1\n")
    for name in ("a.txt", "b.txt"):
        record = spectrum.read_bitstream(tmp_path / name)
        assert list(record.bits) == [1, -1, -1, 1]
        assert record.tone_bin == 3


def test_record_longer_than_stated_fails(tmp_path):
    (tmp_path / "a.txt").write_text("0\n0\n1\n1\n0\n")
    with pytest.raises(spectrum.SpectrumError, match="a.txt: holds 5 bits, 3 stated$"):
        spectrum.read_bitstream(tmp_path / "a.txt", length=3)


def test_write_then_read(tmp_path):
    bits = second_order_bits(4096, 5, 0.5)
    spectrum.write_bitstream(tmp_path / "bits.txt", bits, 5, comment="first line\nsecond line")
    lines = (tmp_path / "bits.txt").read_text().splitlines()
    assert lines[:3] == ["# first line", "# second line", "# bits 4096 tone_bin 5"]
    assert lines[3:] == zero_one_lines(bits)
    record = spectrum.read_bitstream(tmp_path / "bits.txt")
    assert np.array_equal(record.bits, bits)
    assert record.tone_bin == 5

    spectrum.write_bitstream(tmp_path / "dc.txt", bits > 0, None)
    assert (tmp_path / "dc.txt").read_text().splitlines() == ["# bits 4096"] + zero_one_lines(bits)
    assert spectrum.read_bitstream(tmp_path / "dc.txt").tone_bin is None
    with pytest.raises(spectrum.SpectrumError, match="must be 0/1 or"):
        spectrum.write_bitstream(tmp_path / "half.txt", [0, 0.5, 1], 5)
    with pytest.raises(spectrum.SpectrumError, match="may not start with 'bits'"):
        spectrum.write_bitstream(tmp_path / "note.txt", bits, 5, comment="bits of the tt run")


def test_record_without_header_takes_arguments(tmp_path):
    bits = second_order_bits(4096, 5, 0.5)
    (tmp_path / "bits.txt").write_text("\n".join(zero_one_lines(bits)) + "\n")
    record = spectrum.read_bitstream(tmp_path / "bits.txt", length=4096, tone_bin=5)
    assert np.array_equal(record.bits, bits)
    assert record.tone_bin == 5


def test_record_without_header_or_arguments_fails(tmp_path, capsys):
    (tmp_path / "bare.txt").write_text("\n".join(zero_one_lines(second_order_bits(4096, 5, 0.5))) + "\n")
    with pytest.raises(spectrum.SpectrumError, match="bare.txt: has no header line .*must be given"):
        spectrum.read_bitstream(tmp_path / "bare.txt")
    assert spectrum.main([str(tmp_path / "bare.txt")]) == 1
    assert "bare.txt: has no header line" in printed(capsys)[1]
    assert spectrum.main([str(tmp_path / "bare.txt"), "--length", "4096"]) == 1
    assert "bare.txt: no tone bin" in printed(capsys)[1]
    assert spectrum.main([str(tmp_path / "bare.txt"), "--tone-bin", "5"]) == 1
    assert "bare.txt: has no header line" in printed(capsys)[1]


def test_arguments_must_agree_with_header(tmp_path):
    spectrum.write_bitstream(tmp_path / "bits.txt", second_order_bits(4096, 5, 0.5), 5)
    assert spectrum.read_bitstream(tmp_path / "bits.txt", length=4096, tone_bin=5).tone_bin == 5
    with pytest.raises(spectrum.SpectrumError, match="header states 4096 bits, but 4000 were given"):
        spectrum.read_bitstream(tmp_path / "bits.txt", length=4000)
    with pytest.raises(spectrum.SpectrumError, match="header states tone bin 5, but tone bin 6 was given"):
        spectrum.read_bitstream(tmp_path / "bits.txt", tone_bin=6)


def test_malformed_header_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("# bits 4 tone 3\n1\n0\n0\n1\n")
    with pytest.raises(spectrum.SpectrumError, match="line 1 is not a header"):
        spectrum.read_bitstream(tmp_path / "bits.txt")


def test_header_may_follow_comments(tmp_path):
    (tmp_path / "bits.txt").write_text("# written by hand\n#\n# bits 4 tone_bin 3\n# four bits\n1\n0\n0\n1\n")
    record = spectrum.read_bitstream(tmp_path / "bits.txt")
    assert list(record.bits) == [1, -1, -1, 1]
    assert record.tone_bin == 3


def test_joined_records_fail(tmp_path):
    (tmp_path / "bits.txt").write_text("# bits 4 tone_bin 3\n1\n0\n# bits 4 tone_bin 3\n0\n1\n")
    with pytest.raises(spectrum.SpectrumError, match="line 4 is a second header"):
        spectrum.read_bitstream(tmp_path / "bits.txt")
    (tmp_path / "late.txt").write_text("1\n0\n# bits 2 tone_bin 3\n")
    with pytest.raises(spectrum.SpectrumError, match="line 3 is a header after the values"):
        spectrum.read_bitstream(tmp_path / "late.txt", length=2, tone_bin=3)


def test_empty_line_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("# bits 4 tone_bin 3\n1\n0\n\n0\n1\n")
    with pytest.raises(spectrum.SpectrumError, match="line 4 is empty"):
        spectrum.read_bitstream(tmp_path / "bits.txt")


def test_mixed_alphabets_fail(tmp_path):
    (tmp_path / "mixed.txt").write_text("# bits 3 tone_bin 3\n0\n1\n-1\n")
    with pytest.raises(spectrum.SpectrumError, match=r"mixed.txt: mixes 0/1 and \+1/-1 \(line 4 is '-1'\)"):
        spectrum.read_bitstream(tmp_path / "mixed.txt")


def test_truncated_file_fails():
    with pytest.raises(spectrum.SpectrumError, match="bits_truncated.txt: ends inside line 7; is the file truncated"):
        spectrum.read_bitstream(CASES / "bits_truncated.txt")


def test_short_file_fails(tmp_path):
    text = (CASES / "bits_truncated.txt").read_text().rsplit("\n", 1)[0] + "\n"
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(spectrum.SpectrumError, match="short.txt: holds 5 bits, 8 stated; is the file truncated"):
        spectrum.read_bitstream(tmp_path / "short.txt")


def test_garbled_file_fails():
    with pytest.raises(spectrum.SpectrumError, match="bits_garbled.txt: line 1235 is 'l'"):
        spectrum.read_bitstream(CASES / "bits_garbled.txt", length=4096, tone_bin=5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="none.txt: no such file"):
        spectrum.read_bitstream(tmp_path / "none.txt")


def test_command_line(tmp_path, capsys):
    bits = second_order_bits(4096, 5, 0.5)
    spectrum.write_bitstream(tmp_path / "bits.txt", bits, 5)
    assert spectrum.main([str(tmp_path / "bits.txt")]) == 0
    figures = printed(capsys)[0]
    expected = spectrum.analyse(bits, tone_bin=5)
    assert figures["tone_bin"] == 5
    assert figures["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-4)
    assert figures["noise_dbfs"] == pytest.approx(expected.noise_dbfs, abs=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(expected.hd2_dbc, abs=1e-4)

    (tmp_path / "bare.txt").write_text("\n".join(zero_one_lines(bits)) + "\n")
    assert spectrum.main([str(tmp_path / "bare.txt"), "--length", "4096", "--tone-bin", "5"]) == 0
    assert printed(capsys)[0] == figures
    assert spectrum.main([str(CASES / "bits_garbled.txt"), "--length", "4096", "--tone-bin", "5"]) == 1
    assert "bits_garbled.txt" in printed(capsys)[1]


# bad records

@pytest.mark.parametrize("header", [True, False])
def test_record_cut_short_fails(tmp_path, capsys, header):
    bits = second_order_bits(4096, 5, 0.5)
    spectrum.write_bitstream(tmp_path / "whole.txt", bits, 5)
    assert spectrum.main([str(tmp_path / "whole.txt")]) == 0
    assert 60 < printed(capsys)[0]["sndr_db"] < 70

    lines = (tmp_path / "whole.txt").read_text().splitlines()[:4001]
    arguments = [] if header else ["--length", "4096", "--tone-bin", "5"]
    (tmp_path / "cut.txt").write_text("\n".join(lines if header else lines[1:]) + "\n")
    assert spectrum.main([str(tmp_path / "cut.txt")] + arguments) == 1
    figures, error = printed(capsys)
    assert figures == {}
    assert error == f"error: {tmp_path / 'cut.txt'}: holds 4000 bits, 4096 stated; is the file truncated?\n"


def test_split_line_fails(tmp_path, capsys):
    lines = zero_one_lines(second_order_bits(4096, 5, 0.5))
    lines[100] = f"{lines[100]} 0"
    (tmp_path / "split.txt").write_text("\n".join(["# bits 4096 tone_bin 5"] + lines) + "\n")
    with pytest.raises(spectrum.SpectrumError, match="split.txt: line 102 holds 2 values, not one"):
        spectrum.read_bitstream(tmp_path / "split.txt")
    assert spectrum.main([str(tmp_path / "split.txt")]) == 1
    assert "line 102 holds 2 values" in printed(capsys)[1]


def test_dropped_line_fails(tmp_path, capsys):
    lines = zero_one_lines(second_order_bits(4096, 5, 0.5))
    del lines[1000]
    (tmp_path / "dropped.txt").write_text("\n".join(["# bits 4096 tone_bin 5"] + lines) + "\n")
    with pytest.raises(spectrum.SpectrumError, match="dropped.txt: holds 4095 bits, 4096 stated"):
        spectrum.read_bitstream(tmp_path / "dropped.txt")
    assert spectrum.main([str(tmp_path / "dropped.txt")]) == 1
    assert "holds 4095 bits, 4096 stated" in printed(capsys)[1]


def test_plus_one_in_zero_one_record_fails(capsys):
    path = CASES / "bits_mixed.txt"
    with pytest.raises(spectrum.SpectrumError, match=r"bits_mixed.txt: mixes 0/1 and \+1/-1 \(line 6 is '\+1'\)"):
        spectrum.read_bitstream(path)
    assert spectrum.main([str(path)]) == 1
    assert "mixes 0/1 and +1/-1" in printed(capsys)[1]


@pytest.mark.parametrize("tone_bin", [32, 2])
def test_tone_outside_bins_3_to_31_fails(tmp_path, capsys, tone_bin):
    # a tone of 4096 bits must lie from bin 3, above the DC bins and a lobe, to bin 31, a lobe inside the band
    bits = second_order_bits(4096, tone_bin, 0.5)
    path = tmp_path / f"bin{tone_bin}.txt"
    spectrum.write_bitstream(path, bits, tone_bin)
    assert spectrum.main([str(path)]) == 1
    figures, error = printed(capsys)
    assert figures == {}
    assert error == f"error: {path}: tone bin {tone_bin} of 4096 must lie from 3 to 31\n"
    with pytest.raises(spectrum.SpectrumError, match=f"tone bin {tone_bin} of 4096 must lie from 3 to 31"):
        spectrum.analyse(bits, tone_bin=tone_bin)


def test_harmonics_above_the_band_are_omitted(tmp_path, capsys):
    spectrum.write_bitstream(tmp_path / "bin13.txt", second_order_bits(4096, 13, 0.5), 13)
    assert spectrum.main([str(tmp_path / "bin13.txt")]) == 0
    figures = printed(capsys)[0]
    assert "hd2_dbc" in figures
    assert "hd3_dbc" not in figures

    spectrum.write_bitstream(tmp_path / "bin20.txt", second_order_bits(4096, 20, 0.5), 20)
    assert spectrum.main([str(tmp_path / "bin20.txt")]) == 0
    figures = printed(capsys)[0]
    assert set(figures) == {"tone_bin", "signal_dbfs", "sndr_db", "noise_dbfs"}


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
    log = (Path(__file__).parent / "cases" / "run.log").read_text()
    (folder / "run.log").write_text(log.replace("ngspice_cpu_s = 58.40", "ngspice_cpu_s = 4800"))


def test_post_reads_a_run(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONE_CYCLES", raising=False)
    monkeypatch.delenv("SIGNOFF_COUNTED", raising=False)
    bits = np.concatenate((second_order_bits(256, 1, 0.0), second_order_bits(4096, 5, 0.5)))
    write_sine_run(tmp_path, bits)
    assert spectrum.main(["--post", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)[0]
    expected = spectrum.analyse(bits[256:], tone_bin=5)
    assert figures["cycles"] == 4352
    assert figures["tone_bin"] == 5
    assert figures["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-4)
    assert figures["noise_dbfs"] == pytest.approx(expected.noise_dbfs, abs=1e-4)
    assert figures["hd3_dbc"] == pytest.approx(expected.hd3_dbc, abs=1e-4)
    assert figures["x1_peak_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["x2_peak_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["cpu_min"] == 80
    assert (figures["timepoints"], figures["iterations"], figures["psp_devices"]) == (59091, 294904, 192)

    lines = (tmp_path / "bits.txt").read_text().splitlines()
    assert lines[1] == "# bits 4096 tone_bin 5"
    assert [line for line in lines if not line.startswith("#")] == zero_one_lines(bits[256:])
    record = spectrum.read_bitstream(tmp_path / "bits.txt")
    assert np.array_equal(record.bits, bits[256:])
    assert record.tone_bin == 5


def test_post_takes_the_tone_of_the_deck(tmp_path, capsys, monkeypatch):
    # a tone of 7 cycles beside a larger one on bin 20, which a guess would take
    monkeypatch.setenv("SIGNOFF_TONE_CYCLES", "7")
    monkeypatch.delenv("SIGNOFF_COUNTED", raising=False)
    counted = dithered_bits(tone(4096, 7, 0.1) + tone(4096, 20, 0.4), seed=7)
    bits = np.concatenate((second_order_bits(256, 1, 0.0), counted))
    write_sine_run(tmp_path, bits)
    assert spectrum.main(["--post", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)[0]
    assert figures["tone_bin"] == 7
    assert figures["sndr_db"] == pytest.approx(spectrum.analyse(counted, tone_bin=7).sndr_db, abs=1e-4)
    assert figures["sndr_db"] < 0
    assert spectrum.read_bitstream(tmp_path / "bits.txt").tone_bin == 7


def test_post_with_another_record_length_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_COUNTED", "8192")
    write_sine_run(tmp_path, np.concatenate((second_order_bits(256, 1, 0.0), second_order_bits(4096, 5, 0.5))))
    assert spectrum.main(["--post", "--dir", str(tmp_path)]) == 1
    assert "the deck counts 8192 cycles, but 4096 are analysed" in printed(capsys)[1]


def test_post_of_a_stopped_run(tmp_path, capsys):
    write_sine_run(tmp_path, second_order_bits(840, 5, 0.5))
    assert spectrum.main(["--post", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "cycles = 840" in captured.out
    assert "sine.txt: the run stopped after 840 of 4352 cycles" in captured.err
