import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.special import comb, erfc, eval_genlaguerre

from cravel import ofdm

RECORD = ofdm.record()
SNR_DB = 30.0


def through(samples, rate, response):
    """Samples passed through a linear response, applied on the spectrum of the zero-padded record."""
    length = 2 * samples.size
    frequencies = np.fft.fftfreq(length, 1 / rate)
    return np.fft.ifft(np.fft.fft(samples, length) * response(frequencies))[:samples.size]


def delay(seconds):
    return lambda frequencies: np.exp(-2j * np.pi * frequencies * seconds)


def with_noise(record, samples, snr_db, seed):
    """Complex white noise whose power over the used subcarriers lies snr_db below the samples' power."""
    bandwidth = record.used.size * ofdm.SPACING
    variance = ofdm.average_power(samples) * 10 ** (-snr_db / 10) * record.sample_rate / bandwidth
    rng = np.random.default_rng(seed)
    noise = rng.standard_normal(samples.size) + 1j * rng.standard_normal(samples.size)
    return samples + math.sqrt(variance / 2) * noise


def noise_alone_db(snr_db, training, pilots=16):
    # The channel estimate carries 1/N of the noise power of N training symbols. The common phase taken
    # from the pilots adds the quadrature half of their averaged noise, a further 0.13 dB.
    return -snr_db + 10 * math.log10((1 + 1 / training) * (1 + 1 / (2 * pilots)))


# record

def test_subcarrier_sets():
    used, data, pilots = ofdm.subcarriers()
    assert (used.size, data.size, pilots.size) == (352, 336, 16)
    assert used.min() == -177 and used.max() == 177
    assert not np.isin([-1, 0, 1], used).any()
    assert sorted(np.abs(pilots)) == sorted(2 * list(range(10, 151, 20)))
    assert np.array_equal(np.union1d(data, pilots), used)
    assert np.intersect1d(data, pilots).size == 0


def test_record_layout():
    assert RECORD.sample_rate == pytest.approx(10.56e9)
    assert RECORD.sample_rate / RECORD.fft_size == pytest.approx(5.15625e6)
    assert (RECORD.fft_size, RECORD.prefix) == (2048, 512)
    assert RECORD.samples.size == 22 * 2560
    assert np.array_equal(RECORD.starts, np.arange(22) * 2560)
    assert ofdm.average_power(RECORD.samples) == pytest.approx(1.0, abs=1e-12)
    for start in RECORD.starts:
        prefix = RECORD.samples[start:start + 512]
        assert np.allclose(prefix, RECORD.samples[start + 2048:start + 2560], atol=1e-12)


def test_only_the_used_subcarriers_carry_power():
    for start in RECORD.starts:
        window = RECORD.samples[start + 512:start + 2560]
        spectrum = np.abs(np.fft.fft(window)) ** 2
        used = np.zeros(2048, bool)
        used[RECORD.used % 2048] = True
        assert spectrum[~used].max() < 1e-20 * spectrum[used].mean()


def test_sent_values():
    data = np.isin(RECORD.used, RECORD.data)
    points = RECORD.sent[:, data].ravel()
    distance = np.abs(points[:, None] - ofdm.CONSTELLATION[None, :]).min(axis=1)
    assert distance.max() < 1e-12
    assert ofdm.CONSTELLATION.size == 64
    assert ofdm.CONSTELLATION_POWER == pytest.approx(1.0)
    assert set(RECORD.sent[:, ~data].ravel()) == {-1, 1}
    assert np.allclose(np.abs(RECORD.training), 1)


def test_gray_mapping():
    codes = [int(np.flatnonzero(ofdm.LEVELS == level)[0]) for level in range(-7, 8, 2)]
    assert all(bin(low ^ high).count("1") == 1 for low, high in zip(codes, codes[1:]))


def test_fixed_seed():
    again = ofdm.record()
    assert np.array_equal(again.samples, RECORD.samples)
    assert np.array_equal(again.sent, RECORD.sent)
    assert not np.allclose(ofdm.record(seed=1).samples, RECORD.samples)


