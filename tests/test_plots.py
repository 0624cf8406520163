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
