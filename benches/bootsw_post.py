"""Distortion of the sampled input of the bootsw bench."""
import os
import sys
from pathlib import Path

import numpy as np

from benches.records import read_table

COLUMNS = ["sample", "instant", "vin", "held"]
HARMONICS = range(2, 10)
MIN_SAMPLES = 32
PERIOD_MATCH = 1e-11
LEAKAGE = 1e-6
FLOOR = 1e-30


def read(path):
    """Sample times, ideal input and held top-plate voltage, with every column checked."""
    rows = read_table(path, COLUMNS, MIN_SAMPLES)

    # A failed measure repeats the previous time, so uneven spacing voids the record.
    steps = np.diff(rows[:, 1])
    if np.any(np.abs(steps - steps.mean()) > PERIOD_MATCH) or steps.mean() <= 0:
        raise ValueError(f"{path}: sample times are not evenly spaced")
    return rows[:, 1], rows[:, 2], rows[:, 3]


def fold(index, count):
    """Bin of the FFT of a real record of count samples at which a tone of bin index lands."""
    index %= count
    return min(index, count - index)


def powers(record):
    """Power of each one-sided FFT bin of a record, DC included."""
    count = len(record)
    spectrum = np.fft.rfft(record) / count
    weight = np.full(len(spectrum), 2.0)
    weight[0] = 1.0
    if count % 2 == 0:
        weight[-1] = 1.0
    return spectrum, weight * np.abs(spectrum) ** 2


def analyse(times, vin, held):
    """THD, SNDR, HD2, HD3 (dB), gain and delay (s) of the held record against the input."""
    count = len(vin)
    ideal, ideal_power = powers(vin)

    # find the input tone and check that it is coherent
    bin_in = int(np.argmax(ideal_power[1:])) + 1
    leak = ideal_power[1:].sum() - ideal_power[bin_in]
    if leak > LEAKAGE * ideal_power[bin_in]:
        raise ValueError(f"input is not coherent: {10 * np.log10(leak / ideal_power[bin_in]):.1f} dBc outside bin {bin_in}")
    if np.gcd(bin_in, count) != 1:
        raise ValueError(f"bin {bin_in} shares a factor with {count} samples, so harmonics fall on each other")

    sampled, sampled_power = powers(held)
    fundamental = sampled_power[bin_in]
    harmonic_bins = {fold(order * bin_in, count) for order in HARMONICS} - {0, bin_in}
    distortion = max(sum(sampled_power[index] for index in harmonic_bins), FLOOR)
    rest = max(sampled_power[1:].sum() - fundamental, FLOOR)

    # The top plates hold the input inverted, so the gain is given as a magnitude.
    ratio = sampled[bin_in] / ideal[bin_in]
    if ratio.real < 0:
        ratio = -ratio
    frequency = bin_in / (count * np.mean(np.diff(times)))
    return {
        "thd_db": 10 * np.log10(distortion / fundamental),
        "sndr_db": 10 * np.log10(fundamental / rest),
        "hd2_db": 10 * np.log10(max(sampled_power[fold(2 * bin_in, count)], FLOOR) / fundamental),
        "hd3_db": 10 * np.log10(max(sampled_power[fold(3 * bin_in, count)], FLOOR) / fundamental),
        "gain": float(abs(ratio)),
        "delay": float(-np.angle(ratio) / (2 * np.pi * frequency)),
        "frequency": float(frequency),
        "bin": bin_in,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / (argv[1] if len(argv) > 1 else "samples.txt")
    try:
        times, vin, held = read(path)
        result = analyse(times, vin, held)
    except ValueError as error:
        print(f"bootsw_post: {error}", file=sys.stderr)
        return 1
    print(f"bootsw_post: {len(vin)} samples, input in bin {result['bin']} "
          f"({result['frequency'] / 1e6:.6g} MHz), figures from the schematic")
    print(f"thd_db = {result['thd_db']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"hd2_db = {result['hd2_db']:.2f}")
    print(f"hd3_db = {result['hd3_db']:.2f}")
    print(f"gain = {result['gain']:.5f}")
    print(f"delay_ps = {result['delay'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
