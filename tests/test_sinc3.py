import contextlib
import io
from pathlib import Path

import numpy as np
import pytest

from jessdm import sinc3

CASES = Path(__file__).parent / "cases"


def random_bits(length, seed):
    return np.random.default_rng(seed).integers(0, 2, length)


# reference against a direct FIR

def test_taps():
    taps = sinc3.coefficients()
    assert len(taps) == 190
    assert taps.sum() == 2 ** 18
    assert taps[0] == 1 and taps[-1] == 1
    assert np.array_equal(taps, taps[::-1])


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_cascade_matches_fir_on_random_streams(seed):
    bits = random_bits(64 * 40 + 17, seed)
    assert np.array_equal(sinc3.decimate(bits), sinc3.convolve(bits))


def test_cascade_matches_fir_after_integrators_wrap():
    # a biased stream drives the third integrator through its 20-bit range many times
    rng = np.random.default_rng(4)
    bits = (rng.random(64 * 300) < 0.9).astype(int)
    assert np.array_equal(sinc3.decimate(bits), sinc3.convolve(bits))


def test_word_lags_newest_bit_by_three_edges():
    bits = np.zeros(64 * 6, dtype=int)
    bits[64 * 4 + 63 - 3] = 1
    words = sinc3.decimate(bits)
    assert words[4] == -2 ** 18 + 2
    bits[64 * 4 + 63 - 3] = 0
    bits[64 * 4 + 63 - 2] = 1
    assert sinc3.decimate(bits)[4] == -2 ** 18


def test_wrap():
    assert sinc3.wrap(2 ** 19) == -2 ** 19
    assert sinc3.wrap(-2 ** 19 - 1) == 2 ** 19 - 1
    assert sinc3.wrap(2 ** 18) == 2 ** 18


# known answers

def test_all_ones_reads_full_scale_from_fourth_word():
    words = sinc3.decimate(np.ones(64 * 8, dtype=int))
    assert words[2] < 2 ** 18
    assert np.all(words[3:] == 262144)


def test_all_zeros_reads_negative_full_scale():
    words = sinc3.decimate(np.zeros(64 * 8, dtype=int))
    assert words[2] > -2 ** 18
    assert np.all(words[3:] == -262144)


def test_alternating_settles_to_zero():
    words = sinc3.decimate(np.tile([1, 0], 64 * 4))
    assert words[0] != 0
    assert np.all(words[3:] == 0)


def test_nineteen_bits_wrap_at_full_scale():
    words = sinc3.decimate(np.ones(64 * 8, dtype=int), width=19)
    assert np.all(words[3:] == -262144)


def test_modulator_stream_follows_its_sine():
    length = 64 * 128
    words = sinc3.decimate(sinc3.second_order_stream(length, 3, 0.5, seed=1)) / 2 ** 18
    newest = np.arange(63, length, 64) - sinc3.LATENCY
    # the sinc3 delay is 94.5 bits, and its gain at 3 cycles over the record is 1 within 1e-4
    sine = 0.5 * np.sin(2 * np.pi * 3 * (newest - 94.5) / length)
    assert np.max(np.abs(words[3:] - sine[3:])) < 0.02


# reset and comparison

def test_reset_restarts_the_cascade():
    symbols = "rr" + "1" * 100 + "rrr" + "1" * 256
    words = sinc3.expected_words(symbols)
    start = 2 + 100 + 3
    assert sorted(words) == [65, start + 63, start + 127, start + 191, start + 255]
    assert words[start + 255] == 2 ** 18
    assert sinc3.known_answer_edges(symbols) == [start + 255]


def test_compare_counts_each_kind_of_failure():
    symbols = "rr" + "".join(str(bit) for bit in random_bits(64 * 10, 5))
    want = sinc3.expected_words(symbols)
    assert sinc3.compare(symbols, dict(want)) == (0, 10)

    wrong = dict(want)
    first = min(wrong)
    wrong[first] += 1
    assert sinc3.compare(symbols, wrong) == (1, 10)

    missing = dict(want)
    del missing[first]
    assert sinc3.compare(symbols, missing) == (1, 9)

    extra = dict(want)
    extra[first + 1] = 0
    assert sinc3.compare(symbols, extra) == (1, 10)


def test_compare_checks_known_answer_besides_reference():
    symbols = "rr" + "1" * 512
    want = sinc3.expected_words(symbols)
    assert sinc3.compare(symbols, want, known=2 ** 18) == (0, 8)
    # the first three words are not settled, so only five words can miss
    assert sinc3.compare(symbols, want, known=-2 ** 18) == (5, 8)


# files and harness output

def test_read_case_takes_comments_and_both_alphabets(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("# made by hand\n1 0 r\n+1 -1\n")
    assert sinc3.read_case(path) == "10r10"


@pytest.mark.parametrize("text", ["1 0 2\n", "1 0 x\n", "# only a comment\n", "r r\n", "1 0 +\n"])
def test_read_case_garbled_fails(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(sinc3.BenchError):
        sinc3.read_case(path)


def test_read_case_missing_fails(tmp_path):
    with pytest.raises(sinc3.BenchError):
        sinc3.read_case(tmp_path / "absent.txt")


def test_parse_harness():
    assert sinc3.parse_harness("65 -262143\n129 12\nedges 140\n", 140) == {65: -262143, 129: 12}


@pytest.mark.parametrize("text", ["65 1\n", "65 1\nedges 139\n", "65\nedges 140\n", "65 one\nedges 140\n",
                                  "65 1 2\nedges 140\n", "65 1\n65 2\nedges 140\n", ""])
def test_parse_harness_garbled_fails(text):
    with pytest.raises(sinc3.BenchError):
        sinc3.parse_harness(text, 140)


MODEL_CASES = sorted(path for path in CASES.glob("decimator_*.txt") if "jessdm.model" in path.read_text().split("\n")[0])


@pytest.mark.parametrize("path", MODEL_CASES, ids=lambda path: path.stem)
def test_model_cases_match_their_command(path, tmp_path):
    from jessdm import model
    words = path.read_text().splitlines()[0].split("written by ")[1].split()
    assert words[:4] == ["python3", "-m", "jessdm.model", "tone"]
    arguments = words[3:]
    arguments[arguments.index("--bits") + 1] = str(tmp_path / "bits.txt")
    with contextlib.redirect_stdout(io.StringIO()):
        assert model.main(arguments) == 0
    assert (tmp_path / "bits.txt").read_text().split("\n")[1:] == path.read_text().split("\n")[1:]


@pytest.mark.parametrize("path", sorted(set(CASES.glob("decimator_*.txt")) - set(MODEL_CASES)), ids=lambda path: path.stem)
def test_cases_match_their_command(path):
    command = path.read_text().splitlines()[0].split()
    assert command[:5] == ["#", "python3", "-m", "jessdm.sinc3", "case"]
    out = io.StringIO()
    sinc3.write_case(command[5], int(command[7]), int(command[9]), out)
    assert out.getvalue() == path.read_text()
