# ------------------------------------------------------------------
# test_noise.py   noise integration, NEF and group shares
# ------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.noise import group_shares, input_noise_rms, nef, read_noise_summary

SWEEP = np.logspace(0, 6, 61)              # 1 Hz to 1 MHz, 10 points a decade
BAND  = 5000.0 - 300.0


def band_pass(f, gain=100.0, f_low=20.0, f_high=8e3):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    low = s / (2 * np.pi * f_low)
    return gain * low / (1 + low) / (1 + s / (2 * np.pi * f_high))


# ------------------------------------------------------------------ known spectra

def test_flat_density():
    density = np.full(SWEEP.shape, 20e-9)
    assert input_noise_rms(SWEEP, density * 100, np.full(SWEEP.shape, 100.0)) == \
        pytest.approx(20e-9 * math.sqrt(BAND), rel=0.01)


def test_one_over_f_density():
    # Input density squared K/f integrates to K ln(f2/f1)
    k = (1e-6) ** 2
    density = np.sqrt(k / SWEEP)
    assert input_noise_rms(SWEEP, density * 100, 100.0 + 0 * SWEEP) == \
        pytest.approx(math.sqrt(k * math.log(5000 / 300)), rel=0.01)


def test_gain_is_divided_out():
    # A white input through a band-pass gain comes back white
    gain = band_pass(SWEEP)
    out = 20e-9 * np.abs(gain)
    assert input_noise_rms(SWEEP, out, np.abs(gain)) == \
        pytest.approx(20e-9 * math.sqrt(BAND), rel=0.01)
    assert input_noise_rms(SWEEP, out, gain) == \
        pytest.approx(20e-9 * math.sqrt(BAND), rel=0.01)


def test_band_edges_exact():
    # A step in density exactly at 300 Hz must not leak into the band
    f = np.array([10.0, 299.999, 300.0, 5000.0, 5000.001, 1e5])
    density = np.array([1e-6, 1e-6, 20e-9, 20e-9, 1e-6, 1e-6])
    assert input_noise_rms(f, density, np.ones(6)) == \
        pytest.approx(20e-9 * math.sqrt(BAND), rel=0.01)


def test_swapped_columns_are_wrong():
    gain = np.abs(band_pass(SWEEP))
    out = 20e-9 * gain
    swapped = input_noise_rms(SWEEP, gain, out)
    assert not 0.5 < swapped / (20e-9 * math.sqrt(BAND)) < 2


def test_band_outside_data():
    f = np.logspace(3, 6, 31)
    with pytest.raises(DataError, match="not inside the data"):
        input_noise_rms(f, np.ones(31), np.ones(31))
    f = np.logspace(0, 3.5, 36)
    with pytest.raises(DataError, match="not inside the data"):
        input_noise_rms(f, np.ones(36), np.ones(36))


def test_zero_gain():
    with pytest.raises(DataError):
        input_noise_rms(SWEEP, np.ones(61), np.zeros(61))


# ------------------------------------------------------------------ NEF

def test_nef_known_value():
    # 3.1 uV rms from 4.5 uA at 27 C over 4.7 kHz
    assert nef(3.1e-6, 4.5e-6, 27.0, 4.7e3) == pytest.approx(3.696, rel=1e-3)


def test_nef_scaling():
    base = nef(3.1e-6, 4.5e-6, 27.0, 4.7e3)
    assert nef(3.1e-6, 18e-6, 27.0, 4.7e3) == pytest.approx(2 * base)
    assert nef(6.2e-6, 4.5e-6, 27.0, 4.7e3) == pytest.approx(2 * base)
    assert nef(3.1e-6, 4.5e-6, 70.0, 4.7e3) < base


# ------------------------------------------------------------------ group shares

GROUPS = {"pair": ["m.xota.xpair"], "sinks": [re.compile(r"\.xsink\d")]}


def test_group_shares():
    contributions = {"m.xota.xpair1.m0": 3e-12, "m.xota.xpair2.m0": 1e-12,
                     "m.xota.xsink1.m0": 2e-12, "m.xaa.xm1.m0": 4e-12}
    shares = group_shares(contributions, GROUPS)
    assert shares == pytest.approx({"pair": 40.0, "sinks": 20.0, "other": 40.0})


