"""SNDR of a bitstream or of its decimated record in the signal band."""

import dataclasses

import numpy as np
from scipy.signal import windows

from . import decimate, loop, modulator

BAND = modulator.BAND
RATE = modulator.CYCLE_RATE
# 4-term Blackman-Harris, whose main lobe reaches 4 bins either side of a tone
WINDOW = "blackmanharris"
TONE_BINS = 4
# DC and its window lobe, bins 0 to 3, which an offset would fill
DC_BINS = 4
START = 1024


@dataclasses.dataclass(frozen=True)
class Spectrum:
    """One-sided power spectrum, V^2 per bin, in which a coherent sine of amplitude A reads A^2 / 2 at its bin.

    A sum of bins is divided by noise_bandwidth (in bins) to give power.
    """

    frequencies: np.ndarray
    power: np.ndarray
    noise_bandwidth: float


@dataclasses.dataclass(frozen=True)
class Measurement:
    sndr_db: float
    signal_v2: float
    noise_v2: float
    noise_uv: float
    tone_hz: float
    spectrum: Spectrum


def power_spectrum(samples, rate):
    samples = np.asarray(samples, dtype=float)
    window = windows.get_window(WINDOW, len(samples), fftbins=True)
    power = 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / np.sum(window) ** 2
    # DC and Nyquist have no mirror image
    power[0] /= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    noise_bandwidth = len(samples) * np.sum(window ** 2) / np.sum(window) ** 2
    return Spectrum(np.fft.rfftfreq(len(samples), 1 / rate), power, noise_bandwidth)


def band_bins(spectrum, band=BAND):
    """Indices of the bins inside the band, without DC and its lobe."""
    step = spectrum.frequencies[1]
    low = max(int(np.ceil(band[0] / step - 1e-9)), DC_BINS)
    high = int(np.floor(band[1] / step + 1e-9))
    return np.arange(low, min(high, len(spectrum.power) - 1) + 1)


def measure(spectrum, band=BAND):
    """The largest bin in the band is the tone, taken with its main lobe, and the rest of the band is noise."""
    inside = band_bins(spectrum, band)
    if len(inside) <= 2 * TONE_BINS + 1:
        raise ValueError(f"the band holds only {len(inside)} bins")
    peak = inside[np.argmax(spectrum.power[inside])]
    lobe = np.arange(max(peak - TONE_BINS, 1), min(peak + TONE_BINS, len(spectrum.power) - 1) + 1)
    noise_bins = np.setdiff1d(inside, lobe)
    signal = float(np.sum(spectrum.power[lobe]) / spectrum.noise_bandwidth)
    noise = float(np.sum(spectrum.power[noise_bins]) / spectrum.noise_bandwidth)
    return Measurement(
        sndr_db=float(10 * np.log10(signal / noise)),
        signal_v2=signal,
        noise_v2=noise,
        noise_uv=float(np.sqrt(noise) * 1e6),
        tone_hz=float(spectrum.frequencies[peak]),
        spectrum=spectrum,
    )


def sndr(bits, full_scale=loop.FULL_SCALE, rate=RATE, band=BAND):
    """SNDR of a bitstream of +-1, read as +-full_scale volts."""
    return measure(power_spectrum(np.asarray(bits, dtype=float) * full_scale, rate), band)


def sndr_decimated(samples, full_scale=loop.FULL_SCALE, rate=RATE / decimate.DECIMATION,
                   decimation=decimate.DECIMATION, band=BAND):
    """SNDR of a sinc3 output at rate, with the filter's droop divided out below the output Nyquist frequency."""
    spectrum = power_spectrum(np.asarray(samples, dtype=float) * full_scale, rate)
    droop = decimate.response(spectrum.frequencies, decimation, rate * decimation) ** 2
    return measure(dataclasses.replace(spectrum, power=spectrum.power / droop), band)


def coherent_tone(target_hz, samples, rate=RATE):
    """The frequency nearest target_hz with an odd prime number of periods in the record."""
    periods = target_hz * samples / rate
    candidate = max(int(round(periods)), 3)
    for distance in range(candidate):
        for count in (candidate - distance, candidate + distance):
            if count >= 3 and _is_prime(count):
                return count * rate / samples
    raise ValueError(f"no prime number of periods near {periods:.1f}")


def _is_prime(number):
    if number < 2 or number % 2 == 0:
        return number == 2
    return all(number % divisor for divisor in range(3, int(number ** 0.5) + 1, 2))


def sndr_run(parameters, level_dbfs=-6.0, cycles=2 ** 16, seed=1, tone_hz=250.0, terms=modulator.ALL, start=START,
             chop=False):
    """Run the model on a coherent sine at level_dbfs (0 dBFS is an amplitude of full_scale_v) and measure it.

    The first start cycles are dropped, a multiple of the decimation that covers the loop's and
    the decimator's start-up. With chop, the modulator runs chopped from state 0 in its first
    cycle. sndr_db and noise_uv come from the decimated record, and the bitstream's measurement
    is kept for its spectrum up to fs/2:

        {"sndr_db", "noise_uv", "spectrum": bitstream spectrum, "bitstream": Measurement,
         "decimated": Measurement, "bits": the bits after start-up}
    """
    if cycles % decimate.DECIMATION or start % decimate.DECIMATION or start < 3 * decimate.DECIMATION:
        raise ValueError("cycles and start must be multiples of the decimation, and start at least three of it")
    frequency = coherent_tone(tone_hz, cycles)
    amplitude = parameters.full_scale_v * 10 ** (level_dbfs / 20)
    time = np.arange(start + cycles) / RATE
    states = modulator.alternating(start + cycles) if chop else None
    bits, _, _ = modulator.run(amplitude * np.sin(2 * np.pi * frequency * time), parameters, seed, terms, chop=states)

    bitstream = sndr(bits[start:], parameters.full_scale_v)
    decimated = sndr_decimated(decimate.sinc3(bits)[start // decimate.DECIMATION:], parameters.full_scale_v)
    return {"sndr_db": decimated.sndr_db, "noise_uv": decimated.noise_uv, "spectrum": bitstream.spectrum,
            "bitstream": bitstream, "decimated": decimated, "bits": bits[start:]}
