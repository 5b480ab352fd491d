"""Random jitter estimate from impulse sensitivities and device noise."""

import math
from dataclasses import dataclass

import numpy as np

from cosal.measure import MeasureError

BLOCKS = ("rx", "coarse", "mux", "fine", "outbuf")


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError(f"{name} is missing")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


# Sensitivity from kicked edges

def next_rise(rises, expected, period):
    """The rising crossing nearest the expected time, within a quarter period."""
    rises = np.asarray(rises, dtype=float)
    near = rises[np.abs(rises - expected) < period / 4]
    if near.size == 0:
        raise MeasureError(f"no rising crossing within a quarter period of {expected:g}")
    if near.size > 1:
        raise MeasureError(f"{near.size} rising crossings within a quarter period of "
                           f"{expected:g}")
    return float(near[0])


def sensitivity(kicked, reference, charge, floor=0.0):
    """h = (t_kicked - t_reference) / q, in s/C, for each kick.

    A shift no larger than the numerical floor is taken as none. Divided by
    a small kick, the floor alone would otherwise read as a sensitivity.
    """
    kicked = _finite("kicked edge times", kicked)
    reference = _finite("reference edge times", reference)
    charge = _finite("kick charges", charge)
    if np.any(charge == 0):
        raise MeasureError("a kick carries no charge")
    if not floor >= 0:
        raise MeasureError(f"a numerical floor of {floor:g} s")
    shift = kicked - reference
    return np.where(np.abs(shift) > floor, shift, 0.0) / charge


# Sensitivity as a function of time

def cell_widths(instants, start, stop):
    """Width of the part of [start, stop] nearer to each instant than to any other."""
    instants = _finite("instants", instants)
    if np.any(np.diff(instants) <= 0):
        raise MeasureError("instants must rise strictly")
    if not start <= instants[0] or not instants[-1] <= stop:
        raise MeasureError("an instant lies outside its window")
    bounds = np.concatenate(([start], (instants[1:] + instants[:-1]) / 2, [stop]))
    return np.diff(bounds)


def hold(instants, values, start, stop, at):
    """A net's sensitivity at other instants.

    Each kick stands for its cell of the window, so the value is that of
    the nearest kick inside [start, stop] and zero outside.
    """
    instants = _finite("instants", instants)
    values = _finite("sensitivity", values)
    if instants.shape != values.shape:
        raise MeasureError("one sensitivity value is needed for each instant")
    at = np.asarray(at, dtype=float)
    bounds = (instants[1:] + instants[:-1]) / 2
    held = values[np.searchsorted(bounds, at)]
    return np.where((at >= start) & (at <= stop), held, 0.0)


def device_sensitivity(instants, drain=None, source=None):
    """h_D - h_S at a device's instants.

    drain and source are each (kick instants, h, (start, stop)) of the net
    that side sits on, or None for a rail or a net that is not kicked.
    """
    instants = _finite("instants", instants)
    delta = np.zeros_like(instants)
    if drain is not None:
        delta += hold(drain[0], drain[1], *drain[2], instants)
    if source is not None:
        delta -= hold(source[0], source[1], *source[2], instants)
    return delta


# Device noise

def check_psd(name, psd):
    """A noise density must be there, finite and never negative."""
    psd = _finite(f"{name} noise density", psd)
    if np.any(psd < 0):
        raise MeasureError(f"{name} has a negative noise density ({psd.min():.3g})")
    return psd


def white_variance(delta_h, white, widths):
    """Edge variance from white noise: sum of (h_D - h_S)^2 * S/2 * dtau (one-sided S)."""
    delta_h = _finite("sensitivity", delta_h)
    white = check_psd("white", white)
    widths = _finite("instant widths", widths)
    return float(np.sum(delta_h ** 2 * white / 2 * widths))


def flicker_amplitude(delta_h, flicker, widths, sign=None):
    """Edge shift per unit of the slow noise process, at each frequency.

    A flicker fluctuation is constant over one edge and scales with the
    drain current, so the shift is the sum over instants of
    (h_D - h_S) * sign(I_D) * sqrt(S_flicker(f)) * dtau. flicker has one
    row per instant and one column per frequency.
    """
    delta_h = _finite("sensitivity", delta_h)
    flicker = check_psd("flicker", np.atleast_2d(flicker))
    widths = _finite("instant widths", widths)
    if flicker.shape[0] != delta_h.size:
        raise MeasureError("one flicker density row is needed for each instant")
    sign = np.ones_like(delta_h) if sign is None else np.sign(_finite("current sign", sign))
    return (delta_h * sign * widths) @ np.sqrt(flicker)


