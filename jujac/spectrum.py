# ==============================================================================
# spectrum.py    SNDR and SFDR of a modulator code record
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy

CLOCK_HZ       = 512e3
BAND_HZ        = 2e3
LOWEST_CODE    = 0
HIGHEST_CODE   = 7
MIDDLE_CODE    = (LOWEST_CODE + HIGHEST_CODE) / 2
SHORTEST       = 2 ** 16

# 7-term Blackman-Harris, side lobes near -180 dB
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)

# The periodic window's transform is nonzero only within six bins of a coherent
# tone, so a tone is exactly these 13 bins and DC takes bins 0 to 6
SPREAD     = len(WINDOW_TERMS) - 1
FIRST_BIN  = SPREAD + 1

# A sine from code 0 to code 7 reads 0 dBFS
FULL_SCALE_POWER = (MIDDLE_CODE - LOWEST_CODE) ** 2 / 2


class SpectrumError(Exception):
    pass


@dataclass
class Spectrum:
    frequencies: numpy.ndarray
    power:       numpy.ndarray
    length:      int
    clock:       float

    def dbfs(self):
        with numpy.errstate(divide="ignore"):
            return 10 * numpy.log10(self.power / FULL_SCALE_POWER)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def checked_record(record):
    """The record as floats, or an error when it cannot be measured."""
    try:
        values = numpy.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record holds a value that is not a number") from None
    if values.ndim != 1:
        raise SpectrumError(f"the record has {values.ndim} dimensions, expected one")
    length = len(values)
    if length < SHORTEST:
        raise SpectrumError(f"the record holds {length} cycles, at least {SHORTEST} needed")
    if length & (length - 1):
        raise SpectrumError(f"the record holds {length} cycles, not a power of two")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError(f"cycle {int(numpy.argmin(numpy.isfinite(values)))} is not a finite number")
    outside = (values < LOWEST_CODE) | (values > HIGHEST_CODE)
    if numpy.any(outside):
        index = int(numpy.argmax(outside))
        raise SpectrumError(f"cycle {index} holds {values[index]:g}, outside codes {LOWEST_CODE} to {HIGHEST_CODE}")
    return values


