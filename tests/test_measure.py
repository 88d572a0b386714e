import numpy as np
import pytest

from jessdm import measure
from records import FIRST_EDGE, PERIOD, first_order_bits, modulator_record


def test_crossings_by_direction():
    time = np.linspace(0.5, 4.5, 401)
    wave = np.sin(2 * np.pi * time / 2)
    assert measure.crossings(time, wave, 0.0, rising=True) == pytest.approx([2.0, 4.0], abs=1e-3)
    assert measure.crossings(time, wave, 0.0, rising=False) == pytest.approx([1.0, 3.0], abs=1e-3)


def test_integrate_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.integrate(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(measure.DataError):
        measure.integrate(time, time, 0.5, 1.5)


def test_density_error_sign_and_scale():
    bits = first_order_bits(0.5, 192)
    assert np.mean(bits) == pytest.approx(0.75, abs=0.01)
    assert measure.density_error(bits, 0.5) < 0.01
    assert measure.density_error(bits, -0.5) == pytest.approx(0.5, abs=0.01)
    assert measure.density_error(bits, 0.25) == pytest.approx(0.125, abs=0.01)


def test_bits_read_on_rising_edges():
    pattern = [1, 1, 0, 1, 0, 0, 0, 1] * 5
    table, _ = modulator_record(0.0, bit_sequence=pattern)
    edges = measure.clock_edges(table["time"], table["clk"], 30, 2)
    assert edges[0] == pytest.approx(FIRST_EDGE + 2 * PERIOD, abs=PERIOD / 60)
    read = measure.bits(table["time"], table["dout"], edges, PERIOD)
    assert list(read) == pattern[2:32]


def test_too_few_cycles_fail():
    table, _ = modulator_record(0.0, cycles=100)
    with pytest.raises(measure.DataError, match="clock cycles"):
        measure.clock_edges(table["time"], table["clk"], 192, 32)


@pytest.mark.parametrize("scale", [1, -1])
def test_peak_takes_either_sign(scale):
    time = np.linspace(0, 1, 101)
    wave = scale * np.where(time < 0.5, 0.3, -0.2)
    assert measure.peak(time, wave, 0, 1) == pytest.approx(0.3)
    assert measure.peak(time, wave[::-1], 0, 1) == pytest.approx(0.3)


def test_loop_delay():
    table, _ = modulator_record(0.5, td=4e-9)
    edges = measure.clock_edges(table["time"], table["clk"], 192, 32)
    delay = measure.loop_delay(table["time"], table["clk"], table["drive"], edges, PERIOD)
    assert delay == pytest.approx(4e-9, abs=PERIOD / 64)


def hrz_figure(table):
    edges = measure.clock_edges(table["time"], table["clk"], 192, 32)
    bits = measure.bits(table["time"], table["dout"], edges, PERIOD)
    return measure.hrz_error(table["time"], table["vdac2"], table["vhrz"], edges, bits, PERIOD, 4e-9, -0.5)


def test_hrz_good_dead_and_reversed():
    assert hrz_figure(modulator_record(0.5)[0]) < 2
    assert hrz_figure(modulator_record(0.5, hrz_gain=0.0)[0]) == pytest.approx(100, abs=2)
    assert hrz_figure(modulator_record(0.5, hrz_gain=-1.0)[0]) == pytest.approx(200, abs=4)
    assert hrz_figure(modulator_record(0.5, hrz_gain=2.0)[0]) == pytest.approx(100, abs=4)


@pytest.mark.parametrize("weak_bit", [0, 1])
def test_hrz_takes_worse_bit(weak_bit):
    table, _ = modulator_record(0.0)
    sign = np.sign(table["vhrz"])
    weak = sign == (1 if weak_bit else -1)
    table["vhrz"] = np.where(weak, 0.8 * table["vhrz"], table["vhrz"])
    assert hrz_figure(table) == pytest.approx(20, abs=2)


def test_hrz_needs_both_bits():
    table, _ = modulator_record(0.0, bit_sequence=[1] * 230)
    with pytest.raises(measure.DataError, match="bit 0"):
        hrz_figure(table)


def test_band_noise_white_and_flicker():
    frequency = np.geomspace(1, 1e6, 601)
    white = np.full_like(frequency, 10e-9)
    assert measure.band_noise(frequency, white, 20, 50e3) == pytest.approx(10e-9 * np.sqrt(50e3 - 20), rel=1e-3)
    flicker = np.sqrt(1e-12 / frequency)
    assert measure.band_noise(frequency, flicker, 20, 2e3) == pytest.approx(np.sqrt(1e-12 * np.log(100)), rel=1e-3)
    with pytest.raises(measure.DataError):
        measure.band_noise(frequency, white, 0.1, 50e3)


def test_value_at_interpolates_on_log_axes():
    frequency = np.array([1e3, 1e5])
    assert measure.value_at(frequency, np.array([100.0, 1.0]), 1e4) == pytest.approx(10.0)
