# ------------------------------------------------------------------
# estimator.py   noise-floor counting, thresholds and statistics
# ------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, ndtri

from petalyn.data import DataError, read_text

# decision rule
FLOOR_THRESHOLD = 11.3e-6      # electrode floor, V rms over 300 Hz to 5 kHz
FLOOR_BAND      = 4700.0       # Hz, the band that defines a floor
HYSTERESIS      = 0.10         # count_up at 1.1, count_down at 0.9 of the threshold
SAMPLE_RATE     = 8192.0       # comparator samples a second
OVERSAMPLE      = 16           # the model's white noise reaches 65 kHz

# statistics bench
FLOOR_RATIOS    = (0.5, 0.9, 1.1, 2.0)
VISITS          = 240
SWEEPS          = 2000
SEED            = 20261224


# ---------------------------------------------------------------- path

@dataclass
class Path:
    """The monitor path at one corner: electrode to comparator input."""
    frequency: np.ndarray      # Hz
    magnitude: np.ndarray      # V/V, electrode differential to the gain's output
    threshold: float           # T, V
    own_noise: float           # the path's own noise at the comparator, V rms
    source: str = ""

    @property
    def gain(self):
        return float(np.max(self.magnitude))

    @property
    def noise_bandwidth(self):
        power = (self.magnitude / self.gain) ** 2
        return float(np.trapezoid(power, self.frequency))

    def comparator_rms(self, floor):
        """rms at the comparator for a white electrode floor (V rms in the floor band)."""
        electrode = floor * self.gain * math.sqrt(self.noise_bandwidth / FLOOR_BAND)
        return math.hypot(electrode, self.own_noise)

    def floor_from_rms(self, rms):
        electrode = math.sqrt(max(rms ** 2 - self.own_noise ** 2, 0.0))
        return electrode / (self.gain * math.sqrt(self.noise_bandwidth / FLOOR_BAND))


def read_path(path):
    """A path file: 'threshold_mv = x' and 'own_noise_mv = y', then rows of frequency and gain."""
    text = read_text(path)
    scalars = {}
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" in line:
            name, _, value = line.partition("=")
            try:
                scalars[name.strip()] = float(value)
            except ValueError:
                raise DataError(f"{path}: line {number}: '{value.strip()}' is not a number") from None
            continue
        fields = line.split()
        if len(fields) != 2:
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected frequency and gain")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise DataError(f"{path}: line {number} has a non-numeric field") from None

    for name in ("threshold_mv", "own_noise_mv"):
        if name not in scalars:
            raise DataError(f"{path}: no '{name} = ...' line")
    if len(rows) < 10:
        raise DataError(f"{path}: {len(rows)} response rows, at least 10 needed")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(f"{path}: frequencies do not increase")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise DataError(f"{path}: a gain is negative, NaN or infinite")
    if scalars["threshold_mv"] <= 0 or scalars["own_noise_mv"] < 0:
        raise DataError(f"{path}: threshold_mv must be positive and own_noise_mv not negative")
    return Path(table[:, 0], table[:, 1], scalars["threshold_mv"] * 1e-3,
                scalars["own_noise_mv"] * 1e-3, str(path))


# ---------------------------------------------------------------- counting

# phase i mod 4: (swap, tneg); beyond = dec xor tneg
PHASES = ((0, 0), (1, 1), (0, 1), (1, 0))


def beyond(x, phase, threshold, comparator_offset=0.0):
    """Beyond decisions for samples x (gain output less ref) in the given phases.

    The comparator's offset is referred to its A input, so it adds to
    A - B.  A and B are swapped in phases 1 and 3.
    """
    x = np.asarray(x, dtype=float)
    phase = np.asarray(phase) % 4
    swap = np.isin(phase, (1, 3))
    tneg = np.isin(phase, (1, 2))
    difference = np.where(swap, -x, x) + comparator_offset
    dec = difference > np.where(tneg, -threshold, threshold)
    return dec ^ tneg


