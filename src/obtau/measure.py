"""Measurements shared by every bench: group delay, its linearity, magnitude ripple.

All take a frequency vector in Hz and a complex response (or a phase in radians),
so the same code reads an ideal H(s), an ngspice AC sweep or an extracted netlist.
"""

from __future__ import annotations

import numpy as np


def group_delay(f: np.ndarray, h: np.ndarray) -> np.ndarray:
    """-d(phase)/d(omega) from the unwrapped phase, second-order accurate differences."""
    ph = np.unwrap(np.angle(h))
    return -np.gradient(ph, 2.0 * np.pi * np.asarray(f), edge_order=2)


def band(f: np.ndarray, lo: float, hi: float) -> np.ndarray:
    return (f >= lo - 1e-9 * max(hi, 1.0)) & (f <= hi + 1e-9 * max(hi, 1.0))


def delay_swing(tau: np.ndarray) -> float:
    return float(np.max(tau) - np.min(tau))


def linear_fit(f: np.ndarray, tau: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Least-squares line tau ~ p0*f + p1; returns (coefficients, residual)."""
    p = np.polyfit(f, tau, 1)
    return p, tau - np.polyval(p, f)


def linearity_pct(f: np.ndarray, tau: np.ndarray) -> float:
    """Largest |deviation from the least-squares line|, in % of the delay swing."""
    _, r = linear_fit(f, tau)
    return float(100.0 * np.max(np.abs(r)) / delay_swing(tau))


def ripple_db(h: np.ndarray) -> float:
    """Peak-to-peak magnitude over the points given, dB."""
    m = 20.0 * np.log10(np.abs(h))
    return float(np.max(m) - np.min(m))


def summary(f: np.ndarray, h: np.ndarray, f_lo: float, f_hi: float) -> dict:
    """Group delay figures over [f_lo, f_hi] from a dense sweep that covers it."""
    tau = group_delay(f, h)
    sel = band(f, f_lo, f_hi)
    return {
        "delay_dc_s": float(tau[sel][0]),
        "delay_edge_s": float(tau[sel][-1]),
        "delay_swing_s": delay_swing(tau[sel]),
        "linearity_pct": linearity_pct(f[sel], tau[sel]),
        "ripple_db": ripple_db(h[sel]),
        "gain_db": float(20.0 * np.log10(np.abs(h[sel][0]))),
    }
