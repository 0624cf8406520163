# ------------------------------------------------------------------
# test_model.py   model fits and the compiled Verilog-A model
# ------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from petalyn import model
from petalyn.ac import band_corners
from petalyn.data import DataError, read_columns
from petalyn.noise import range_noise

from conftest import ROOT

SWEEP = np.logspace(-1, 6, 141)            # as the transistor deck, 20 points a decade
SPOT  = np.logspace(2, 4, 5)               # 100 Hz to 10 kHz, 2 points a decade
KNOWN = {"gain": 100.0, "lower": 30.0, "upper": 7.5e3, "second": 40e3}


# ------------------------------------------------------------------ band fit

def test_band_fit_recovers_known_filter():
    fitted = model.fit_band(SWEEP, model.band_response(SWEEP, **KNOWN))
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name
    assert fitted["band_fit_error_db"] < 1e-3


def test_band_fit_tells_gain_of_fifty():
    fitted = model.fit_band(SWEEP, model.band_response(SWEEP, **dict(KNOWN, gain=50.0)))
    assert fitted["gain"] == pytest.approx(50.0, rel=1e-3)


def test_band_fit_orders_poles_either_way():
    swapped = dict(KNOWN, upper=40e3, second=7.5e3)
    fitted = model.fit_band(SWEEP, model.band_response(SWEEP, **swapped))
    assert fitted["upper"] == pytest.approx(7.5e3, rel=1e-3)
    assert fitted["second"] == pytest.approx(40e3, rel=1e-3)


def test_band_fit_needs_points():
    f = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
    with pytest.raises(DataError):
        model.fit_band(f, model.band_response(f, **KNOWN))


# ------------------------------------------------------------------ noise fit

def test_noise_fit_recovers_white_and_corner():
    white = (28e-9) ** 2
    flicker = white * 1.2e3                # flicker corner at 1.2 kHz
    fitted = model.fit_noise(SPOT, model.noise_density(SPOT, white, flicker))
    assert fitted["white"] == pytest.approx(white, rel=1e-6)
    assert fitted["flicker"] == pytest.approx(flicker, rel=1e-6)


def test_noise_fit_white_only():
    white = (60e-9) ** 2
    fitted = model.fit_noise(SPOT, np.full(SPOT.shape, 60e-9))
    assert fitted["white"] == pytest.approx(white, rel=1e-6)
    assert fitted["flicker"] == pytest.approx(0, abs=white * 1e-6)


@pytest.mark.parametrize("f, density", [
    (np.array([1e3]), np.array([30e-9])),
    (SPOT, np.where(SPOT > 1e3, 0.0, 30e-9)),
    (SPOT, np.full(SPOT.shape, -30e-9)),
])
def test_noise_fit_refuses_bad_spots(f, density):
    with pytest.raises(DataError):
        model.fit_noise(f, density)


# ------------------------------------------------------------------ swing

def test_limit_is_linear_near_rest_and_saturates_each_way():
    assert model.limit(1e-3, 0.6, 0.4, 4) == pytest.approx(1e-3, rel=1e-6)
    assert model.limit(5.0, 0.6, 0.4, 4) == pytest.approx(0.6, rel=1e-3)
    assert model.limit(-5.0, 0.6, 0.4, 4) == pytest.approx(-0.4, rel=1e-3)
    assert model.limit(5.0, 0.4, 0.6, 4) == pytest.approx(0.4, rel=1e-3)
    assert model.limit(-5.0, 0.4, 0.6, 4) == pytest.approx(-0.6, rel=1e-3)


def test_swing_fit_recovers_unequal_limits():
    t = np.linspace(0, 5e-3, 2000, endpoint=False)
    x = np.sin(2 * np.pi * 1e3 * t)
    for top, bottom in ((0.6, 0.5), (0.5, 0.6)):
        fitted = model.fit_swing(x, model.limit(x - 0.1, top, bottom, 5.0))
        assert fitted["swing_top"] == pytest.approx(top, rel=1e-3)
        assert fitted["swing_bottom"] == pytest.approx(bottom, rel=1e-3)
        assert fitted["knee"] == pytest.approx(5.0, rel=1e-2)
        assert fitted["swing_shift_mv"] == pytest.approx(100.0, rel=1e-2)