def test_lengths_of_the_record():
    longer = ofdm.record(symbols=24, training=4)
    assert longer.samples.size == 28 * 2560
    assert longer.sent.shape == (24, 352) and longer.training.shape == (4, 352)
    with pytest.raises(ofdm.OfdmError, match="fewer than 20"):
        ofdm.record(symbols=19)
    with pytest.raises(ofdm.OfdmError, match="training"):
        ofdm.record(training=0)


def test_ideal_channel():
    assert ofdm.evm_db(RECORD, RECORD.samples) < -100
    assert ofdm.evm_flat_db(RECORD, RECORD.samples) < -100
    points = ofdm.equalised(RECORD, RECORD.samples)
    assert points.shape == (20 * 336,)
    assert np.allclose(points, RECORD.sent[:, np.isin(RECORD.used, RECORD.data)].ravel(), atol=1e-9)


# linear channels

@pytest.mark.parametrize("seconds", [56e-12, 5e-9])
def test_pure_delay_without_noise(seconds):
    received = through(RECORD.samples, RECORD.sample_rate, delay(seconds))
    assert ofdm.evm_flat_db(RECORD, received) < -40
    assert ofdm.evm_db(RECORD, received) < -40


@pytest.mark.parametrize("training", [2, 4])
@pytest.mark.parametrize("seconds", [56e-12, 5e-9])
def test_noise_after_a_delay(seconds, training):
    record = ofdm.record(training=training)
    received = with_noise(record, through(record.samples, record.sample_rate, delay(seconds)), SNR_DB, seed=11)
    assert ofdm.evm_db(record, received) == pytest.approx(noise_alone_db(SNR_DB, training), abs=0.5)


def test_noise_after_a_ripple():
    # an echo of amplitude a makes a magnitude ripple of 20 log10((1 + a) / (1 - a)) peak to peak and a
    # phase ripple of about a radians, here 1 dB and 3.3 degrees with a period of 1.25 GHz
    echo = (10 ** (1 / 20) - 1) / (10 ** (1 / 20) + 1)

    def response(frequencies):
        return delay(56e-12)(frequencies) * (1 + echo * delay(0.8e-9)(frequencies))

    received = with_noise(RECORD, through(RECORD.samples, RECORD.sample_rate, response), SNR_DB, seed=12)
    equalised = ofdm.evm_db(RECORD, received)
    assert equalised == pytest.approx(noise_alone_db(SNR_DB, 2), abs=0.5)
    assert ofdm.evm_flat_db(RECORD, received) > equalised + 3


def test_pilots_track_a_drift_from_symbol_to_symbol():
    rng = np.random.default_rng(14)
    steps = 10 ** (rng.uniform(-0.5, 0.5, 20) / 20) * np.exp(1j * rng.uniform(-0.2, 0.2, 20))
    drift = np.concatenate([np.ones(2), steps])
    received = RECORD.samples * np.repeat(drift, RECORD.fft_size + RECORD.prefix)
    assert ofdm.evm_db(RECORD, received, track_amplitude=True) < -100
    assert -40 < ofdm.evm_db(RECORD, received) < -20
    assert ofdm.evm_flat_db(RECORD, received) > -20


# clipping

def bussgang(ratio_db):
    """Linear gain, output power and EVM in dB of a clipped complex Gaussian envelope of unit power."""
    gamma = 10 ** (ratio_db / 20)
    gain = 1 - math.exp(-gamma ** 2) + math.sqrt(math.pi) / 2 * gamma * erfc(gamma)
    power = 1 - math.exp(-gamma ** 2)
    return gain, power, 10 * math.log10((power - gain ** 2) / gain ** 2)


def band_share(terms):
    """Share of the convolution of terms flat bands that falls inside one band (Irwin-Hall)."""
    def below(x):
        return sum((-1) ** k * comb(terms, k, exact=True) * (x - k) ** terms for k in range(math.floor(x) + 1))
    return (below(terms / 2 + 0.5) - below(terms / 2 - 0.5)) / math.factorial(terms)


