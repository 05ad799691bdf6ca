#!/usr/bin/env python3
"""Noise density of the model's long output record beside the transistors' .noise curve."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

SEGMENT = 2 ** 16
SKIP_SECONDS = 0.5
BAND = (10.0, 100.0e3)


def read_record(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SystemExit(f"{path}: empty")
    header = re.match(r"# sample interval ([0-9.eE+-]+) ns$", lines[0])
    if not header:
        raise SystemExit(f"{path}: no sample interval on the first line")
    interval = float(header.group(1)) * 1e-9
    try:
        samples = np.array([float(line) for line in lines[1:]])
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")
    if not np.all(np.isfinite(samples)):
        raise SystemExit(f"{path}: samples that are not finite")
    return interval, samples


def read_density(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: expected frequency and density in at least 10 lines")
    return data[:, 0], data[:, 1]


def welch(samples, interval, segment=SEGMENT):
    """One-sided density in V/rtHz, Hann windows overlapping by half."""
    if len(samples) < 2 * segment:
        raise SystemExit(f"record of {len(samples)} samples, shorter than two segments of {segment}")
    window = np.hanning(segment)
    rate = 1.0 / interval
    power = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(samples) - segment + 1, segment // 2):
        piece = samples[start:start + segment]
        piece = (piece - piece.mean()) * window
        power += np.abs(np.fft.rfft(piece)) ** 2
        count += 1
    power *= 2.0 / (rate * np.sum(window ** 2) * count)
    power[0] /= 2.0
    frequency = np.fft.rfftfreq(segment, interval)
    return frequency, np.sqrt(power)


def band_rms(frequency, density, low=BAND[0], high=BAND[1]):
    used = (frequency >= low) & (frequency <= high)
    if used.sum() < 2:
        raise SystemExit(f"fewer than two points between {low} and {high} Hz")
    return np.sqrt(np.trapezoid(density[used] ** 2, frequency[used]))


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: spectrum.py RECORD TRANSISTOR_NOISE PNG")
    interval, samples = read_record(sys.argv[1])
    samples = samples[int(SKIP_SECONDS / interval):]
    frequency, density = welch(samples, interval)
    transistor_frequency, transistor_density = read_density(sys.argv[2])

    model_rms = band_rms(frequency, density)
    transistor_rms = band_rms(transistor_frequency, transistor_density)
    print(f"model_noise_uvrms = {model_rms * 1e6:.3f}")
    print(f"transistor_noise_uvrms = {transistor_rms * 1e6:.3f}")

    shown = (frequency >= BAND[0]) & (frequency <= BAND[1])
    fig, axes = datasheet.figure()
    axes.loglog(frequency[shown], density[shown] * 1e9, label=f"model record, {model_rms * 1e6:.1f} uVrms",
                linewidth=0.6)
    axes.loglog(transistor_frequency, transistor_density * 1e9,
                label=f"transistors, .noise, {transistor_rms * 1e6:.1f} uVrms", linewidth=1.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("output noise density at 10 mA, typical")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    datasheet.TARGET = Path(sys.argv[3]).resolve().parent
    datasheet.save(fig, Path(sys.argv[3]).name)


if __name__ == "__main__":
    main()