# Spectra

def band_power(frequency, psd, low, high):
    """Integral of a one-sided density from low to high, as a power law between points."""
    frequency = _finite("frequencies", frequency)
    psd = check_psd("jitter", psd)
    if frequency.shape != psd.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a spectrum needs one density at each of rising frequencies")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz "
                           f"does not cover {low:g} to {high:g} Hz")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], psd[:-1], psd[1:]):
        lower, upper = max(f1, low), min(f2, high)
        if upper <= lower:
            continue
        if s1 <= 0 or s2 <= 0:
            slope = (s2 - s1) / (f2 - f1)
            total += (s1 + slope * ((lower + upper) / 2 - f1)) * (upper - lower)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        at = s1 * (lower / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += at * lower * math.log(upper / lower)
        else:
            total += at * lower / (exponent + 1) * ((upper / lower) ** (exponent + 1) - 1)
    return total


def density_at(frequency, psd, at):
    """A density at other frequencies inside the sweep, as a power law between points."""
    frequency = _finite("frequencies", frequency)
    psd = check_psd("jitter", psd)
    at = _finite("frequencies asked for", at)
    if at.min() < frequency[0] or at.max() > frequency[-1]:
        raise MeasureError("a frequency lies outside the sweep")
    if np.any(psd <= 0):
        return np.interp(at, frequency, psd)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(psd)))


def white_band(variance, carrier, low, high):
    """Part of a white edge variance between low and high: the density is 2 sigma^2 / f0."""
    if not 0 <= low < high <= carrier / 2:
        raise MeasureError(f"{low:g} to {high:g} Hz does not lie within half of {carrier:g} Hz")
    return variance * 2 * (high - low) / carrier


def phase_noise_dbc(jitter_psd, carrier):
    """L(f) = (2 pi f0)^2 * S_t(f) / 2, in dBc/Hz."""
    jitter_psd = check_psd("jitter", jitter_psd)
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * math.pi * carrier) ** 2 * jitter_psd / 2)


# Budget

@dataclass
class Source:
    """One device: its block, h_D - h_S, and its drain noise at the same instants."""
    name: str
    block: str
    delta_h: np.ndarray
    widths: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    sign: np.ndarray = None


@dataclass
class Share:
    """Edge jitter of one device or block in the band, in s^2, and its jitter density."""
    white: float
    flicker: float
    white_density: float
    flicker_density: np.ndarray

    @property
    def total(self):
        return self.white + self.flicker


def device_share(source, frequency, carrier, low, high):
    """White and flicker jitter of one device, each integrated from low to high."""
    variance = white_variance(source.delta_h, source.white, source.widths)
    amplitude = flicker_amplitude(source.delta_h, source.flicker, source.widths, source.sign)
    density = amplitude ** 2
    return Share(white_band(variance, carrier, low, high),
                 band_power(frequency, density, low, high),
                 2 * variance / carrier, density)


def budget(sources, frequency, carrier, low, high):
    """Shares of every device and block, summed in power.

    Returns (devices, blocks, total), each Share in s^2 over the band.
    """
    if not sources:
        raise MeasureError("no noise sources")
    frequency = _finite("frequencies", frequency)
    devices = {}
    for source in sources:
        if source.block not in BLOCKS:
            raise MeasureError(f"{source.name} lies in no known block ({source.block})")
        if source.name in devices:
            raise MeasureError(f"{source.name} is counted twice")
        devices[source.name] = device_share(source, frequency, carrier, low, high)
    empty = Share(0.0, 0.0, 0.0, np.zeros_like(frequency))
    blocks = {block: empty for block in BLOCKS}
    for source in sources:
        blocks[source.block] = add(blocks[source.block], devices[source.name])
    total = empty
    for share in blocks.values():
        total = add(total, share)
    return devices, blocks, total


def add(first, second):
    return Share(first.white + second.white, first.flicker + second.flicker,
                 first.white_density + second.white_density,
                 first.flicker_density + second.flicker_density)


def dominant(shares):
    """Name of the largest share; shares maps names to variances."""
    if not shares:
        raise MeasureError("no shares to compare")
    values = {name: float(value) for name, value in shares.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a share is NaN or infinite")
    return max(values, key=values.get)


def rms_ps(variance):
    return math.sqrt(variance) * 1e12