def clipped_in_band_db(ratio_db, orders=20):
    """EVM in dB of a clipped complex Gaussian envelope, counting only the distortion inside its own band.

    The clipper is expanded in Laguerre polynomials of the instantaneous power. Term m carries the power
    c_m and the spectrum of 2m + 1 convolved copies of the flat input band, so the distortion inside the
    band is the sum over m >= 1 of c_m times the Irwin-Hall share of 2m + 1 terms.
    """
    gain, power, _ = bussgang(ratio_db)
    knee = 10 ** (ratio_db / 10)
    terms = []
    for order in range(orders):
        def integrand(u):
            return min(math.sqrt(u), math.sqrt(knee)) * math.sqrt(u) * eval_genlaguerre(order, 1, u) * math.exp(-u)
        value = quad(integrand, 0, knee, limit=200)[0] + quad(integrand, knee, math.inf, limit=200)[0]
        terms.append(value ** 2 / (order + 1))
    if not math.isclose(terms[0], gain ** 2, rel_tol=1e-9):
        raise AssertionError(f"first Laguerre term {terms[0]:.6g} differs from the Bussgang gain squared {gain ** 2:.6g}")
    if power - sum(terms) > 0.01 * (power - gain ** 2):
        raise AssertionError(f"{orders} Laguerre terms leave more than 1 % of the distortion power")
    in_band = sum(terms[order] * band_share(2 * order + 1) for order in range(1, orders))
    return 10 * math.log10(in_band / terms[0])


@pytest.mark.parametrize("ratio_db", [2.0, 3.0, 4.0, 5.0])
def test_clipping(ratio_db):
    # The Bussgang figure counts the distortion over the whole sample rate, but only the share that lands
    # on the occupied subcarriers reaches the EVM, about 2 dB less at these ratios.
    # evm_flat_db is used because the training symbols are clipped too, and with two of them their
    # distortion adds half its power again through the channel estimate of evm_db.
    level = 10 ** (ratio_db / 20) * math.sqrt(ofdm.average_power(RECORD.samples))
    size = np.abs(RECORD.samples)
    clipped = np.where(size <= level, RECORD.samples, level * RECORD.samples / np.maximum(size, level))
    whole_band = bussgang(ratio_db)[2]
    in_band = clipped_in_band_db(ratio_db)
    assert -2.5 < in_band - whole_band < -1.5
    assert ofdm.evm_flat_db(RECORD, clipped) == pytest.approx(in_band, abs=1.0)


# faults the EVM must catch

def test_swapped_i_and_q():
    swapped = RECORD.samples.imag + 1j * RECORD.samples.real
    assert ofdm.evm_flat_db(RECORD, swapped) > -10
    assert ofdm.evm_db(RECORD, with_noise(RECORD, swapped, SNR_DB, seed=13)) > -10


def test_power_check():
    # the equaliser and the flat fit both absorb any gain, so a power error is caught only here
    doubled = 2 * RECORD.samples
    assert ofdm.evm_db(RECORD, doubled) < -100
    with pytest.raises(ofdm.OfdmError, match="misses"):
        ofdm.check_power(doubled, 1.0)
    assert ofdm.check_power(10 ** (0.05 / 20) * RECORD.samples, 1.0) == pytest.approx(10 ** 0.005)
    with pytest.raises(ofdm.OfdmError, match="no power"):
        ofdm.check_power(np.zeros(8), 1.0)
    with pytest.raises(ofdm.OfdmError, match="not finite"):
        ofdm.check_power(_not_a_number(RECORD.samples), 1.0)


def _short(samples):
    return samples[:-1]


def _not_a_number(samples):
    broken = samples.copy()
    broken[1000] = np.nan
    return broken


def _infinite(samples):
    broken = samples.copy()
    broken[-1] = np.inf
    return broken


@pytest.mark.parametrize("measure", [ofdm.evm_db, ofdm.evm_flat_db, ofdm.equalised])
@pytest.mark.parametrize("spoil, reason", [
    (_short, "samples where the record has"),
    (_not_a_number, "not finite"),
    (_infinite, "not finite"),
    (np.zeros_like, "zero"),
])
def test_bad_received_records_raise(measure, spoil, reason):
    with pytest.raises(ofdm.OfdmError, match=reason):
        measure(RECORD, spoil(RECORD.samples))
