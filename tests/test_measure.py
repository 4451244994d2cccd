"""Tests of the bench measurements."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def write_sweeps(path, sweeps):
    rows = []
    for load, frequency, gain in sweeps:
        rows += [[f, g.real, g.imag, load] for f, g in zip(frequency, gain)]
    np.savetxt(path, rows)


def test_margins_of_a_two_pole_loop():
    print("checking margins of a two-pole loop")
    frequency = np.logspace(1, 9, 801)
    margin, crossover, gain_margin = measure.loop_margins(frequency, two_pole_loop(frequency, 1000, 1e3, 1e6))
    # unity gain near 0.786 MHz, where the second pole adds 38.2 degrees
    assert crossover == pytest.approx(786e3, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)
    assert math.isinf(gain_margin)


def test_margin_tells_a_slow_loop_from_a_fast_one():
    frequency = np.logspace(1, 9, 801)
    slow = measure.loop_margins(frequency, two_pole_loop(frequency, 100, 1e3, 1e6))[0]
    fast = measure.loop_margins(frequency, two_pole_loop(frequency, 10000, 1e3, 1e6))[0]
    assert slow > 80 and fast < 25


def test_stability_keeps_the_load_of_each_sweep(tmp_path):
    print("checking that each sweep keeps its load, in both orders")
    frequency = np.logspace(1, 9, 401)
    good = two_pole_loop(frequency, 1000, 1e3, 10e6)
    poor = two_pole_loop(frequency, 1000, 1e3, 0.5e6)
    for order in ([(0.0, good), (0.05, poor)], [(0.05, poor), (0.0, good)]):
        path = tmp_path / "loop.txt"
        write_sweeps(path, [(load, frequency, gain) for load, gain in order])
        rows = {row[0]: row[1] for row in measure.stability(path)}
        assert rows[0.05] < 45 < rows[0.0]
        assert min(rows.values()) == rows[0.05]


def test_stability_refuses_bad_files(tmp_path):
    missing = tmp_path / "none.txt"
    with pytest.raises(measure.MeasureError):
        measure.stability(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3 4\n5 x 7 8\n")
    with pytest.raises(measure.MeasureError):
        measure.stability(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(measure.MeasureError):
        measure.stability(short)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, np.full(50, 10 + 0j))


def test_settle_time_of_a_known_exponential():
    print("checking settling of a first-order step")
    time = np.linspace(0, 100e-6, 100001)
    volts = np.where(time < 10e-6, 0.0, 1.2 * (1 - np.exp(-(time - 10e-6) / 10e-6)))
    # within 2 % after ln(50) time constants
    assert measure.settle_time(time, volts, 10e-6, 1.2, 0.02) == pytest.approx(10e-6 * math.log(50), rel=0.01)


def test_settle_time_sees_an_overshoot():
    time = np.linspace(0, 100e-6, 10001)
    volts = np.full_like(time, 1.2)
    volts[(time > 40e-6) & (time < 50e-6)] = 1.3
    assert measure.settle_time(time, volts, 0, 1.2, 0.02) == pytest.approx(50e-6, abs=0.02e-6)


def powerup_trace(path, vout_levels, peak=1.2):
    time = np.linspace(0, 400e-6, 40001)
    load = np.select([time < 200e-6, time < 300e-6], [0.0, 10e-3], 50e-3)
    vout = np.select([time < 100e-6, time < 200e-6, time < 300e-6], [0.0, vout_levels[0], vout_levels[1]], vout_levels[2])
    vout[(time > 100e-6) & (time < 110e-6)] = peak
    supply = load + np.select([time < 200e-6, time < 300e-6], [30e-6, 80e-6], 200e-6)
    enable = np.where(time < 50e-6, 0.0, 1.8)
    ready = np.where(time < 90e-6, 0.0, 1.8)
    np.savetxt(path, np.column_stack([time, vout, supply, load, enable, ready]))


def test_powerup_figures(tmp_path):
    print("checking power-up figures on a made-up trace")
    path = tmp_path / "powerup.txt"
    powerup_trace(path, (1.21, 1.19, 1.176), peak=1.3)
    figures = measure.powerup(path, 1.2, 0.02, 10e-6)
    assert figures["vout_10ma_v"] == pytest.approx(1.19, abs=1e-6)
    assert figures["iq_0ma_ua"] == pytest.approx(30, abs=0.01)
    assert figures["iq_50ma_ua"] == pytest.approx(200, abs=0.01)
    assert figures["vout_err_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vout_peak_v"] == pytest.approx(1.3)
    assert figures["t_settle_us"] == pytest.approx(60, abs=0.05)
    assert figures["t_ready_us"] == pytest.approx(40, abs=0.05)


def test_powerup_takes_the_worst_error_in_either_order(tmp_path):
    for levels, worst in (((1.2, 1.23, 1.2), 2.5), ((1.2, 1.2, 1.17), 2.5)):
        path = tmp_path / "powerup.txt"
        powerup_trace(path, levels)
        assert measure.powerup(path, 1.2, 0.02, 10e-6)["vout_err_pct"] == pytest.approx(worst, abs=1e-3)


def test_powerup_refuses_bad_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.powerup(tmp_path / "none.txt", 1.2, 0.02, 10e-6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2 3 4 5\nnan 1 2 3 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.powerup(garbled, 1.2, 0.02, 10e-6)
    flat = tmp_path / "flat.txt"
    np.savetxt(flat, np.zeros((10, 6)))
    with pytest.raises(measure.MeasureError):
        measure.powerup(flat, 1.2, 0.02, 10e-6)
