# ------------------------------------------------------------------
# test_band.py   path gain, corners, noise bandwidth and noise
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.band import noise_bandwidth, total_rms

F_LOW  = 300.0
F_HIGH = 5000.0
GAIN   = 1000.0
SWEEP  = np.logspace(0, 6, 121)                # 1 Hz to 1 MHz, 20 points a decade
BAND   = np.linspace(300.0, 5000.0, 95)
DENSITY = 50e-9


def band_pass(f, gain=GAIN, f_low=F_LOW, f_high=F_HIGH):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return gain * (s / (s + 2 * np.pi * f_low)) * (2 * np.pi * f_high / (s + 2 * np.pi * f_high))


def half_power(f1, f2):
    """Frequency between f1 and f2 where |H| is 3 dB under its 1 kHz value."""
    level = abs(band_pass(1e3)) / math.sqrt(2)
    for _ in range(60):
        middle = math.sqrt(f1 * f2)
        if (abs(band_pass(middle)) > level) == (abs(band_pass(f1)) > level):
            f1 = middle
        else:
            f2 = middle
    return math.sqrt(f1 * f2)


# ------------------------------------------------------------------ known answers

def test_noise_bandwidth_low_pass():
    f = np.logspace(-2, 8, 201)
    h = 1 / (1 + 1j * f / 1e3)
    assert noise_bandwidth(f, h) == pytest.approx(math.pi / 2 * 1e3, rel=2e-3)


def test_noise_bandwidth_band_pass():
    # First-order corners: integral of |H|^2 over its peak is pi/2 (fl + fh)
    f = np.logspace(-2, 8, 201)
    assert noise_bandwidth(f, band_pass(f)) == pytest.approx(
        math.pi / 2 * (F_LOW + F_HIGH), rel=5e-3)


def test_noise_bandwidth_scales_with_the_upper_corner():
    f = np.logspace(-2, 8, 201)
    narrow = noise_bandwidth(f, band_pass(f, f_high=2500.0))
    wide = noise_bandwidth(f, band_pass(f, f_high=5000.0))
    assert wide / narrow == pytest.approx(5300 / 2800, rel=5e-3)


def test_noise_bandwidth_ignores_the_gain():
    f = np.logspace(-2, 8, 201)
    assert noise_bandwidth(f, band_pass(f, gain=3.0)) == pytest.approx(
        noise_bandwidth(f, band_pass(f, gain=3000.0)), rel=1e-9)


def test_total_rms_flat():
    f = np.linspace(10.0, 1e4, 50)
    assert total_rms(f, np.full(50, 20e-9)) == pytest.approx(20e-9 * math.sqrt(1e4 - 10), rel=1e-3)


def test_zero_gain_or_density():
    with pytest.raises(Exception):
        noise_bandwidth(SWEEP, np.zeros(SWEEP.shape))
    with pytest.raises(Exception):
        total_rms(SWEEP, np.zeros(SWEEP.shape))


# ------------------------------------------------------------------ main

def write_inputs(folder, write_table):
    write_table(folder / "ac_band.txt", {"frequency": SWEEP, "v(out)": band_pass(SWEEP)})
    write_table(folder / "gain_band.txt", {"frequency": BAND, "v(out)": band_pass(BAND)})
    write_table(folder / "noise_band.txt",
                {"frequency": BAND, "onoise_spectrum": DENSITY * np.abs(band_pass(BAND))})
    write_table(folder / "noise_out.txt",
                {"frequency": SWEEP, "onoise_spectrum": DENSITY * np.abs(band_pass(SWEEP))})


def test_main(tmp_path, write_table, run_module, figures):
    write_inputs(tmp_path, write_table)
    result = run_module("band", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["band_gain_db", "band_hp_hz", "band_lp_hz", "band_nbw_hz",
                             "band_input_noise_uv", "band_output_noise_mv"]
    assert printed["band_gain_db"] == pytest.approx(
        20 * math.log10(abs(band_pass(1e3))), abs=0.02)
    # 3 dB under the 1 kHz value, which sits below the peak: 267 and 5612 Hz
    assert printed["band_hp_hz"] == pytest.approx(half_power(10.0, 1e3), rel=0.005)
    assert printed["band_lp_hz"] == pytest.approx(half_power(1e3, 1e5), rel=0.005)
    # the sweep stops at 1 Hz and 1 MHz, a few tenths of a percent short
    assert printed["band_nbw_hz"] == pytest.approx(math.pi / 2 * (F_LOW + F_HIGH), rel=0.01)
    assert printed["band_input_noise_uv"] == pytest.approx(
        DENSITY * math.sqrt(4700) * 1e6, rel=0.01)
    power = GAIN ** 2 * math.pi / 2 * F_HIGH ** 2 / (F_LOW + F_HIGH)
    assert printed["band_output_noise_mv"] == pytest.approx(
        DENSITY * math.sqrt(power) * 1e3, rel=0.01)


@pytest.mark.parametrize("missing", ["ac_band.txt", "gain_band.txt", "noise_band.txt",
                                     "noise_out.txt"])
def test_main_missing_file(tmp_path, write_table, run_damaged, missing):
    write_inputs(tmp_path, write_table)
    result = run_damaged("band", tmp_path, missing, None)
    assert missing in result.stderr


@pytest.mark.parametrize("name", ["ac_band.txt", "noise_out.txt"])
def test_main_garbled_file(tmp_path, write_table, run_damaged, name):
    write_inputs(tmp_path, write_table)
    result = run_damaged("band", tmp_path, name, " frequency v(out)\n 1.0 abc\n")
    assert name in result.stderr


def test_main_band_below_the_sweep(tmp_path, write_table, run_damaged):
    # A sweep that starts inside the band has no lower corner to find
    write_inputs(tmp_path, write_table)
    f = np.logspace(2.6, 6, 69)
    write_table(tmp_path / "ac_band.txt", {"frequency": f, "v(out)": band_pass(f)})
    result = run_damaged("band", tmp_path, "ac_band.txt",
                         (tmp_path / "ac_band.txt").read_text())
    assert "ac_band.txt" in result.stderr