def beyond_fraction(rms, threshold, gain_offset=0.0, comparator_offset=0.0):
    """Expected fraction of beyond samples, four phases in equal share."""
    t, g, c = threshold, gain_offset, comparator_offset
    upper_direct  = 1 - ndtr((t - c - g) / rms)
    upper_swapped = 1 - ndtr((t + c - g) / rms)
    lower_direct  = ndtr((-t - c - g) / rms)
    lower_swapped = ndtr((-t + c - g) / rms)
    return (upper_direct + upper_swapped + lower_direct + lower_swapped) / 4


def rms_from_fraction(fraction, threshold):
    return threshold / ndtri(1 - fraction)


def count_thresholds(path, samples):
    """count_up and count_down for N samples at this path."""
    up = samples * beyond_fraction(path.comparator_rms((1 + HYSTERESIS) * FLOOR_THRESHOLD), path.threshold)
    down = samples * beyond_fraction(path.comparator_rms((1 - HYSTERESIS) * FLOOR_THRESHOLD), path.threshold)
    return int(math.ceil(up)), int(math.floor(down))


def estimate_floor(count, samples, path):
    fraction = np.clip(np.asarray(count, dtype=float), 0.5, samples - 0.5) / samples
    rms = rms_from_fraction(fraction, path.threshold)
    return np.vectorize(path.floor_from_rms)(rms)


def decide(count, count_up, count_down, previous):
    """Range bit after one visit: 0 for the low range, 1 for the high range."""
    if count >= count_up:
        return 0
    if count <= count_down:
        return 1
    return previous


# ---------------------------------------------------------------- seeded electrode

@dataclass
class Electrode:
    floor: float                   # V rms over the floor band, white
    spike_occupancy: float = 0.03
    spike_peak: float = 100e-6
    field_rms: float = 100e-6      # field potential under 100 Hz
    field_corner: float = 100.0


