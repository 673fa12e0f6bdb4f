"""Recursive phase-polynomial synthesis (Henk), as in Ferreira et al. 2020, section 2.

For a prescribed normalised group delay tau_g(W) = A*W + tau0 on 0 <= W <= 1:

* N+1 equally spaced frequencies W_0 = 0 ... W_N = 1;
* phi_k = integral_0^{W_k} tau_g(W) dW (the phase that E(jW) must have there);
* alpha_0 = W_1 / tan(phi_1) and, for i >= 1, the continued fraction of eq. (2):

      alpha_i = (W_{i+1}^2 - W_i^2) /
                (alpha_{i-1} - (W_{i+1}^2 - W_{i-1}^2) /
                 (alpha_{i-2} - ... (W_{i+1}^2 - W_1^2) /
                  (alpha_0 - W_{i+1} / tan(phi_{i+1}))))

* E_0 = 1, E_1 = s + alpha_0, E_n = alpha_{n-1} E_{n-1} + (s^2 + W_{n-1}^2) E_{n-2}  (eq. 1);
* P(s) = E(-s) (eq. 3) and H(s) = E(-s)/E(s) (eq. 4).

The recursion keeps the phase of E_n at every W_k already matched, because both
terms carry that phase with positive real weights, and alpha_{n-1} places the
phase at W_n.  Polynomials are numpy coefficient arrays, highest power first.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

ORDER_MIN = 1
ORDER_MAX = 12


class SynthesisError(ValueError):
    """A target that cannot be synthesised (bad order, non-Hurwitz E, singular fraction)."""


def prescribed_phase(slope: float, tau0: float, w: np.ndarray) -> np.ndarray:
    """Phase of E(jW): the integral from 0 to W of tau_g = slope*W + tau0."""
    return slope * w**2 / 2.0 + tau0 * w


def alphas(w: np.ndarray, phi: np.ndarray) -> list[float]:
    """The alpha_i of eq. (2), i = 0 .. N-1, evaluated as the continued fraction."""
    n_order = len(w) - 1
    out: list[float] = []
    for i in range(n_order):
        x = w[i + 1]
        t = math.tan(phi[i + 1])
        if t == 0.0:
            raise SynthesisError(f"phase at W={x:g} is a multiple of pi; continued fraction undefined")
        if i == 0:
            out.append(x / t)
            continue
        # innermost level first: alpha_0 - W_{i+1}/tan(phi_{i+1})
        q = out[0] - x / t
        for k in range(1, i):
            if q == 0.0:
                raise SynthesisError(f"continued fraction for alpha_{i} divides by zero")
            q = out[k] - (x**2 - w[k] ** 2) / q
        if q == 0.0:
            raise SynthesisError(f"continued fraction for alpha_{i} divides by zero")
        out.append((x**2 - w[i] ** 2) / q)
    return out


def recursion(w: np.ndarray, alpha: list[float]) -> np.ndarray:
    """E_N from eq. (1). Returns coefficients, highest power first."""
    e_prev = np.array([1.0])  # E_0
    e_cur = np.array([1.0, alpha[0]])  # E_1
    for n in range(2, len(alpha) + 1):
        quad = np.array([1.0, 0.0, w[n - 1] ** 2])
        e_next = np.polyadd(alpha[n - 1] * e_cur, np.polymul(quad, e_prev))
        e_prev, e_cur = e_cur, e_next
    return e_cur


def mirror(e: np.ndarray) -> np.ndarray:
    """P(s) = E(-s)."""
    deg = len(e) - 1
    signs = np.array([(-1.0) ** (deg - k) for k in range(deg + 1)])
    return e * signs


def sections(roots: np.ndarray) -> tuple[list[tuple[float, float]], list[float]]:
    """Split the roots of E into s^2 + a s + b sections (sorted by b) and first-order s + c."""
    biq: list[tuple[float, float]] = []
    first: list[float] = []
    pool = list(roots)
    while pool:
        r = pool.pop(0)
        if abs(r.imag) > 1e-9 * max(1.0, abs(r)):
            j = min(range(len(pool)), key=lambda k: abs(pool[k] - np.conj(r)))
            pool.pop(j)
            biq.append((-2.0 * r.real, abs(r) ** 2))
        else:
            first.append(-r.real)
    # pair remaining real roots into biquads, keep one first-order for odd order
    first.sort()
    while len(first) >= 2:
        c1, c2 = first.pop(0), first.pop(0)
        biq.append((c1 + c2, c1 * c2))
    biq.sort(key=lambda ab: ab[1])
    return biq, first


def phase_of(e: np.ndarray, w: np.ndarray) -> np.ndarray:
    """Continuous phase of E(jW) on an ascending grid starting at 0."""
    return np.unwrap(np.angle(np.polyval(e, 1j * np.asarray(w))))


def group_delay(e: np.ndarray, w: np.ndarray) -> np.ndarray:
    """Group delay of H = E(-s)/E(s): 2 * d arg E(jW)/dW, exact from the polynomial."""
    s = 1j * np.asarray(w)
    de = np.polyder(e)
    # d/dW arg E(jW) = Im( d/dW ln E(jW) ) = Re( E'(jW) / E(jW) )
    return 2.0 * np.real(np.polyval(de, s) / np.polyval(e, s))


@dataclass
class Synthesis:
    slope: float
    tau0: float
    order: int
    w: np.ndarray
    phi: np.ndarray
    alpha: list[float]
    E: np.ndarray
    roots: np.ndarray
    biquads: list[tuple[float, float]]
    first_order: list[float]
    hurwitz: bool
    phase_error: np.ndarray = field(repr=False)

    @property
    def P(self) -> np.ndarray:
        return mirror(self.E)

    @property
    def phase_error_max(self) -> float:
        return float(np.max(np.abs(self.phase_error)))

    def H(self, s: np.ndarray) -> np.ndarray:
        return np.polyval(self.P, s) / np.polyval(self.E, s)

    def group_delay(self, w: np.ndarray) -> np.ndarray:
        return group_delay(self.E, w)

    def to_dict(self) -> dict:
        return {
            "E": [float(c) for c in self.E],
            "roots": [[float(r.real), float(r.imag)] for r in self.roots],
            "biquads": [[float(a), float(b)] for a, b in self.biquads],
            "first_order": [float(c) for c in self.first_order],
            "hurwitz": bool(self.hurwitz),
            "phase_error_max": self.phase_error_max,
        }


def synthesize(slope: float, tau0: float, order: int, require_hurwitz: bool = True) -> Synthesis:
    """Run the procedure for tau_g(W) = slope*W + tau0 and order N."""
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)):
        raise SynthesisError(f"order must be an integer, got {order!r}")
    if not ORDER_MIN <= order <= ORDER_MAX:
        raise SynthesisError(f"order {order} out of range {ORDER_MIN}..{ORDER_MAX}")
    for name, v in (("slope", slope), ("tau0", tau0)):
        if not math.isfinite(v):
            raise SynthesisError(f"{name} must be finite, got {v!r}")
    w = np.linspace(0.0, 1.0, order + 1)
    phi = prescribed_phase(slope, tau0, w)
    alpha = alphas(w, phi)
    e = recursion(w, alpha)
    roots = np.roots(e)
    hurwitz = bool(np.all(roots.real < 0.0))
    target = f"tau_g = {slope:g}*W + {tau0:g}, N = {order}"
    if require_hurwitz and not hurwitz:
        bad = max(roots, key=lambda r: r.real)
        raise SynthesisError(
            f"E(s) for {target} is not Hurwitz: root {bad.real:.6g}{bad.imag:+.6g}j is not in the left half-plane"
        )
    biq, first = sections(roots)
    # phase error at the prescribed points, on the continuous (unwrapped) phase of E(jW):
    # a point matched only modulo pi would show here as an error of pi.
    per = 400
    dense = np.linspace(0.0, 1.0, order * per + 1)
    got = phase_of(e, dense)[::per]
    err = got - phi
    return Synthesis(slope, tau0, order, w, phi, alpha, e, roots, biq, first, hurwitz, err)
