"""Long records of the model: a coherent sine's spectrum and a full-code ramp's histogram."""

import math

import numpy as np

CODES = 1024
FULL_SCALE_LSB = 512


class RecordError(RuntimeError):
    """A record that these measurements must refuse."""


def coherent_sine(samples, cycles, amplitude_lsb, phase=0.0):
    """Input of a coherent record in LSB at sample instants 0 ... samples - 1 (unit period)."""
    if math.gcd(samples, cycles) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples repeat codes: choose coprime counts")
    n = np.arange(samples)
    return amplitude_lsb * np.sin(2 * np.pi * cycles * n / samples + phase)


def sndr_db(values_lsb, cycles):
    """SNDR of a coherent record: the signal's bin against every other bin but DC."""
    record = np.asarray(values_lsb, dtype=float)
    if record.ndim != 1 or len(record) < 16:
        raise RecordError("a spectrum needs a one-dimensional record of at least 16 samples")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds a value that is not finite")
    if not 0 < cycles < len(record) // 2:
        raise RecordError(f"{cycles} cycles lie outside the first Nyquist zone of {len(record)} samples")
    power = np.abs(np.fft.rfft(record)) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("the record has no noise or distortion at all, so its SNDR is unbounded")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(values_lsb):
    """Power of each bin of a coherent record against a full-scale sine, in dB (DC left out)."""
    record = np.asarray(values_lsb, dtype=float)
    power = np.abs(np.fft.rfft(record)) ** 2
    full_scale = (FULL_SCALE_LSB * len(record) / 2) ** 2
    return 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def ramp(start_lsb, stop_lsb, per_lsb):
    """A uniform ramp of inputs, per_lsb steps to the LSB, offset by half a step.

    The half step keeps every input off the ideal thresholds, which lie on whole LSB, so an
    ideal converter gives each code exactly per_lsb counts.
    """
    count = int(round((stop_lsb - start_lsb) * per_lsb))
    return start_lsb + (np.arange(count) + 0.5) / per_lsb


def code_index(values_lsb):
    """0 ... 1023 for code values -511.5 ... +511.5."""
    index = np.asarray(values_lsb, dtype=float) + FULL_SCALE_LSB - 0.5
    if np.any(index != np.round(index)) or np.any(index < 0) or np.any(index >= CODES):
        raise RecordError("a code value is not one of -511.5 ... +511.5")
    return index.astype(int)


def linearity(values_lsb, step_lsb):
    """DNL and INL (LSB) of every inner code from a ramp that runs past both ends.

    The ramp's uniform step gives each code's width from its count. The end codes hold
    the over-range, so they are left out, and each width is taken against the inner codes'
    mean, so a gain error leaves DNL and INL alone. INL is each code's lower transition against
    the line through the first and last transitions.
    Returns (dnl, inl) over codes 1 ... 1022 (index 0 of each is code 1).
    """
    index = code_index(values_lsb)
    counts = np.bincount(index, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the ramp must run past both ends of the range")
    inner = counts[1:-1].astype(float)
    if inner.mean() < 4:
        raise RecordError("the ramp is too coarse for code widths: give it more steps a code")
    width = inner.mean()
    dnl = inner / width - 1.0
    # transitions of codes 1 ... 1022 from the counts below each, in steps
    transitions = np.cumsum(counts)[:-2].astype(float)
    line = transitions[0] + width * np.arange(len(transitions))
    inl = (transitions - line) / width
    return dnl, inl


def major_carry_dnl(dnl):
    """The larger DNL of the two codes at the sign change (-0 and +0), from linearity()'s dnl."""
    # codes 511 (-0) and 512 (+0) sit at 510 and 511 in the inner list
    pair = dnl[FULL_SCALE_LSB - 2:FULL_SCALE_LSB]
    return float(pair[np.argmax(np.abs(pair))])