def read_codes(path):
    """One code a line, blank lines skipped."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                codes.append(float(text))
            except ValueError:
                raise SpectrumError(f"{path}:{number}: {text!r} is not a number") from None
    return checked_record(codes)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def window(length):
    phase = 2 * math.pi * numpy.arange(length) / length
    return sum((-1) ** term * weight * numpy.cos(term * phase) for term, weight in enumerate(WINDOW_TERMS))


def spectrum(record, clock=CLOCK_HZ):
    """Power of each bin from DC to half the clock, in code squared.

    Scaled by the window's power, so a coherent sine's 13 bins add up to A^2/2
    and white noise of variance s^2 reads 2 s^2 / N in each bin.
    """
    values = checked_record(record)
    length = len(values)
    weights = window(length)
    transform = numpy.fft.rfft((values - MIDDLE_CODE) * weights)
    power = numpy.abs(transform) ** 2 * 2 / (length * numpy.sum(weights ** 2))
    power[0] /= 2
    power[-1] /= 2
    return Spectrum(numpy.fft.rfftfreq(length, 1 / clock), power, length, clock)


def band_bin(length, clock, band):
    last = int(math.floor(band * length / clock + 1e-9))
    if last > length // 2:
        raise SpectrumError(f"the band edge {band:g} Hz lies above half the clock")
    return last


def signal_bin_of(length, clock, frequency):
    """Bin of a coherent frequency, or an error when it is not coherent."""
    exact = frequency * length / clock
    nearest = round(exact)
    if abs(exact - nearest) > 1e-6:
        raise SpectrumError(f"{frequency:g} Hz is {exact:.4f} periods in the record, not a whole number")
    if nearest % 2 == 0:
        raise SpectrumError(f"{frequency:g} Hz falls on even bin {nearest}, which repeats codes in the record")
    return int(nearest)


def coherent_frequency(target, length=SHORTEST, clock=CLOCK_HZ, band=BAND_HZ):
    """The odd-bin frequency nearest to target whose tone lies whole inside the band."""
    lowest = FIRST_BIN + SPREAD
    highest = band_bin(length, clock, band) - SPREAD
    if lowest > highest:
        raise SpectrumError(f"the band holds no whole tone in a record of {length} cycles")
    exact = min(max(target * length / clock, lowest), highest)
    candidates = [index for index in range(int(exact) - 1, int(exact) + 3) if index % 2 == 1 and lowest <= index <= highest]
    if not candidates:
        raise SpectrumError(f"no odd bin between {lowest} and {highest}")
    best = min(candidates, key=lambda index: (abs(index - exact), index))
    return best * clock / length


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class Reading:
    signal_bin:   int
    signal_power: float
    noise_power:  float
    spur_power:   float
    spur_bin:     int

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal_power / self.noise_power)

    @property
    def sfdr_db(self):
        return 10 * math.log10(self.signal_power / self.spur_power)


def read_spectrum(record, clock=CLOCK_HZ, band=BAND_HZ, frequency=None, signal_bin=None, coherence=True):
    """Signal, in-band noise and distortion, and the largest in-band spur.

    With coherence set, a spur group larger than the signal's is an error: the
    signal is not in the bin it was said to be.
    """
    if (frequency is None) == (signal_bin is None):
        raise SpectrumError("give the signal's frequency or its bin, not both")
    found = spectrum(record, clock)
    last = band_bin(found.length, clock, band)
    if signal_bin is None:
        signal_bin = signal_bin_of(found.length, clock, frequency)
    if signal_bin - SPREAD < FIRST_BIN or signal_bin + SPREAD > last:
        raise SpectrumError(f"the tone at bin {signal_bin} does not lie whole between bins {FIRST_BIN} and {last}")

    power = found.power
    signal = float(numpy.sum(power[signal_bin - SPREAD:signal_bin + SPREAD + 1]))
    others = [index for index in range(FIRST_BIN, last + 1) if abs(index - signal_bin) > SPREAD]
    noise = float(numpy.sum(power[others]))
    if not noise > 0:
        raise SpectrumError("the band holds no noise, so the ratio is unbounded")

    # Spur groups are the other bins within one spread of each centre
    outside = numpy.zeros(last + 1 + SPREAD)
    outside[others] = power[others]
    groups = numpy.convolve(outside, numpy.ones(2 * SPREAD + 1), mode="same")
    spur_bin = others[0]
    for index in others:
        if groups[index] > groups[spur_bin]:
            spur_bin = index
    spur = float(groups[spur_bin])

    if coherence and spur > signal:
        raise SpectrumError(f"bin {spur_bin} holds more than the signal at bin {signal_bin}: "
                            "the signal is not coherent or not in its bin")
    return Reading(signal_bin, signal, noise, spur, spur_bin)


def sndr_db(record, clock=CLOCK_HZ, band=BAND_HZ, frequency=None, signal_bin=None, coherence=True):
    return read_spectrum(record, clock, band, frequency, signal_bin, coherence).sndr_db


def sfdr_db(record, clock=CLOCK_HZ, band=BAND_HZ, frequency=None, signal_bin=None, coherence=True):
    return read_spectrum(record, clock, band, frequency, signal_bin, coherence).sfdr_db


def peak_sndr(sweep, clock=CLOCK_HZ, band=BAND_HZ, frequency=None, signal_bin=None):
    """(amplitude, SNDR) of the best point of a sweep of (amplitude, record) pairs.

    Small amplitudes sink below a noise group, so the coherence check is left out
    here. Equal readings keep the first.
    """
    best = None
    for amplitude, record in sweep:
        reading = sndr_db(record, clock, band, frequency, signal_bin, coherence=False)
        if best is None or reading > best[1]:
            best = (amplitude, reading)
    if best is None:
        raise SpectrumError("the sweep holds no record")
    return best


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m jujac.spectrum", description="SNDR and SFDR of a code record")
    parser.add_argument("codes", help="file of codes, one a clock cycle and a line")
    parser.add_argument("--frequency", type=float, required=True, help="signal frequency in Hz, coherent")
    parser.add_argument("--clock", type=float, default=CLOCK_HZ, help="clock in Hz")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="band edge in Hz")
    options = parser.parse_args(arguments)
    try:
        reading = read_spectrum(read_codes(options.codes), options.clock, options.band, frequency=options.frequency)
    except (OSError, SpectrumError) as error:
        print(f"spectrum measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {reading.sndr_db:.6g}")
    print(f"sfdr_db = {reading.sfdr_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
