# ------------------------------------------------------------------
# test_plots.py   spike plot from a short ADC record
# ------------------------------------------------------------------

import numpy as np


def test_spike_plot_writes_png(tmp_path, write_table, run_module):
    time = np.arange(0, 55e-3, 5e-6)
    clock = np.where((time % 50e-6) < 20e-6, 1.8, 0.0)
    settle = np.where(time < 0.5e-3, 1.8, 0.0)
    write_table(tmp_path / "adc.txt", {"time": time, "v(adc)": np.full_like(time, 0.9),
                                       "v(clk)": clock, "v(xdut.settle)": settle})
    output = tmp_path / "spike.png"
    result = run_module("plots", tmp_path, "spike", str(tmp_path), str(output))
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 0


def test_estimate_plot_writes_png(tmp_path, monkeypatch):
    import numpy as np
    from petalyn import plots

    frequency = np.logspace(0, 5.5, 200)
    s = 1j * frequency
    response = 1000 * (s / 300 / (1 + s / 300)) ** 2 / (1 + s / 5000)
    path = tmp_path / "path.txt"
    path.write_text("threshold_mv = 10\nown_noise_mv = 3\n"
                    + "\n".join(f"{f:.6g} {abs(h):.6g}" for f, h in zip(frequency, response)) + "\n")
    monkeypatch.setattr(plots, "ESTIMATE_VISITS", 4)
    plots.estimate_plot(str(path), str(tmp_path / "estimate.png"))
    assert (tmp_path / "estimate.png").stat().st_size > 1000


def test_estimate_plot_needs_its_path_file(tmp_path):
    import pytest
    from petalyn import plots
    from petalyn.data import DataError

    with pytest.raises(DataError, match="absent.txt"):
        plots.estimate_plot(str(tmp_path / "absent.txt"), str(tmp_path / "estimate.png"))
