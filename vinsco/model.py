"""Sampled z-domain model of the normalized loop.

The phase x is the fb edge's lag in DCO periods. With the fine code c active during a division,
x[n+1] = x[n] + G (c[n] - c_lock). The logic sees the lag of the previous edge, phi[m] = x[m-1],
and sets c[m] = c_center - (integ[m] + kp phi[m]) / G with integ[m] = integ[m-1] + ki phi[m].
Normalization makes the product of the plant's G and the logic's 1/G one, so the loop gain is
L(z) = (kp + ki z / (z - 1)) z^-1 / (z - 1).
"""

import numpy as np

REFERENCE_HZ = 250e6
BANDWIDTH_HZ = 8e6
DAMPING = 1.2


def period(coefficients, fine):
    a0, a1, a2 = coefficients
    return a0 + a1 * fine + a2 * fine * fine


def period_slope(coefficients, fine):
    _, a1, a2 = coefficients
    return a1 + 2 * a2 * fine


def fine_for_period(coefficients, target, low=0, high=256):
    """The fine code whose period is nearest the target."""
    codes = np.arange(low, high + 1)
    return int(codes[np.argmin(np.abs(period(coefficients, codes) - target))])


def closed_loop(kp, ki, frequency, gain_error=1.0, reference=REFERENCE_HZ):
    """Jitter transfer |H| at these frequencies; gain_error scales the loop gain (plant G over the logic's G)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / reference)
    loop = gain_error * (kp + ki * z / (z - 1)) / z / (z - 1)
    return np.abs(loop / (1 + loop))


def poles(kp, ki, gain_error=1.0):
    """Closed-loop poles: roots of z^3 - 2 z^2 + (1 + a kp + a ki) z - a kp, with a the gain error."""
    return np.roots([1.0, -2.0, 1.0 + gain_error * (kp + ki), -gain_error * kp])


def bandwidth_peaking(kp, ki, gain_error=1.0, reference=REFERENCE_HZ):
    """(-3 dB bandwidth in Hz, peaking in dB) of the jitter transfer."""
    if np.max(np.abs(poles(kp, ki, gain_error))) >= 1:
        raise ValueError(f"the loop is unstable with kp {kp:g}, ki {ki:g} and gain error {gain_error:g}")
    frequency = np.logspace(3, np.log10(reference / 2 * 0.999), 6000)
    magnitude = closed_loop(kp, ki, frequency, gain_error, reference)
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or not np.all(np.isfinite(magnitude)):
        raise ValueError("the loop has no -3 dB point: unstable or gains out of range")
    first = below[0]
    low, high = magnitude[first - 1], magnitude[first]
    share = (low - 1 / np.sqrt(2)) / (low - high)
    edge = np.exp(np.log(frequency[first - 1]) + share * (np.log(frequency[first]) - np.log(frequency[first - 1])))
    return float(edge), float(20 * np.log10(magnitude.max()))


def pi_gains(bandwidth=BANDWIDTH_HZ, damping=DAMPING, reference=REFERENCE_HZ):
    """kp and ki for this bandwidth, with kp = 2 damping sqrt(ki), found on the sampled loop."""
    low, high = 1e-6, 0.2
    for _ in range(80):
        ki = np.sqrt(low * high)
        found, _ = bandwidth_peaking(2 * damping * np.sqrt(ki), ki, 1.0, reference)
        low, high = (ki, high) if found < bandwidth else (low, ki)
    ki = np.sqrt(low * high)
    return float(2 * damping * np.sqrt(ki)), float(ki)
