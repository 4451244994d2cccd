"""Tests of the output noise budget."""

import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

BOLTZMANN = 1.380649e-23


def flat_case():
    _, names, values = noise.read_raw(CASES / "noise_flat.raw")
    return noise.device_spectra(names, values)


def test_flat_spectrum_integrates_to_density_times_band():
    print("integrating a flat spectrum over the band and a part of it")
    frequency = np.logspace(2, 7, 101)
    power = np.full_like(frequency, 4e-16)
    assert noise.integrate(frequency, power, 100, 1e7) == pytest.approx(4e-16 * (1e7 - 100), rel=1e-9)
    assert noise.integrate(frequency, power, 1.5e3, 2.5e5) == pytest.approx(4e-16 * (2.5e5 - 1.5e3), rel=1e-9)


def test_flicker_spectrum_integrates_to_a_logarithm():
    print("integrating a 1/f spectrum")
    frequency = np.logspace(2, 7, 101)
    assert noise.integrate(frequency, 1e-12 / frequency, 100, 1e7) == pytest.approx(1e-12 * math.log(1e5), rel=0.005)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(2, 7, 11)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.ones(11), 10, 1e7)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.ones(11), 100, 2e7)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency[::-1], np.ones(11), 100, 1e7)


def test_spot_density_between_points():
    print("reading spot densities")
    frequency = np.array([1e3, 1e5])
    power = np.array([4e-14, 4e-16])
    assert noise.spot(frequency, power, 1e3) == pytest.approx(2e-7)
    # halfway on a log axis the power is the mean of the two
    assert noise.spot(frequency, power, 1e4) == pytest.approx(math.sqrt(2.02e-14))


def test_devices_are_told_from_their_generators():
    print("reading the typed flat spectrum")
    frequency, total, devices = flat_case()
    assert list(frequency) == [1e2, 1e4, 1e6, 1e7]
    assert len(devices) == 11
    assert "m.xdut.xcore.xea.x0.msky130_fd_pr__nfet_g5v0d10v5" in devices
    assert "r.xdut.xdiv.xr1.rbody" in devices and "rref" in devices
    assert not any(name.endswith(("id", "1overf", "thermal")) for name in devices)
    assert total[0] == pytest.approx(1.25e-15)


def test_blocks_of_flattened_names():
    print("grouping devices by block")
    assert noise.block_of("m.xdut.xcore.xea.x12.msky130_fd_pr__pfet_g5v0d10v5") == "ea"
    assert noise.block_of("m.xdut.xcore.xdac.x3.msky130_fd_pr__nfet_g5v0d10v5") == "dac"
    assert noise.block_of("r.xdut.xdiv.xr7.rbody") == "div"
    assert noise.block_of("m.xdut.xcore.xrep.x0.msky130_fd_pr__nfet_g5v0d10v5") == "rep"
    assert noise.block_of("m.xdut.xcore.xmirror.x0.msky130_fd_pr__pfet_g5v0d10v5") == "mirror"
    assert noise.block_of("m.xdut.xctl.xbias.xm1.msky130_fd_pr__nfet_g5v0d10v5") == "bias"
    assert noise.block_of("m.xdut.xpass.xmn.msky130_fd_pr__nfet_g5v0d10v5") == "pass"
    assert noise.block_of("m.xdut.xcore.xlatch.x1.msky130_fd_pr__nfet_g5v0d10v5") == "other"
    assert noise.block_of("r.xdut.rbus") == "other"
    assert noise.block_of("rref") == "bench"
    assert noise.block_of("rin") == "bench"


def test_figures_of_the_flat_case():
    print("checking the budget of the typed flat spectrum")
    frequency, _, devices = flat_case()
    figures, spectrum = noise.load_figures("10ma", frequency, devices)
    # 1e-15 V^2/Hz of the regulator's own over 100 Hz to 10 MHz
    assert figures["noise_uv_10ma"] == pytest.approx(math.sqrt(1e-15 * (1e7 - 100)) * 1e6, rel=1e-9)
    assert figures["noise_10k_nv_10ma"] == pytest.approx(math.sqrt(1e-15) * 1e9)
    assert figures["noise_1meg_nv_10ma"] == pytest.approx(math.sqrt(1e-15) * 1e9)
    shares = {"ea": 50, "dac": 1, "div": 4, "buf": 2, "rep": 30, "mirror": 4, "bias": 5, "pass": 2, "other": 2}
    for block, percent in shares.items():
        assert figures[f"share_{block}_pct_10ma"] == pytest.approx(percent), block
    assert figures["bench_pct_10ma"] == pytest.approx(20)
    assert figures["negative_count_10ma"] == 1
    assert figures["negative_pct_10ma"] == pytest.approx(0.2)
    assert np.allclose(spectrum, 1e-15)