def test_group_shares_in_either_order():
    forward = {"m.xota.xpair1.m0": 1e-12, "m.xota.xsink1.m0": 3e-12}
    backward = dict(reversed(list(forward.items())))
    assert group_shares(forward, GROUPS) == group_shares(backward, GROUPS)
    assert group_shares(forward, GROUPS)["sinks"] == pytest.approx(75.0)


def test_device_in_two_groups():
    groups = dict(GROUPS, input=["m.xota.x"])
    with pytest.raises(DataError, match="m.xota.xpair1.m0 matches groups pair, input"):
        group_shares({"m.xota.xpair1.m0": 1e-12}, groups)


def test_bad_contributions():
    with pytest.raises(DataError):
        group_shares({"m.xota.xpair1.m0": -1e-12}, GROUPS)
    with pytest.raises(DataError):
        group_shares({"m.xota.xpair1.m0": 0.0}, GROUPS)


# ------------------------------------------------------------------ main

def write_range(write_table, folder, range_name, density):
    gain = band_pass(SWEEP)
    write_table(folder / f"noise_{range_name}.txt",
                {"frequency": SWEEP, "onoise_spectrum": density * np.abs(gain)})
    write_table(folder / f"gain_{range_name}.txt", {"frequency": SWEEP, "v(out)": gain})


def write_inputs(tmp_path, write_table):
    write_range(write_table, tmp_path, "high", 40e-9)
    write_range(write_table, tmp_path, "low", 80e-9)
    (tmp_path / "first_stage_current.txt").write_text(
        "i_first_stage_ua = 4.5\ntemp_c = 27\n")


