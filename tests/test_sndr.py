"""Tests of the SNDR measurement"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from orpine import sndr  # noqa: E402

SAMPLE = np.arange(sndr.RECORD)
AMPLITUDE = 0.5
TOLERANCE_DB = 0.2
SEEDS = 256
DITHER_SEEDS = 512
INTERFERER_BIN = 300.5


def sine(amplitude, cycles, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * SAMPLE / sndr.RECORD + phase)


def noise_sigma(snr_db):
    # White noise of variance s2 puts 2 s2 / RECORD of power into each one-sided bin
    in_band = AMPLITUDE ** 2 / 2 / 10 ** (snr_db / 10)
    return math.sqrt(in_band * sndr.RECORD / (2 * len(sndr.NOISE_BINS)))


def mean_db(readings):
    # Average noise-to-signal power, as a mean of decibels is biased high by the scatter
    ratios = [10 ** (-reading / 10) for reading in readings]
    return -10 * math.log10(sum(ratios) / len(ratios))


def dithered_bits(seed):
    # Draw +1 with probability (1 + x) / 2, which gives a white error of variance 1 - x^2
    generator = np.random.default_rng(seed)
    return np.where(generator.random(sndr.RECORD) < (1 + sine(AMPLITUDE, 23)) / 2, 1, -1)


def rectangular_sndr(samples):
    spectrum_power = np.abs(np.fft.rfft(samples)) ** 2
    signal = spectrum_power[list(sndr.SIGNAL_BINS)].sum()
    return 10 * math.log10(signal / spectrum_power[list(sndr.NOISE_BINS)].sum())


def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_bins():
    print(f"bin width {sndr.BIN_HZ} Hz, tone bin {sndr.tone_bin()}, band edge bin {sndr.band_bin()}")
    assert sndr.BIN_HZ == 187.5
    assert sndr.tone_bin() == 23
    assert sndr.SIGNAL_BINS == (22, 23, 24)
    assert sndr.DC_BINS == (0, 1)
    assert sndr.NOISE_BINS == tuple(range(2, 22)) + tuple(range(25, 129))
    for harmonic in (2, 3, 4, 5):
        assert 23 * harmonic in sndr.NOISE_BINS


def test_clean_tone_stays_in_its_bins():
    clean = sndr.sndr_of_samples(sine(AMPLITUDE, 23))
    offset = sndr.sndr_of_samples(sine(AMPLITUDE, 23) + 0.3)
    leaky = np.abs(np.fft.rfft(sine(AMPLITUDE, 23) * np.hanning(sndr.RECORD))) ** 2
    symmetric = 10 * math.log10(leaky[list(sndr.SIGNAL_BINS)].sum() / leaky[list(sndr.NOISE_BINS)].sum())
    print(f"clean tone {clean:.1f} dB, with DC {offset:.1f} dB, symmetric Hann would read {symmetric:.1f} dB")
    assert clean > 250
    assert offset > 250
    assert symmetric < 150


def test_harmonics_count_as_distortion():
    # Place harmonics 2 and 3 in band, 6 (bin 138) out of band, and a DC offset
    record = (sine(AMPLITUDE, 23) + sine(AMPLITUDE * 10 ** (-70 / 20), 46) + sine(AMPLITUDE * 10 ** (-66 / 20), 69)
              + sine(AMPLITUDE * 10 ** (-40 / 20), 138) + 0.2)
    expected = -10 * math.log10(10 ** (-7.0) + 10 ** (-6.6))
    reading = sndr.sndr_of_samples(record)
    narrow = sndr.sndr_of_samples(record, band_hz=12e3)
    print(f"harmonics: expected {expected:.3f} dB, read {reading:.3f} dB; in 12 kHz {narrow:.3f} dB")
    assert reading == pytest.approx(expected, abs=0.01)
    assert narrow == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("snr_db", [60.0, 60.0 - 10 * math.log10(2)])
def test_known_snr_with_interferer(snr_db):
    # Add a strong out-of-band sine off the bin grid. A rectangular window leaks it into the band.
    interferer = sine(AMPLITUDE, INTERFERER_BIN, phase=1.1)
    sigma = noise_sigma(snr_db)
    readings = []
    for seed in range(SEEDS):
        noise = np.random.default_rng(seed).normal(0, sigma, sndr.RECORD)
        record = sine(AMPLITUDE, 23) + interferer + noise
        readings.append(sndr.sndr_of_samples(record))
        if seed == 0:
            rectangular = rectangular_sndr(record)
    reading = mean_db(readings)
    print(f"known {snr_db:.2f} dB: mean {reading:.3f} dB over {SEEDS} seeds, "
          f"single seeds {min(readings):.2f} to {max(readings):.2f} dB, "
          f"rectangular window {rectangular:.1f} dB")
    assert reading == pytest.approx(snr_db, abs=TOLERANCE_DB)
    assert abs(rectangular - snr_db) > 10


def test_dithered_bitstream():
    expected = 10 * math.log10(AMPLITUDE ** 2 * sndr.RECORD / (4 * len(sndr.NOISE_BINS) * (1 - AMPLITUDE ** 2 / 2)))
    readings = []
    for seed in range(DITHER_SEEDS):
        bits = dithered_bits(seed)
        readings.append(sndr.sndr_db(bits))
        if seed < 4:
            assert sndr.sndr_db((bits + 1) // 2) == readings[-1]
    reading = mean_db(readings)
    print(f"dithered bits: expected {expected:.3f} dB, mean {reading:.3f} dB over {DITHER_SEEDS} seeds")
    assert reading == pytest.approx(expected, abs=TOLERANCE_DB)


def dithered_levels(seed):
    # Draw the level next to x with probability |x| and 0 otherwise, a white error of variance |x| - x^2
    generator = np.random.default_rng(seed)
    x = sine(AMPLITUDE, 23)
    return np.where(generator.random(sndr.RECORD) < np.abs(x), np.sign(x), 0.0)


def test_dithered_three_levels(tmp_path):
    variance = 2 * AMPLITUDE / math.pi - AMPLITUDE ** 2 / 2
    expected = 10 * math.log10(AMPLITUDE ** 2 * sndr.RECORD / (4 * len(sndr.NOISE_BINS) * variance))
    readings = [sndr.sndr_db(dithered_levels(seed), count=3) for seed in range(DITHER_SEEDS)]
    reading = mean_db(readings)
    print(f"dithered levels: expected {expected:.3f} dB, mean {reading:.3f} dB over {DITHER_SEEDS} seeds")
    assert reading == pytest.approx(expected, abs=TOLERANCE_DB)

    # Write BS and BZ and read the levels back
    levels = dithered_levels(0)
    pairs = {1.0: "1 0", 0.0: "0 1", -1.0: "0 0"}
    path = write_lines(tmp_path / "levels.txt", [pairs[level] for level in levels])
    assert np.array_equal(sndr.read_levels(path), levels)
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(levels)


@pytest.mark.parametrize("fourth", [2.0, 0.5, -2.0])
def test_fourth_level_fails(fourth):
    levels = dithered_levels(0)
    levels[700] = fourth
    with pytest.raises(sndr.SndrError) as error:
        sndr.sndr_db(levels, count=3)
    print(f"level {fourth}: {error.value}")


@pytest.mark.parametrize("line", ["1 1", "1", "0 2", "1  0", "-1 0", ""])
def test_fourth_state_in_file_fails(line, tmp_path):
    lines = ["1 0", "0 1", "0 0"] * 5
    lines[7] = line
    path = write_lines(tmp_path / "levels.txt", lines)
    with pytest.raises(sndr.SndrError) as error:
        sndr.read_levels(path)
    print(f"line {line!r}: {error.value}")


def test_tone_override():
    record = sine(AMPLITUDE, 37) + sine(AMPLITUDE * 1e-3, 74)
    reading = sndr.sndr_of_samples(record, tone_hz=37 * sndr.BIN_HZ)
    default = sndr.sndr_of_samples(record)
    print(f"tone at bin 37: {reading:.3f} dB, read at bin 23: {default:.1f} dB")
    assert reading == pytest.approx(60.0, abs=0.01)
    assert default < 0


@pytest.mark.parametrize("tone_hz, band_hz", [
    (4300.0, 24e3),
    (24 * 187.5, 24e3),
    (187.5, 24e3),
    (129 * 187.5, 24e3),
    (math.nan, 24e3),
    (4312.5, 2e6),
    (4312.5, 3e3),
])
def test_bad_tone_or_band_refused(tone_hz, band_hz):
    with pytest.raises(sndr.SndrError) as error:
        sndr.bins(tone_hz, band_hz)
    print(f"tone {tone_hz} Hz, band {band_hz} Hz: {error.value}")


def test_spectrum_scale():
    # Use a square wave of 8 ones and 8 zeros, whose fundamental at bin 1024 has amplitude 1 / (4 sin(pi / 16))
    square = np.tile([1] * 8 + [0] * 8, sndr.RECORD // 16)
    expected = 20 * math.log10(1 / (4 * math.sin(math.pi / 16)))
    frequency_hz, power_dbfs = sndr.spectrum(square)
    _, signed = sndr.spectrum(2 * square - 1)
    print(f"square wave fundamental at {frequency_hz[1024]} Hz: {power_dbfs[1024]:.4f} dBFS, expected {expected:.4f}")
    assert len(frequency_hz) == len(power_dbfs) == sndr.RECORD // 2 + 1
    assert frequency_hz[23] == sndr.TONE_HZ
    assert power_dbfs[1024] == pytest.approx(expected, abs=0.01)
    assert np.array_equal(power_dbfs, signed)
    assert np.all(np.isfinite(power_dbfs))

    _, tone = sndr.spectrum(dithered_bits(0))
    print(f"dithered tone peak {tone[23]:.2f} dBFS")
    assert tone[23] == pytest.approx(20 * math.log10(AMPLITUDE), abs=1.0)


@pytest.mark.parametrize("length", [sndr.RECORD - 1, sndr.RECORD + 1, 0])
def test_wrong_length_fails(length, tmp_path):
    bits = np.resize(dithered_bits(0), length)
    for function in (sndr.sndr_db, sndr.spectrum):
        with pytest.raises(sndr.SndrError) as error:
            function(bits)
    print(f"{length} bits: {error.value}")
    if length:
        path = write_lines(tmp_path / "bits.txt", (bits + 1) // 2)
        assert len(sndr.read_bits(path)) == length
        with pytest.raises(sndr.SndrError):
            sndr.sndr_db(sndr.read_bits(path))


@pytest.mark.parametrize("bad", [2, math.nan, math.inf, 0.5, "1", None])
def test_garbled_bits_fail(bad):
    bits = list((dithered_bits(0) + 1) // 2)
    bits[100] = bad
    with pytest.raises(sndr.SndrError) as error:
        sndr.sndr_db(bits)
    print(f"bit {bad!r}: {error.value}")


@pytest.mark.parametrize("bits", [
    np.zeros((2, sndr.RECORD // 2)),
    np.where(np.arange(sndr.RECORD) % 3 == 0, -1, np.arange(sndr.RECORD) % 2),
    np.ones(sndr.RECORD) * (1 + 1j),
])
def test_malformed_arrays_fail(bits):
    with pytest.raises(sndr.SndrError) as error:
        sndr.sndr_db(bits)
    print(f"{error.value}")


@pytest.mark.parametrize("line", ["2", "nan", "one", "", " 1", "1.0", "-1"])
def test_garbled_file_fails(line, tmp_path):
    lines = [str(bit) for bit in (dithered_bits(0) + 1) // 2]
    lines[5000] = line
    path = write_lines(tmp_path / "bits.txt", lines)
    with pytest.raises(sndr.SndrError) as error:
        sndr.read_bits(path)
    print(f"line {line!r}: {error.value}")


def test_missing_or_empty_file_fails(tmp_path):
    for path in (tmp_path / "absent.txt", write_lines(tmp_path / "empty.txt", [])):
        with pytest.raises(sndr.SndrError) as error:
            sndr.read_bits(path)
        print(f"{path.name}: {error.value}")


def test_command_line(tmp_path):
    bits = (dithered_bits(0) + 1) // 2
    good = write_lines(tmp_path / "good.txt", bits)
    bad = write_lines(tmp_path / "bad.txt", list(bits[:-1]) + ["x"])
    short = write_lines(tmp_path / "short.txt", bits[:-1])
    runs = {}
    for path in (good, bad, short, tmp_path / "absent.txt"):
        runs[path.name] = subprocess.run([sys.executable, "-m", "orpine.sndr", str(path)], cwd=ROOT,
                                         capture_output=True, text=True)
        print(path.name, runs[path.name].returncode, runs[path.name].stdout.strip(), runs[path.name].stderr.strip())
    assert runs["good.txt"].returncode == 0
    assert float(runs["good.txt"].stdout.split("=")[1]) == pytest.approx(sndr.sndr_db(bits), abs=0.005)
    for name in ("bad.txt", "short.txt", "absent.txt"):
        assert runs[name].returncode != 0
        assert "sndr_db" not in runs[name].stdout


def test_unequal_records_in_both_orders():
    records = {level: sine(AMPLITUDE, 23) + sine(AMPLITUDE * 10 ** (-level / 20), 69) for level in (50, 70)}
    for order in ((50, 70), (70, 50)):
        readings = [sndr.sndr_of_samples(records[level]) for level in order]
        print(f"order {order}: {readings[0]:.3f}, {readings[1]:.3f} dB")
        assert readings == pytest.approx(list(order), abs=0.01)

    # Check the seed average against a worked value
    expected = -10 * math.log10((1e-3 + 1e-4) / 2)
    assert mean_db([30.0, 40.0]) == pytest.approx(expected, abs=1e-9)
    assert mean_db([40.0, 30.0]) == pytest.approx(expected, abs=1e-9)
    assert 30.0 < expected < 35.0