def test_divider_without_noise_fails():
    frequency, _, devices = flat_case()
    devices["r.xdut.xdiv.xr1.rbody"] = np.zeros_like(frequency)
    with pytest.raises(noise.NoiseError, match="divider"):
        noise.load_figures("10ma", frequency, devices)


def test_missing_block_fails():
    frequency, _, devices = flat_case()
    del devices["m.xdut.xcore.xrep.x0.msky130_fd_pr__nfet_g5v0d10v5"]
    with pytest.raises(noise.NoiseError, match="rep"):
        noise.load_figures("10ma", frequency, devices)


def test_devices_that_miss_the_total_fail():
    _, names, values = noise.read_raw(CASES / "noise_flat.raw")
    values[:, names.index("onoise_spectrum")] *= 2
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.device_spectra(names, values)


@pytest.mark.parametrize("case", ["noise_garbled.raw", "noise_short.raw", "noise_nan.raw", "noise_none.raw"])
def test_bad_raw_files_fail(case):
    print(f"reading {case}")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / case)


def test_spectrum_file(tmp_path):
    path = tmp_path / "spectrum.csv"
    noise.write_spectrum(path, np.array([1e2, 1e4]), np.array([4e-16, 1e-18]))
    assert path.read_text().split("\n")[1:3] == ["1.000000e+02,20", "1.000000e+04,1"]
    with pytest.raises(noise.NoiseError):
        noise.write_spectrum(path, np.array([1e2, 1e4]), np.array([4e-16, -1e-18]))


def test_levels_resolve_their_include(tmp_path):
    print("resolving the include of the spice levels")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pr_core.spice").write_text("* core\n")
    (tmp_path / "spice" / "pr_reg.spice").write_text("* reg\n\n.include pr_core.spice\n")
    text = noise.levels(tmp_path, tmp_path).read_text()
    assert f".include {(tmp_path / 'spice' / 'pr_core.spice').resolve()}" in text
    (tmp_path / "spice" / "pr_core.spice").unlink()
    with pytest.raises(noise.NoiseError):
        noise.levels(tmp_path, tmp_path)


def test_deck_names_each_load_and_its_plots(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    text = noise.write_deck(tmp_path, header, netlist, ROOT).read_text()
    assert "${" not in text and f".include {header}" in text
    assert ".option sparse" in text and ".option klu" not in text.lower()
    for index, (label, _) in enumerate(noise.LOADS):
        assert f"setplot noise{2 * index + 1}\nwrite spectrum_{label}.raw all" in text
    with pytest.raises(noise.NoiseError):
        noise.write_deck(tmp_path, tmp_path / "none.spice", netlist, ROOT)


def test_resistor_noise_from_ngspice(tmp_path):
    print("running ngspice on two 1 kohm resistors")
    deck = tmp_path / "noise_divider.sp"
    shutil.copy(CASES / "noise_divider.sp", deck)
    noise.run_ngspice(deck, tmp_path)
    _, names, values = noise.read_raw(tmp_path / "spectrum.raw")
    frequency, total, devices = noise.device_spectra(names, values)
    # each resistor sees the other in parallel, so puts kTR of power at the output
    expected = BOLTZMANN * 300.15 * 1e3
    assert set(devices) == {"r1", "r2"}
    assert devices["r1"] == pytest.approx(np.full_like(frequency, expected), rel=1e-3)
    assert total == pytest.approx(np.full_like(frequency, 2 * expected), rel=1e-3)


def test_failing_ngspice_run_fails(tmp_path):
    deck = tmp_path / "noise_broken.sp"
    shutil.copy(CASES / "noise_broken.sp", deck)
    with pytest.raises(noise.NoiseError):
        noise.run_ngspice(deck, tmp_path)
