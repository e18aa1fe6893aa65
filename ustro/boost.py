"""Boost, pad level and tail headroom of the output stage from its waveforms."""

import numpy as np

from ustro.measure import sample


class MeasureError(ValueError):
    pass


def crossings(time, value, level=0.0):
    """Times where value crosses level in either direction, linearly interpolated."""
    time, value = _record(time, value)
    value = value - level
    index = np.nonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))[0]
    index = index[value[index] != value[index + 1]]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delay(time, value, edges, ui):
    """Mean delay from each source edge to the first zero crossing of value after it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge delay needs a list of finite edge times")

    found = crossings(time, value)
    delays = []
    for edge in edges:
        later = found[(found > edge) & (found < edge + ui)]
        if later.size == 0:
            raise MeasureError(f"no crossing within one UI of the edge at {edge * 1e12:.1f} ps")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def amplitude(values, bits):
    """Mean of the ones less mean of the zeros, so inverted data reads negative."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.ndim != 1 or values.shape != bits.shape:
        raise MeasureError("amplitude needs one value per bit")
    if not np.all(np.isfinite(values)):
        raise MeasureError("amplitude of a non-finite sample")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1")
    if not (bits == 1).any() or not (bits == 0).any():
        raise MeasureError("amplitude needs both ones and zeros")
    return float(values[bits == 1].mean() - values[bits == 0].mean())


def amplitude_at(time, value, instants, bits):
    """Amplitude of value sampled at the bit centres."""
    time, value = _record(time, value)
    return amplitude(sample(time, value, instants), bits)


def boost_db(toggle_amplitude, long_amplitude):
    """1010 amplitude over long-run amplitude, in dB."""
    if not (toggle_amplitude > 0 and long_amplitude > 0):
        raise MeasureError("boost needs two positive amplitudes")
    if not (np.isfinite(toggle_amplitude) and np.isfinite(long_amplitude)):
        raise MeasureError("boost of a non-finite amplitude")
    return float(20 * np.log10(toggle_amplitude / long_amplitude))


def steps(boosts):
    """Boost added by each code over the one below it."""
    boosts = np.asarray(boosts, dtype=float)
    if boosts.ndim != 1 or boosts.size < 2:
        raise MeasureError("steps need at least two codes")
    if not np.all(np.isfinite(boosts)):
        raise MeasureError("step of a non-finite boost")
    return np.diff(boosts)


def step_range(boosts):
    """Smallest and largest step between adjacent codes."""
    code_steps = steps(boosts)
    return float(code_steps.min()), float(code_steps.max())


def pad_low(time, padp, padn, instants):
    """Lowest voltage of either pad at the instants."""
    time, padp = _record(time, padp)
    time, padn = _record(time, padn)
    return float(min(_sampled(time, padp, instants).min(), _sampled(time, padn, instants).min()))


def tail_margin(time, tail, vdssat, instants):
    """Smallest Vds less vdssat of the tail device at the instants."""
    time, tail = _record(time, tail)
    time, vdssat = _record(time, vdssat)
    return float(_sampled(time, tail - vdssat, instants).min())


def low_pad_margin(time, padp, padn, source, vdssat_on_padp, vdssat_on_padn, instants):
    """Smallest Vds less vdssat, at the instants, of the pair device whose drain is on the lower pad.
    A boost slice's two devices share the source node; the one on padp has vdssat_on_padp."""
    waves = [_record(time, value)[1] for value in (padp, padn, source, vdssat_on_padp, vdssat_on_padn)]
    time = np.asarray(time, dtype=float)
    at_p, at_n, at_source, sat_p, sat_n = (_sampled(time, wave, instants) for wave in waves)
    margins = np.where(at_p < at_n, at_p - at_source - sat_p, at_n - at_source - sat_n)
    return float(margins.min())


def _sampled(time, value, instants):
    if np.asarray(instants).size == 0:
        raise MeasureError("no sampling instant")
    return sample(time, value, instants)


def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasureError("waveform needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite point")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time must be strictly increasing")
    return time, value