def test_swing_fit_refuses_small_or_one_sided_drive():
    x = np.sin(np.linspace(0, 20, 500))
    with pytest.raises(DataError):
        model.fit_swing(0.3 * x, model.limit(0.3 * x, 0.6, 0.5, 5.0))
    with pytest.raises(DataError):
        model.fit_swing(x, np.abs(model.limit(x, 0.6, 0.5, 5.0)))


def test_reference_sine_takes_phase_of_response():
    h = 100 * np.exp(-1j * math.pi / 2)
    values = model.reference_sine([2e-3, 2.25e-3], 1e-3, 1e3, 2e-3, h)
    assert values == pytest.approx([-0.1, 0.0], abs=1e-9)


# ------------------------------------------------------------------ distortion

def _harmonic_wave(curvature, saturation, lower=30.0, frequency=200.0, amplitude=0.1,
                   phase=0.7, expanding=False):
    t = np.arange(0, 0.04, 5e-6)
    theta = 2 * np.pi * frequency * t + phase
    x = amplitude * np.sin(theta)
    harmonic = model.tanh_harmonic(amplitude, saturation) * (-1 if expanding else 1)
    third = -harmonic / (1 + 3j * frequency / lower)
    return t, 1.2 + x + curvature * x ** 2 + np.imag(third * np.exp(3j * theta))


@pytest.mark.parametrize("curvature", [0.02, -0.02])
def test_distortion_fit_recovers_both_terms(curvature):
    t, out = _harmonic_wave(curvature, 0.13)
    fitted = model.fit_distortion(t, out, 200.0, 30.0)
    assert fitted["curvature"] == pytest.approx(curvature, rel=1e-3)
    assert fitted["saturation"] == pytest.approx(0.13, rel=1e-3)
    assert fitted["hd2_pct"] == pytest.approx(100 * 0.02 * 0.1 / 2, rel=1e-3)
    assert fitted["hd2_deg"] == pytest.approx(-90 if curvature > 0 else 90, abs=0.1)
    # -h3 / (1 + 20 j) leads by a little over 90 degrees
    assert fitted["hd3_deg"] == pytest.approx(math.degrees(math.atan2(20, -1)), abs=0.1)


def test_distortion_fit_tells_a_factor_of_two():
    t, out = _harmonic_wave(0.01, 0.26)
    fitted = model.fit_distortion(t, out, 200.0, 30.0)
    assert fitted["curvature"] == pytest.approx(0.01, rel=1e-3)
    assert fitted["saturation"] == pytest.approx(0.26, rel=1e-3)


def test_distortion_fit_refuses_an_expanding_third_harmonic():
    t, out = _harmonic_wave(0.0, 0.13, expanding=True)
    with pytest.raises(DataError, match="third harmonic"):
        model.fit_distortion(t, out, 200.0, 30.0)


def test_tanh_harmonic_of_a_weak_saturation():
    # tanh(u) - u is -u^3 / 3 to first order, so h3 is Y^3 / (12 s^2)
    assert model.tanh_harmonic(0.01, 1.0) == pytest.approx(0.01 ** 3 / 12, rel=1e-3)


def test_distortion_fit_refuses_a_short_run():
    t, out = _harmonic_wave(0.02, 0.13)
    with pytest.raises(DataError):
        model.fit_distortion(t[:1000], out[:1000], 200.0, 30.0)


# ------------------------------------------------------------------ parameter files

def _parameters():
    parameters = {}
    for range_name, scale in (("high", 1.0), ("low", 2.0)):
        values = dict(KNOWN, white=(30e-9 * scale) ** 2, flicker=(30e-9 * scale) ** 2 * 1e3,
                      offset=0.3, swing_top=0.6, swing_bottom=0.5, knee=5.0,
                      curvature=0.0, saturation=1e3)
        for name in model.PARAMETERS:
            parameters[f"{name}_{range_name}"] = values[name]
    return parameters


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, _parameters())
    assert model.read_parameters(path) == pytest.approx(_parameters(), rel=1e-8)


