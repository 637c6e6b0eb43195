"""Ideal loop equations of the Tokeel modulator, in volts of differential signal."""

import numpy as np

FULL_SCALE = 0.4
K1 = 1 / 2
K2 = 1 / 4
A1 = 1 / K1
A2 = 1 / (K1 * K2)


def run(u, k1=K1, k2=K2, a1=A1, a2=A2, y1_start=0.0, y2_start=0.0, swing=None):
    """Bits v[n] and the integrator outputs y1[n+1] (end of P1) and y2[n+1] (end of P2) for inputs u[n].

    y1[n+1] = y1[n] + k1 (u[n] - v[n] FS)
    y2[n+1] = y2[n] + k2 y1[n+1]
    v[n]    = sign(u[n] + a1 y1[n] + a2 y2[n])

    swing clips each integrator output at +-swing, as the OTA does at the edge of its range.
    """
    u = np.asarray(u, dtype=float)
    bits, y1_out, y2_out = np.empty(len(u)), np.empty(len(u)), np.empty(len(u))
    y1, y2 = y1_start, y2_start
    for n, sample in enumerate(u):
        v = 1.0 if sample + a1 * y1 + a2 * y2 >= 0 else -1.0
        y1 = y1 + k1 * (sample - v * FULL_SCALE)
        if swing is not None:
            y1 = min(max(y1, -swing), swing)
        y2 = y2 + k2 * y1
        if swing is not None:
            y2 = min(max(y2, -swing), swing)
        bits[n], y1_out[n], y2_out[n] = v, y1, y2
    return bits, y1_out, y2_out


def dc(vin, start, counted, **options):
    """Bitstream mean and the rms of y1 and y2 over the counted cycles, for a DC input vin after start cycles."""
    bits, y1, y2 = run(np.full(start + counted, float(vin)), **options)
    window = slice(start, start + counted)
    return {
        "mean": float(np.mean(bits[window])),
        "y1_rms": float(np.sqrt(np.mean(y1[window] ** 2))),
        "y2_rms": float(np.sqrt(np.mean(y2[window] ** 2))),
        "y1_peak": float(np.max(np.abs(y1[window]))),
        "y2_peak": float(np.max(np.abs(y2[window]))),
    }
