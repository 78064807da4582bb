"""64-QAM OFDM record with the 802.11ad OFDM numerology, and its EVM."""

from dataclasses import dataclass

import numpy as np

FFT_SIZE = 512
BASE_RATE = 2.64e9
SPACING = BASE_RATE / FFT_SIZE
GUARD = 128
OVERSAMPLING = 4
EDGE = 177
PILOTS = np.arange(10, 151, 20)
SEED = 60

# 64-QAM, three Gray-coded bits per axis
GRAY = np.arange(8) ^ (np.arange(8) >> 1)
LEVELS = 2.0 * np.argsort(GRAY) - 7
CONSTELLATION = (LEVELS[:, None] + 1j * LEVELS[None, :]).ravel() / np.sqrt(42)
CONSTELLATION_POWER = float(np.mean(np.abs(CONSTELLATION) ** 2))


class OfdmError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    """Samples of the record and what a receiver knows of it.

    training and sent hold one row a symbol and one column for each entry of used.
    starts are the first samples of the symbols' prefixes, training symbols first.
    """

    samples: np.ndarray
    sample_rate: float
    fft_size: int
    prefix: int
    used: np.ndarray
    data: np.ndarray
    pilots: np.ndarray
    training: np.ndarray
    sent: np.ndarray
    starts: np.ndarray


def subcarriers():
    """Used, data and pilot subcarrier numbers, each in ascending order."""
    occupied = np.arange(-EDGE, EDGE + 1)
    used = occupied[np.abs(occupied) > 1]
    pilots = np.concatenate([-PILOTS[::-1], PILOTS])
    return used, np.setdiff1d(used, pilots), pilots


def average_power(samples):
    samples = np.asarray(samples)
    if samples.size == 0:
        raise OfdmError("no samples to take a power of")
    if not np.all(np.isfinite(samples)):
        raise OfdmError("a sample is not finite")
    return float(np.mean(np.abs(samples) ** 2))


def check_power(samples, target_w, tolerance_db=0.1):
    """Average power in watts, which must lie within tolerance_db of target_w."""
    if not target_w > 0:
        raise OfdmError(f"target power {target_w} W is not positive")
    power = average_power(samples)
    if not power > 0:
        raise OfdmError("the samples hold no power")
    miss = 10 * np.log10(power / target_w)
    if abs(miss) > tolerance_db:
        raise OfdmError(f"average power {power:.4g} W misses {target_w:.4g} W by {miss:+.2f} dB")
    return power


def record(symbols=20, training=2, seed=SEED):
    """Training symbols then data symbols, each with its cyclic prefix, at unit average power."""
    if symbols < 20:
        raise OfdmError(f"{symbols} data symbols, fewer than 20")
    if training < 1:
        raise OfdmError(f"{training} training symbols, at least one is needed")
    rng = np.random.default_rng(seed)
    used, data, pilots = subcarriers()
    size = FFT_SIZE * OVERSAMPLING
    prefix = GUARD * OVERSAMPLING

    # subcarrier values
    quadrants = rng.integers(0, 2, (2, training, used.size))
    known = ((2 * quadrants[0] - 1) + 1j * (2 * quadrants[1] - 1)) / np.sqrt(2)
    bits = rng.integers(0, 8, (2, symbols, data.size))
    sent = np.zeros((symbols, used.size), complex)
    sent[:, np.isin(used, data)] = (LEVELS[bits[0]] + 1j * LEVELS[bits[1]]) / np.sqrt(42)
    sent[:, np.isin(used, pilots)] = 2 * rng.integers(0, 2, (symbols, pilots.size)) - 1

    # symbols in time
    grid = np.zeros((training + symbols, size), complex)
    grid[:, used % size] = np.vstack([known, sent])
    bodies = np.fft.ifft(grid, axis=1)
    samples = np.hstack([bodies[:, -prefix:], bodies]).ravel()
    samples /= np.sqrt(average_power(samples))

    starts = np.arange(training + symbols) * (size + prefix)
    return Record(samples, BASE_RATE * OVERSAMPLING, size, prefix, used, data, pilots, known, sent, starts)


def _spectra(record, received):
    """Used subcarriers of every symbol, read through a window that starts after its prefix."""
    received = np.asarray(received)
    if received.shape != record.samples.shape:
        raise OfdmError(f"received {received.shape} samples where the record has {record.samples.shape}")
    if not np.all(np.isfinite(received)):
        raise OfdmError("a received sample is not finite")
    if not np.any(received != 0):
        raise OfdmError("every received sample is zero")
    windows = record.starts[:, None] + record.prefix + np.arange(record.fft_size)
    return np.fft.fft(received[windows], axis=1)[:, record.used % record.fft_size]


def _evm_db(points, reference):
    error = np.mean(np.abs(points - reference) ** 2) / CONSTELLATION_POWER
    return float(10 * np.log10(error))


def _equalised(record, received, track_amplitude):
    spectra = _spectra(record, received)
    count = record.training.shape[0]
    channel = np.mean(spectra[:count] / record.training, axis=0)
    if not np.all(np.abs(channel) > 0):
        raise OfdmError("the channel estimate is zero on a used subcarrier")
    points = spectra[count:] / channel

    # common phase from the pilots
    pilot = np.isin(record.used, record.pilots)
    common = np.sum(points[:, pilot] * np.conj(record.sent[:, pilot]), axis=1) / pilot.sum()
    if not np.all(np.abs(common) > 0):
        raise OfdmError("the pilots of a data symbol hold no power")
    correction = 1 / common if track_amplitude else np.exp(-1j * np.angle(common))
    points *= correction[:, None]

    data = np.isin(record.used, record.data)
    return points[:, data], record.sent[:, data]


def equalised(record, received, track_amplitude=False):
    """Data-subcarrier points of the data symbols after the equaliser, one symbol after another."""
    return _equalised(record, received, track_amplitude)[0].ravel()


def evm_db(record, received, track_amplitude=False):
    """EVM in dB after a channel estimate from the training symbols and pilot phase tracking."""
    return _evm_db(*_equalised(record, received, track_amplitude))


def _best_delay(numbers, correlation, length=8192, rounds=3, points=41):
    """Delay in seconds that maximises |sum of correlation exp(-j 2 pi f delay)| over subcarriers numbers."""
    grid = np.zeros(length, complex)
    grid[numbers % length] = correlation
    index = int(np.argmax(np.abs(np.fft.fft(grid))))
    step = 1 / (length * SPACING)
    delay = ((index + length // 2) % length - length // 2) * step

    # zoom in around the coarse peak
    frequencies = numbers * SPACING
    for _ in range(rounds):
        trials = delay + np.linspace(-step, step, points)
        sums = np.exp(-2j * np.pi * np.outer(trials, frequencies)) @ correlation
        delay = trials[np.argmax(np.abs(sums))]
        step *= 2 / (points - 1)
    return float(delay)


def evm_flat_db(record, received):
    """EVM in dB after one best-fit complex gain and one delay for the whole record."""
    spectra = _spectra(record, received)
    data = np.isin(record.used, record.data)
    spectra = spectra[record.training.shape[0]:, data]
    reference = record.sent[:, data]
    numbers = record.used[data]

    delay = _best_delay(numbers, np.sum(np.conj(spectra) * reference, axis=0))
    turned = spectra * np.exp(2j * np.pi * numbers * SPACING * delay)
    gain = np.sum(np.conj(turned) * reference) / np.sum(np.abs(turned) ** 2)
    return _evm_db(gain * turned, reference)