def test_main(tmp_path, write_table, run_module, figures):
    write_inputs(tmp_path, write_table)
    result = run_module("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["noise_high_uv", "noise_low_uv", "nef_high"]
    noise_high = 40e-9 * math.sqrt(BAND)
    assert printed["noise_high_uv"] == pytest.approx(noise_high * 1e6, rel=0.01)
    assert printed["noise_low_uv"] == pytest.approx(2 * noise_high * 1e6, rel=0.01)
    assert printed["nef_high"] == pytest.approx(nef(noise_high, 4.5e-6, 27, 4.7e3), rel=0.01)


DEVICES = """\
m.xch.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt 3e-9
m.xch.xfs.xota.xm2.msky130_fd_pr__pfet_01v8_lvt 3e-9
m.xch.xfs.xota.xns1a.msky130_fd_pr__nfet_01v8 1e-9
r.xch.xfs.xota.xrs1.rbody 1e-9
m.xch.xfs.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt 0.5e-9
m.xch.xfs.xnet.xrn2.msky130_fd_pr__pfet_01v8 0.5e-9
m.xch.xbuf.xm1.msky130_fd_pr__pfet_01v8_lvt 0.6e-9
m.xch.xfs.xota.xnc2.msky130_fd_pr__nfet_01v8 0.4e-9
"""


def test_main_device_shares(tmp_path, write_table, run_module, figures):
    write_inputs(tmp_path, write_table)
    (tmp_path / "noise_devices_high.txt").write_text(DEVICES)
    result = run_module("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["noise_share_pair_high_pct"] == pytest.approx(60.0)
    assert printed["noise_share_sinks_high_pct"] == pytest.approx(20.0)
    assert printed["noise_share_mirror_high_pct"] == pytest.approx(5.0)
    assert printed["noise_share_pseudo_high_pct"] == pytest.approx(5.0)
    assert printed["noise_share_later_high_pct"] == pytest.approx(6.0)
    assert printed["noise_share_other_high_pct"] == pytest.approx(4.0)
    assert not any(name.endswith("_low_pct") for name in printed)


def test_main_device_listed_twice(tmp_path, write_table, run_module):
    write_inputs(tmp_path, write_table)
    (tmp_path / "noise_devices_low.txt").write_text(
        DEVICES + "m.xch.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf 2e-9\n")
    result = run_module("noise", tmp_path)
    assert result.returncode == 2
    assert "noise_devices_low.txt" in result.stderr and "noise source of" in result.stderr


def test_main_garbled_device_file(tmp_path, write_table, run_module):
    write_inputs(tmp_path, write_table)
    (tmp_path / "noise_devices_low.txt").write_text("m.xota.xpair1 6e-9 extra\n")
    result = run_module("noise", tmp_path)
    assert result.returncode == 2
    assert "noise_devices_low.txt" in result.stderr


@pytest.mark.parametrize("missing", ["noise_low.txt", "gain_high.txt", "first_stage_current.txt"])
def test_main_missing_file(tmp_path, write_table, run_module, missing):
    write_inputs(tmp_path, write_table)
    (tmp_path / missing).unlink()
    result = run_module("noise", tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr


def test_main_gain_short_of_noise_band(tmp_path, write_table, run_module):
    write_inputs(tmp_path, write_table)
    write_table(tmp_path / "gain_low.txt",
                {"frequency": SWEEP * 1.1, "v(out)": band_pass(SWEEP)})
    result = run_module("noise", tmp_path)
    assert result.returncode == 2
    assert "gain_low.txt" in result.stderr


def test_main_gain_on_shifted_grid(tmp_path, write_table, run_module, figures):
    write_inputs(tmp_path, write_table)
    grid = np.geomspace(SWEEP[0] * 0.99, SWEEP[-1] * 1.01, 37)
    write_table(tmp_path / "gain_high.txt", {"frequency": grid, "v(out)": band_pass(grid)})
    result = run_module("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["noise_high_uv"] == pytest.approx(
        40e-9 * math.sqrt(BAND) * 1e6, rel=0.01)


SUMMARY = """\
onoise_total.m.xdut.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt = 2e-4
onoise_total.m.xdut.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 1.5e-4
onoise_total.m.xdut.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 1.3e-4
onoise_total_r.xdut.xfs.xota.xrs1.rbody = 1e-4
onoise_total_r.xdut.xfs.xota.xrs1.rbody_thermal = 1e-4
inoise_total.m.xdut.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt = 2e-6
onoise_total = 2.5e-4
"""


def test_noise_summary_keeps_device_totals(tmp_path):
    path = tmp_path / "noise_summary_high.txt"
    path.write_text(SUMMARY)
    contributions = read_noise_summary(path)
    assert contributions == pytest.approx({
        "m.xdut.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": 4e-8,
        "r.xdut.xfs.xota.xrs1.rbody": 1e-8})


def test_main_reads_noise_summary(tmp_path, write_table, run_module, figures):
    write_inputs(tmp_path, write_table)
    (tmp_path / "noise_summary_low.txt").write_text(SUMMARY)
    result = run_module("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["noise_share_pair_low_pct"] == pytest.approx(80.0)
    assert printed["noise_share_sinks_low_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-4\n", "onoise_total.m.x1 = abc\n",
                                  "onoise_total.m.x1 1e-4\n"])
def test_noise_summary_garbled(tmp_path, text):
    path = tmp_path / "noise_summary_high.txt"
    path.write_text(text)
    with pytest.raises(DataError, match="noise_summary_high.txt"):
        read_noise_summary(path)


EXTRACTED_DEVICES = """\
m.xdut.xfs.x0.msky130_fd_pr__pfet_01v8_lvt 3e-9
m.xdut.xfs.x12.msky130_fd_pr__nfet_01v8 1e-9
m.xdut.xopen.xbuf.xpf.msky130_fd_pr__pfet_01v8_lvt 1e-9
"""


def test_main_extracted_first_stage_shares(tmp_path, write_table, run_module, figures):
    write_inputs(tmp_path, write_table)
    (tmp_path / "noise_devices_high.txt").write_text(EXTRACTED_DEVICES)
    result = run_module("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["noise_share_first_stage_high_pct"] == pytest.approx(80.0)
    assert printed["noise_share_later_high_pct"] == pytest.approx(20.0)
    assert "noise_share_pair_high_pct" not in printed
