"""Block 3: the equiripple ladder as a scaled Gm-C network (element values, node scaling, both outputs).

From the normalised solution of `egd` (Gm = 1 S, w_c in rad/s, peak delay 1 s):

* frequency scaling: Omega = 2 pi f_edge / w_c puts the band edge w_c at f_edge; every capacitor
  becomes C_k g_unit / Omega and the delay scales by 1/Omega;
* node scaling (as block 1's hand analysis does for its biquads): node k is scaled by alpha_k so
  that its largest |V_k/Vi| from DC to 3 w_c is 1 (no integrating node swings more than the input).
  A transconductor from node j into node k becomes g alpha_k/alpha_j; the capacitors are unchanged.
* the all-pass output: a summer with load g_sum (a pair fed back from its own output), fed by
  2 g_sum/alpha_1 from node 1 and -g_sum from the input: Vap = 2 V_1 - Vi;
* the lowpass output with zeros: a second summer of the same form fed from nodes N, N-2, N-4, ..
  with weights beta_j/alpha_(N-2j):  Vlp = sum_j beta_j V_(N-2j) = N(s)/D(s).

Why the zeros are taken from the nodes and not injected into them.  V_(N-2j)/Vi = Q_(N-2j)(s)/D(s)
with Q_(N-2j) an even polynomial of degree 2j (`egd.node_polynomials`), so nodes N, N-2, .., N-K
span exactly the even numerators up to s^K that chapter 5 asks for.  Injecting the input into the
ladder's nodes through feed-forward transconductors would realise the same numerators for V_N, but
it also moves V_1 and so destroys the all-pass output 2 V_1 - Vi; reading the nodes out keeps the
ladder untouched and gives both outputs at once.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as P

from .egd import Egd, node_polynomials
from .gmc import GND, IN, Cap, Gm, Network

AP, LP = "ap", "lp"  # the two summing (output) nodes
SCALE_SPAN = 3.0  # node scaling looks from DC to this many w_c


def numerator_taps(e: Egd, num_even: np.ndarray) -> np.ndarray:
    """beta_0 .. beta_m with sum_j beta_j Q_(N-2j)(s) = N(s) = num_even[0] + num_even[1] s^2 + ..."""
    q = node_polynomials(e.caps)
    m = len(num_even) - 1
    a = np.zeros((m + 1, m + 1))
    for j in range(m + 1):
        qe = q[e.order - 1 - 2 * j][0::2]  # Q_(N-2j), even coefficients
        if np.any(np.abs(q[e.order - 1 - 2 * j][1::2]) > 0.0):
            raise ValueError(f"Q_{e.order - 2 * j} is not even")
        a[: len(qe), j] = qe[: m + 1]
    return np.linalg.solve(a, np.asarray(num_even, dtype=float))


def node_peaks(e: Egd, w_norm: np.ndarray | None = None) -> np.ndarray:
    """Largest |V_k/Vi| of every ladder node, unscaled, from DC to SCALE_SPAN w_c."""
    w = np.linspace(0.0, SCALE_SPAN * e.wc, 6001) if w_norm is None else w_norm
    q = node_polynomials(e.caps)
    d = P.polyval(1j * w, q[-1])
    return np.array([float(np.max(np.abs(P.polyval(1j * w, qk) / d))) for qk in q[:-1]])


@dataclass(frozen=True)
class LadderDesign:
    """The designer's numbers of block 3 (not limits)."""

    g_unit: float = 75e-6  # S, half-circuit Gm of the unscaled ladder's transconductors (hand analysis sec. 5)
    g_sum: float = 80e-6  # S, summer loads gL (block 1's; hand analysis sec. 5)


@dataclass
class Ladder:
    e: Egd
    num: np.ndarray  # even-power numerator coefficients
    f_edge: float
    design: LadderDesign
    omega: float  # rad/s per normalised rad/s
    alpha: np.ndarray  # node scale factors
    beta: np.ndarray  # lowpass taps on nodes N, N-2, ..
    net: Network

    def caps_f(self) -> np.ndarray:
        return self.e.caps * self.design.g_unit / self.omega

    def delay_s(self, f: np.ndarray) -> np.ndarray:
        """The all-pass group delay of D(s) at f (Hz), in seconds."""
        return self.e.delay(2 * math.pi * np.asarray(f) / self.omega) / self.omega

    def allpass(self, f: np.ndarray) -> np.ndarray:
        return self.e.allpass(2 * math.pi * np.asarray(f) / self.omega)

    def lowpass(self, f: np.ndarray) -> np.ndarray:
        from .zeros import even_to_ascending

        return self.e.lowpass(2 * math.pi * np.asarray(f) / self.omega, even_to_ascending(self.num))


def node_name(k: int) -> str:
    return f"x{k}"


def build(e: Egd, num_even: np.ndarray, f_edge: float, design: LadderDesign = LadderDesign(),
          scaled: bool = True) -> Ladder:
    """The network; `scaled=False` leaves every node unscaled (alpha = 1)."""
    n = e.order
    omega = 2 * math.pi * f_edge / e.wc
    alpha = 1.0 / node_peaks(e) if scaled else np.ones(n)
    beta = numerator_taps(e, num_even)
    g, gs = design.g_unit, design.g_sum
    caps = e.caps * g / omega
    gms: list[Gm] = []
    x = node_name
    a = {x(k): alpha[k - 1] for k in range(1, n + 1)}
    a[IN] = 1.0
    gms.append(Gm("in", x(1), IN, g * a[x(1)], +1, "L1"))
    gms.append(Gm("t1", x(1), x(1), g, -1, "L1"))
    for k in range(1, n + 1):
        if k > 1:
            gms.append(Gm(f"f{k}", x(k), x(k - 1), g * a[x(k)] / a[x(k - 1)], +1, f"L{k}"))
        if k < n:
            gms.append(Gm(f"b{k}", x(k), x(k + 1), g * a[x(k)] / a[x(k + 1)], -1, f"L{k}"))
    # the all-pass summer: gs Vap = 2 gs V_1 - gs Vi
    gms += [Gm("apl", AP, AP, gs, -1, "SA"), Gm("ap1", AP, x(1), 2.0 * gs / a[x(1)], +1, "SA"),
            Gm("api", AP, IN, gs, -1, "SA")]
    # the lowpass summer: gs Vlp = gs sum beta_j V_(N-2j)
    gms.append(Gm("lpl", LP, LP, gs, -1, "SL"))
    for j, b in enumerate(beta):
        k = n - 2 * j
        gms.append(Gm(f"lp{k}", LP, x(k), gs * abs(b) / a[x(k)], 1 if b >= 0 else -1, "SL"))
    cs = [Cap(f"c{k}", x(k), GND, caps[k - 1]) for k in range(1, n + 1)]
    net = Network(gms, cs, [x(k) for k in range(1, n + 1)] + [AP, LP])
    return Ladder(e, np.asarray(num_even, dtype=float), f_edge, design, omega, alpha, beta, net)