def _shaped(rng, count, length, rate, shape):
    """Gaussian noise whose amplitude spectrum follows shape(f), in rows."""
    spectrum = rng.standard_normal((count, length // 2 + 1)) + 1j * rng.standard_normal((count, length // 2 + 1))
    frequency = np.fft.rfftfreq(length, 1 / rate)
    spectrum *= shape(frequency)
    return np.fft.irfft(spectrum, n=length, axis=1)


def _normalise(rows, rms):
    # Scaled by the expected rms of the ensemble, not row by row, so each
    # visit keeps its own spread.
    scale = np.sqrt(np.mean(rows ** 2))
    return rows * (rms / scale) if scale > 0 else rows


def _spikes(rng, count, length, rate, occupancy, peak):
    width = 1e-3
    per_row = occupancy * length / rate / width
    time = np.arange(int(6 * 0.2e-3 * rate) * 2 + 1) / rate
    time -= time[len(time) // 2]
    x = time / 0.2e-3
    shape = -peak * x * np.exp(0.5 - 0.5 * x ** 2)
    rows = np.zeros((count, length))
    for row in rows:
        for start in rng.integers(0, length, rng.poisson(per_row)):
            index = (start + np.arange(len(shape))) % length
            row[index] += shape
    return rows


def comparator_samples(path, electrode, visits, samples, rng, gain_offset=0.0):
    """Gain-stage output less ref at each comparator sample, one row a visit."""
    rate = SAMPLE_RATE * OVERSAMPLE
    length = samples * OVERSAMPLE
    response = lambda f: np.interp(f, path.frequency, path.magnitude, left=0.0, right=0.0)

    # Each source is drawn at the electrode, then passed through the
    # path's magnitude; phase is dropped, which keeps every Gaussian
    # figure and changes only the shape of a filtered spike.
    white_band = lambda f: (f > 0).astype(float)
    floor = _normalise(_shaped(rng, visits, length, rate, white_band), electrode.floor * math.sqrt(rate / 2 / FLOOR_BAND))
    field = _normalise(_shaped(rng, visits, length, rate,
                               lambda f: np.where((f > 1) & (f < electrode.field_corner), 1 / np.sqrt(np.maximum(f, 1)), 0.0)),
                       electrode.field_rms)
    spikes = _spikes(rng, visits, length, rate, electrode.spike_occupancy, electrode.spike_peak)
    at_input = floor + field + spikes

    spectrum = np.fft.rfft(at_input, axis=1) * response(np.fft.rfftfreq(length, 1 / rate))
    at_output = np.fft.irfft(spectrum, n=length, axis=1)

    own = _normalise(_shaped(rng, visits, length, rate, lambda f: response(f) / path.gain), path.own_noise)
    return (at_output + own)[:, ::OVERSAMPLE] + gain_offset


def counts(path, electrode, visits, samples, seed, gain_offset=0.0, comparator_offset=0.0, chunk=60):
    rng = np.random.default_rng(seed)
    phase = np.arange(samples) % 4
    result = []
    for start in range(0, visits, chunk):
        rows = comparator_samples(path, electrode, min(chunk, visits - start), samples, rng, gain_offset)
        result.append(beyond(rows, phase, path.threshold, comparator_offset).sum(axis=1))
    return np.concatenate(result)


# ---------------------------------------------------------------- statistics

def statistics(path, samples, offset, seed=SEED, visits=VISITS, sweeps=SWEEPS):
    """Bias and spread of the estimate at each floor ratio, and the toggle chance at the threshold."""
    figures = {}
    worst = 0.0
    for index, ratio in enumerate(FLOOR_RATIOS):
        floor = ratio * FLOOR_THRESHOLD
        found = counts(path, Electrode(floor), visits, samples, seed + index, offset, offset)
        relative = estimate_floor(found, samples, path) / floor - 1
        bias, spread = float(np.mean(relative)), float(np.std(relative))
        tag = f"{ratio:g}".replace(".", "p")
        figures[f"bias_{tag}_pct"] = 100 * bias
        figures[f"spread_{tag}_pct"] = 100 * spread
        worst = max(worst, abs(bias) + 2 * spread)
    figures["estimate_error_pct"] = 100 * worst

    count_up, count_down = count_thresholds(path, samples)
    found = counts(path, Electrode(FLOOR_THRESHOLD), sweeps, samples, seed + 100, offset, offset)
    bit, toggles = 1, 0
    for count in found:
        new = decide(count, count_up, count_down, bit)
        toggles += new != bit
        bit = new
    figures["toggle_chance"] = toggles / (sweeps - 1)
    figures["count_up"] = count_up
    figures["count_down"] = count_down
    return figures


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m petalyn.estimator")
    commands = parser.add_subparsers(dest="command", required=True)
    stats = commands.add_parser("stats", help="estimator statistics on a path file")
    stats.add_argument("path_file")
    stats.add_argument("--samples", type=int, default=4096)
    thresholds = commands.add_parser("thresholds", help="count thresholds of a path file")
    thresholds.add_argument("path_file", nargs="+")
    thresholds.add_argument("--samples", type=int, default=4096)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "stats":
            path = read_path(arguments.path_file)
            print(f"noise_bandwidth_hz = {path.noise_bandwidth:.1f}")
            print(f"path_gain_db = {20 * math.log10(path.gain):.2f}")
            for offset, suffix in ((2e-3, ""), (3e-3, "_3mv")):
                for name, value in statistics(path, arguments.samples, offset).items():
                    if suffix and name.startswith(("count_", "toggle")):
                        continue
                    print(f"{name}{suffix} = {value:.6g}")
        else:
            for name in arguments.path_file:
                path = read_path(name)
                count_up, count_down = count_thresholds(path, arguments.samples)
                print(f"{name}: count_up = {count_up}, count_down = {count_down}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