def test_parameter_file_missing_or_garbled(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        model.read_parameters(tmp_path / "absent.txt")
    path = tmp_path / "parameters.txt"
    path.write_text("gain_high = 100\nwhite_high: 1e-15\n")
    with pytest.raises(DataError, match="line 2"):
        model.read_parameters(path)
    path.write_text("gain_high = 100\n")
    with pytest.raises(DataError, match="missing"):
        model.read_parameters(path)


def test_missing_osdi_is_named(tmp_path):
    with pytest.raises(DataError, match="nothing.osdi"):
        model.run_deck("benches/model/model.sp", tmp_path, "test",
                       osdi=str(tmp_path / "nothing.osdi"))


def test_command_without_run_folder(run_module, tmp_path):
    done = run_module("model", tmp_path, SIGNOFF_HEADER="", SIGNOFF_NETLIST="")
    assert done.returncode == 2
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert done.stdout == ""


# ------------------------------------------------------------------ compiled model

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("osdi") / "channel.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "channel.va"), "-o", str(path)],
                   check=True, capture_output=True, timeout=120)
    return path


def test_compiled_model_has_its_band_and_noise(osdi, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    parameters = _parameters()
    (tmp_path / "parameters.inc").write_text(model.model_card(parameters, 1.8))
    model.run_deck("benches/model/model.sp", tmp_path, "test", osdi=str(osdi))

    for range_name in ("high", "low"):
        band = read_columns(tmp_path / f"model_band_{range_name}.txt",
                            ["frequency", "v(out)"], ["v(out)"])
        expected = model.band_response(band["frequency"], **KNOWN)
        assert np.abs(band["v(out)"]) == pytest.approx(np.abs(expected), rel=1e-4)
        assert band_corners(band["frequency"], band["v(out)"])[0] == \
            pytest.approx(band_corners(band["frequency"], expected)[0], rel=1e-3)

        # Input-referred noise is the fitted density, whatever the band
        white = parameters[f"white_{range_name}"]
        flicker = parameters[f"flicker_{range_name}"]
        rms = range_noise(tmp_path / f"model_noise_{range_name}.txt",
                          tmp_path / f"model_gain_{range_name}.txt")
        assert rms == pytest.approx(math.sqrt(white * 4700 + flicker * math.log(5000 / 300)),
                                    rel=1e-3)


def test_compiled_model_distorts_as_fitted(osdi, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    parameters = _parameters()
    parameters["curvature_high"], parameters["saturation_high"] = -0.03, 0.2
    card = model.model_card(parameters, 1.8)
    card += ".param peak = 1e-3\n.param tone = 200\n.param range_level = 1.8\n"
    (tmp_path / "parameters.inc").write_text(card)
    model.run_deck("benches/model/thd.sp", tmp_path, "test", osdi=str(osdi))

    table = read_columns(tmp_path / "sine.txt", ["time", "v(out)"])
    fitted = model.fit_distortion(table["time"], table["v(out)"], 200.0, KNOWN["lower"])
    assert fitted["curvature"] == pytest.approx(-0.03, rel=0.03)
    assert fitted["saturation"] == pytest.approx(0.2, rel=0.05)


def test_compiled_model_swings_to_its_limits(osdi, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    parameters = _parameters()
    parameters["swing_top_high"], parameters["swing_bottom_high"] = 0.55, 0.45
    (tmp_path / "parameters.inc").write_text(model.model_card(parameters, 1.8))
    deck = tmp_path / "large.sp"
    deck.write_text("* large signal\n"
                    ".include parameters.inc\n"
                    "nchannel inp inn range vref out petalyn\n"
                    "vref_src vref 0 0.9\n"
                    "vrange range 0 1.8\n"
                    "vp inp 0 sin(0 20m 1k)\n"
                    "vn inn 0 0\n"
                    ".control\n"
                    "tran 2u 20m\n"
                    "meas tran top max v(out) from=15m to=20m\n"
                    "meas tran bottom min v(out) from=15m to=20m\n"
                    "echo \"top = $&top\" > swing.txt\n"
                    "echo \"bottom = $&bottom\" >> swing.txt\n"
                    ".endc\n.end\n")
    model.run_deck(str(deck), tmp_path, "test", osdi=str(osdi))
    levels = model.read_values(tmp_path / "swing.txt", ["top", "bottom"])
    assert levels["top"] == pytest.approx(0.9 + 0.3 + 0.55, abs=5e-3)
    assert levels["bottom"] == pytest.approx(0.9 + 0.3 - 0.45, abs=5e-3)
