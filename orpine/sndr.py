"""SNDR of the modulator bitstream"""

import math
import sys
from pathlib import Path

import numpy as np

RECORD = 16384
SAMPLE_RATE = 3.072e6
TONE_HZ = 4312.5
BAND_HZ = 24e3
BIN_HZ = SAMPLE_RATE / RECORD
DC_BINS = (0, 1)

# Use the periodic Hann window, not np.hanning. The symmetric one leaks a coherent tone
# beyond its three bins and caps a clean tone at about 92 dB.
WINDOW = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(RECORD) / RECORD)


class SndrError(Exception):
    pass


def tone_bin(tone_hz=TONE_HZ):
    cycles = tone_hz / BIN_HZ
    if not math.isfinite(cycles) or cycles < 1:
        raise SndrError(f"{tone_hz} Hz is not a tone the record can hold")
    whole = round(cycles)
    if abs(cycles - whole) > 1e-9 * whole:
        raise SndrError(f"{tone_hz} Hz is not coherent: {cycles:.6f} cycles in {RECORD} samples")
    if math.gcd(whole, RECORD) != 1:
        raise SndrError(f"{tone_hz} Hz runs {whole} cycles, which share a factor with {RECORD}, "
                        "so the record repeats the same phases")
    return whole


def band_bin(band_hz=BAND_HZ):
    edge = band_hz / BIN_HZ
    if not math.isfinite(edge) or edge > RECORD // 2:
        raise SndrError(f"a band of {band_hz} Hz does not fit below {SAMPLE_RATE / 2} Hz")
    return math.floor(edge + 1e-9)


def bins(tone_hz=TONE_HZ, band_hz=BAND_HZ):
    tone = tone_bin(tone_hz)
    edge = band_bin(band_hz)
    signal = (tone - 1, tone, tone + 1)
    if signal[0] <= DC_BINS[-1] or signal[-1] > edge:
        raise SndrError(f"the tone's bins {signal[0]} to {signal[-1]} must lie between "
                        f"the DC bins and the band edge (bin {edge})")
    noise = tuple(k for k in range(DC_BINS[-1] + 1, edge + 1) if k not in signal)
    return signal, noise


SIGNAL_BINS, NOISE_BINS = bins()


def read_record(path, decoded, what):
    """One value a line, each line one of the keys of decoded"""
    path = Path(path)
    if not path.is_file():
        raise SndrError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SndrError(f"{path.name} is empty")
    values = np.empty(len(lines), dtype=np.int8)
    for number, line in enumerate(lines, 1):
        if line not in decoded:
            raise SndrError(f"{path.name} line {number}: {line!r} is not {what}")
        values[number - 1] = decoded[line]
    return values


def read_bits(path):
    return read_record(path, {"0": 0, "1": 1}, "a bit")


def read_levels(path):
    """Three-level record of BS and BZ pairs as -1, 0 and +1"""
    return read_record(path, {"1 0": 1, "0 1": 0, "0 0": -1}, "a level (BS BZ of 1 0, 0 1 or 0 0)")


def checked(samples, what):
    values = np.asarray(samples)
    if values.dtype.kind not in "biuf":
        raise SndrError(f"{what} must be real numbers, not {values.dtype}")
    if values.ndim != 1 or len(values) != RECORD:
        raise SndrError(f"{what} hold {values.size} values in shape {values.shape}, not {RECORD} in a row")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise SndrError(f"{what} contain {np.count_nonzero(~np.isfinite(values))} values that are not finite")
    return values


def levels(bits, count=2):
    values = checked(bits, "bits")
    found = set(np.unique(values).tolist())
    if count == 3:
        if found <= {-1.0, 0.0, 1.0}:
            return values
        raise SndrError(f"three-level samples must be -1, 0 or +1, found {sorted(found)[:5]}")
    if count != 2:
        raise SndrError(f"a record has 2 or 3 levels, not {count}")
    if found <= {0.0, 1.0}:
        return 2 * values - 1
    if found <= {-1.0, 1.0}:
        return values
    raise SndrError(f"bits must be all 0/1 or all -1/+1, found {sorted(found)[:5]}")


def power(samples):
    return np.abs(np.fft.rfft(samples * WINDOW)) ** 2


def sndr_of_samples(samples, tone_hz=TONE_HZ, band_hz=BAND_HZ):
    signal_bins, noise_bins = bins(tone_hz, band_hz)
    spectrum_power = power(checked(samples, "samples"))
    signal = spectrum_power[list(signal_bins)].sum()
    noise = spectrum_power[list(noise_bins)].sum()
    if not (signal > 0 and noise > 0):
        raise SndrError(f"signal power {signal:.3g} and noise power {noise:.3g} give no SNDR")
    return float(10 * np.log10(signal / noise))


def sndr_db(bits, tone_hz=TONE_HZ, band_hz=BAND_HZ, count=2):
    return sndr_of_samples(levels(bits, count), tone_hz, band_hz)


def spectrum(bits, count=2):
    values = levels(bits, count)

    # Scale so that a full-scale coherent sine peaks at 0 dBFS
    magnitude = np.sqrt(power(values)) / (WINDOW.sum() / 2)
    frequency_hz = np.arange(len(magnitude)) * BIN_HZ

    # Floor empty bins at -300 dBFS so that a plot axis stays finite
    power_dbfs = 20 * np.log10(np.maximum(magnitude, 1e-15))
    return frequency_hz, power_dbfs


def main(arguments):
    if len(arguments) not in (1, 2) or (len(arguments) == 2 and arguments[0] != "--three"):
        print("usage: python3 -m orpine.sndr [--three] BITS_FILE", file=sys.stderr)
        return 2
    try:
        if len(arguments) == 2:
            value = sndr_db(read_levels(arguments[1]), count=3)
        else:
            value = sndr_db(read_bits(arguments[0]))
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
