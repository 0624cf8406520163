# ------------------------------------------------------------------
# conftest.py   table writer and module runner for the tests
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*data):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _run_module(module, folder, *arguments, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    return subprocess.run([sys.executable, "-m", f"petalyn.{module}", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def _run_damaged(module, folder, name, text):
    """Run module after removing name (text None) or writing text into it.

    The run must stop with exit status 2 and print no figure; the result is
    returned for the caller's check of the message.
    """
    path = Path(folder) / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    result = _run_module(module, folder)
    assert result.returncode == 2
    assert result.stdout == ""
    return result


def _figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        mantissa = value.lstrip("-").split("e")[0]
        digits = mantissa.replace(".", "").lstrip("0") or "0"
        assert 4 <= len(digits) <= 6 or set(digits) == {"0"}, line
        assert name not in figures, line
        figures[name] = float(value)
    return figures


@pytest.fixture
def write_table():
    return _write_table


@pytest.fixture
def run_module():
    return _run_module


@pytest.fixture
def run_damaged():
    return _run_damaged


@pytest.fixture
def figures():
    return _figures
