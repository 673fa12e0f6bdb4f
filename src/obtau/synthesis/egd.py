"""Equiripple group-delay (EGD) synthesis of the singly terminated Gm-C ladder (block 3).

Coded from Sahu (IIT Madras, 2021), chapters 1.2, 2 and 4 and appendix A; the notation is ours.

The ladder.  A capacitor-first LC ladder driven through a 1 ohm source and left open (odd N) or
shorted (even N) at its far end, with every inductor replaced by a capacitor and two unit
transconductors (L = C/Gm^2 = C for Gm = 1 S).  Node k (k = 1 .. N) has one integrating capacitor
C_k; the odd nodes carry the shunt-capacitor voltages, the even ones the inductor currents:

    C_1 dV_1/dt = Vi - V_1 - V_2              (the source Gm and the termination Gm)
    C_k dV_k/dt = V_(k-1) - V_(k+1)           k = 2 .. N, with V_(N+1) = 0

Reading of the report's eq. (2.2): the text prints -Gm V_1 in the second node's equation.  With
-Gm V_2 in the first node that makes the V_1-V_2 loop regenerative (C_1 C_2 s^2 - 1 has a root in
the right half-plane), so the printed sign cannot be the ladder's; we take +Gm V_1 (an inductor
current integrates the voltage across it), which gives a Hurwitz D(s) and the report's numbers
(docs/block3_synthesis.md reproduces the -16.45 dB it prints for N = 6).

The outputs.  V_N / Vi = 1 / D(s) (the lowpass, D(0) = 1) and 2 V_1 - Vi = +-D(-s)/D(s) (the
all-pass; the sign is (-1)^(N+1): an even-order ladder ends in a short, so its all-pass output
is inverted at DC).  The all-pass delay is twice the lowpass one.

The solve (chapter 2.3-2.4).  The unknowns are C_1 .. C_N (Gm = 1); the objectives are the N
extrema of the all-pass group delay (DC included).  Targets, normalised so that the delay peaks at
1 s: odd N: 1 at DC, then 1 - r, 1, ...; even N: 1 - r at DC, then 1, 1 - r, ..., ending at 1.
Start from equal capacitors, 1/(N+1) for odd N and (1 - r)/N for even N (the all-pass DC delay,
which is the total shunt capacitance times two, then equals its target).  Newton-Raphson with a
central-difference Jacobian and a step-size modifier gamma:

    C <- C - gamma J^-1 (extrema(C) - target)

Step control (chapter 4.4.2).  The target is approached in jumps of size p along the straight line
from the starting extrema to the target (the first try is one jump, p = 1, as in chapter 2); when
an iteration loses an extremum, drives a capacitor non-positive or fails to converge, the solve
restarts from the last converged state with gamma and p both halved, down to a floor.

The band edge w_c is the upper cut-off: the frequency where the all-pass delay last crosses 1 - r.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from numpy.polynomial import polynomial as P

ORDER_MIN = 4
ORDER_MAX = 12
RIPPLE_MIN = 0.0  # exclusive
RIPPLE_MAX = 1.0  # exclusive

# solver settings (the designer's, not limits)
GAMMA0 = 0.5  # step-size modifier of the first try
GAMMA_MIN = 1.0 / 256  # give up below this
DELTA_REL = 1e-5  # central-difference perturbation, relative to each capacitor
TOL = 1e-10  # largest |extremum - target| at the end (s)
TOL_STAGE = 1e-6  # the same at an intermediate jump
POLISH = 1e-4  # below this residual the step is undamped (quadratic convergence)
ITER_MAX = 200  # Newton iterations per jump


class EgdError(ValueError):
    """A target that cannot be synthesised: bad order or ripple, or no convergence."""


# ---------------------------------------------------------------------------------------------
# the model


def gm_matrix(order: int) -> np.ndarray:
    """The transconductance matrix G of C dV/dt = G V + b Vi (Gm = 1): tridiagonal."""
    g = np.zeros((order, order))
    g[0, 0] = -1.0  # termination
    for k in range(order):
        if k + 1 < order:
            g[k, k + 1] = -1.0
        if k > 0:
            g[k, k - 1] = +1.0
    return g


@dataclass(frozen=True)
class StateSpace:
    """x' = A x + B u; all-pass y = c_ap x + d_ap u; lowpass y = c_lp x."""

    A: np.ndarray
    B: np.ndarray
    c_ap: np.ndarray
    d_ap: float
    c_lp: np.ndarray

    def response(self, w: np.ndarray, c: np.ndarray, d: float) -> tuple[np.ndarray, np.ndarray]:
        """H(jw) and dH/dw, from the resolvent (no finite differences)."""
        n = len(self.B)
        h = np.empty(len(w), dtype=complex)
        dh = np.empty(len(w), dtype=complex)
        eye = np.eye(n)
        for m, wk in enumerate(np.asarray(w, dtype=float)):
            x = np.linalg.solve(1j * wk * eye - self.A, self.B)
            y = np.linalg.solve(1j * wk * eye - self.A, x)
            h[m] = c @ x + d
            dh[m] = -1j * (c @ y)
        return h, dh

    def group_delay(self, w: np.ndarray, output: str = "allpass") -> np.ndarray:
        c, d = (self.c_ap, self.d_ap) if output == "allpass" else (self.c_lp, 0.0)
        h, dh = self.response(w, c, d)
        return -np.imag(dh / h)


def state_space(caps: np.ndarray) -> StateSpace:
    caps = np.asarray(caps, dtype=float)
    n = len(caps)
    b = np.zeros(n)
    b[0] = 1.0
    c_ap = np.zeros(n)
    c_ap[0] = 2.0
    c_lp = np.zeros(n)
    c_lp[-1] = 1.0
    return StateSpace(gm_matrix(n) / caps[:, None], b / caps, c_ap, -1.0, c_lp)


def node_polynomials(caps: np.ndarray) -> list[np.ndarray]:
    """Q_1 .. Q_N and D (ascending coefficients): V_k / Vi = Q_k(s) / D(s).

    Backward from the far end with V_N = 1: V_(k-1) = C_k s V_k + V_(k+1), and the input
    Vi = (C_1 s + 1) V_1 + V_2.  Q_k is even or odd in s as N - k is even or odd (the lossless
    part of the ladder); returns [Q_1, ..., Q_N, D]."""
    caps = np.asarray(caps, dtype=float)
    n = len(caps)
    q: list[np.ndarray] = [np.zeros(1)] * (n + 2)  # q[k] for k = 1 .. N+1 (q[N+1] = 0)
    q[n] = np.array([1.0])
    q[n + 1] = np.array([0.0])
    for k in range(n, 1, -1):
        q[k - 1] = P.polyadd(P.polymul([0.0, caps[k - 1]], q[k]), q[k + 1])
    d = P.polyadd(P.polymul([1.0, caps[0]], q[1]), q[2])
    return [P.polytrim(x, 0.0) if len(x) > 1 else x for x in q[1 : n + 1]] + [d]


def denominator(caps: np.ndarray) -> np.ndarray:
    """D(s), ascending, d0 = 1."""
    return node_polynomials(caps)[-1]


def mirror(d: np.ndarray) -> np.ndarray:
    """D(-s), ascending."""
    return d * (-1.0) ** np.arange(len(d))


def delay_from_polynomial(d: np.ndarray, w: np.ndarray) -> np.ndarray:
    """All-pass group delay of D(-s)/D(s): 2 Re(D'(jw)/D(jw)), exact from the coefficients."""
    s = 1j * np.asarray(w, dtype=float)
    return 2.0 * np.real(P.polyval(s, P.polyder(d)) / P.polyval(s, d))


# ---------------------------------------------------------------------------------------------
# the group delay from the poles, its extrema and the band edge


def _delay(poles: np.ndarray, w: np.ndarray, deriv: int = 0) -> np.ndarray:
    """All-pass delay 2 sum sigma/(sigma^2 + (w - omega)^2) over the poles -sigma + j omega, or its
    first or second derivative in w."""
    sig = -poles.real[None, :]
    x = np.asarray(w, dtype=float)[:, None] - poles.imag[None, :]
    q = sig**2 + x**2
    if deriv == 0:
        return 2.0 * np.sum(sig / q, axis=1)
    if deriv == 1:
        return 2.0 * np.sum(-2.0 * sig * x / q**2, axis=1)
    return 2.0 * np.sum(-2.0 * sig / q**2 + 8.0 * sig * x**2 / q**3, axis=1)


def poles_of(caps: np.ndarray) -> np.ndarray:
    return np.linalg.eigvals(state_space(caps).A)


@dataclass
class Extrema:
    w: np.ndarray  # rad/s, DC first
    tau: np.ndarray  # s
    w_hi: float  # the grid's top


def extrema(poles: np.ndarray) -> Extrema:
    """Every stationary point of the all-pass delay on w >= 0: DC, then each sign change of
    d tau/dw on a grid finer than the sharpest pole, refined by Newton's method."""
    if np.any(poles.real >= 0.0) or not np.all(np.isfinite(poles)):
        raise EgdError("the ladder has a pole outside the left half-plane")
    w_hi = 1.5 * float(np.max(np.abs(poles)))
    step = float(np.min(-poles.real)) / 8.0
    m = int(min(max(w_hi / step, 2000), 200000))
    w = np.linspace(0.0, w_hi, m + 1)
    d1 = _delay(poles, w, 1)
    sgn = np.sign(d1[1:])
    idx = np.nonzero(sgn[:-1] * sgn[1:] < 0)[0] + 1  # d1 changes sign between w[idx] and w[idx+1]
    lo, hi = w[idx], w[idx + 1]
    # Newton on d tau/dw from the secant root, kept inside the bracket (the extremum's value is
    # second-order insensitive to its place, so a few steps are exact to rounding)
    x = lo - d1[idx] * (hi - lo) / (d1[idx + 1] - d1[idx])
    for _ in range(6):
        x = np.clip(x - _delay(poles, x, 1) / _delay(poles, x, 2), lo, hi)
    wx = np.concatenate([[0.0], x])
    return Extrema(wx, _delay(poles, wx), w_hi)


def targets(order: int, ripple: float) -> np.ndarray:
    """The N extremum values, DC first (normalised: the delay peaks at 1 s)."""
    top = np.ones(order)
    if order % 2:
        top[1::2] = 1.0 - ripple
    else:
        top[0::2] = 1.0 - ripple
    return top


def initial_caps(order: int, ripple: float) -> np.ndarray:
    """Equal capacitors whose all-pass DC delay equals the DC target (table 2.1)."""
    c = 1.0 / (order + 1) if order % 2 else (1.0 - ripple) / order
    return np.full(order, c)


def band_edge(poles: np.ndarray, level: float, ex: Extrema | None = None) -> float:
    """The highest frequency where the all-pass delay crosses `level` (it falls through it after
    the last extremum)."""
    ex = ex or extrema(poles)
    lo, hi = float(ex.w[-1]), ex.w_hi
    while _delay(poles, np.array([hi]))[0] > level:
        hi *= 2.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if _delay(poles, np.array([mid]))[0] > level:
            lo = mid
        else:
            hi = mid
        if hi - lo <= 1e-15 * hi:
            break
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------------------------------------
# Newton-Raphson


class _Lost(Exception):
    """An iterate the solve cannot use (an extremum lost or gained, a capacitor <= 0)."""


def _values(caps: np.ndarray, order: int) -> np.ndarray:
    if np.any(caps <= 0.0) or not np.all(np.isfinite(caps)):
        raise _Lost("a capacitor is not positive")
    try:
        ex = extrema(poles_of(caps))
    except EgdError as exc:
        raise _Lost(str(exc)) from None
    if len(ex.tau) != order:
        raise _Lost(f"{len(ex.tau)} delay extrema, not {order}")
    return ex.tau


def jacobian(caps: np.ndarray, order: int, fun=None) -> np.ndarray:
    """d(objectives)/d(C_k) by central differences (eq. 2.5); the objectives are the delay extrema
    unless `fun` gives others."""
    fun = fun or (lambda c: _values(c, order))
    j = np.empty((order, order))
    for k in range(order):
        dc = DELTA_REL * caps[k]
        up, dn = caps.copy(), caps.copy()
        up[k] += dc
        dn[k] -= dc
        j[:, k] = (fun(up) - fun(dn)) / (2.0 * dc)
    return j


@dataclass
class Trace:
    """How the solve went: one line per try, the iterations it took."""

    tries: list[dict] = field(default_factory=list)
    iterations: int = 0


def _newton(caps: np.ndarray, order: int, goal: np.ndarray, gamma: float, tol: float, trace: Trace,
            fun=None) -> np.ndarray:
    fun = fun or (lambda c: _values(c, order))
    for _ in range(ITER_MAX):
        f = fun(caps) - goal
        err = float(np.max(np.abs(f)))
        if err <= tol:
            return caps
        j = jacobian(caps, order, fun)
        try:
            step = np.linalg.solve(j, f)
        except np.linalg.LinAlgError:
            raise _Lost("singular Jacobian") from None
        g = 1.0 if err < POLISH else gamma
        caps = caps - g * step
        trace.iterations += 1
    raise _Lost(f"not converged in {ITER_MAX} iterations")


def solve_caps(order: int, ripple: float, goal: np.ndarray | None = None, start: np.ndarray | None = None,
               gamma0: float = GAMMA0, p0: float = 1.0) -> tuple[np.ndarray, Trace]:
    """Capacitors whose delay extrema equal `goal` (default: the equiripple targets)."""
    goal = targets(order, ripple) if goal is None else np.asarray(goal, dtype=float)
    caps = initial_caps(order, ripple) if start is None else np.asarray(start, dtype=float)
    trace = Trace()
    try:
        origin = _values(caps, order)
    except _Lost as exc:
        raise EgdError(f"order {order}, ripple {ripple:g}: the initial state is unusable ({exc})") from None
    lam, gamma, p = 0.0, gamma0, p0
    while lam < 1.0:
        nxt = min(1.0, lam + p)
        final = nxt >= 1.0
        try:
            caps = _newton(caps, order, origin + nxt * (goal - origin), gamma, TOL if final else TOL_STAGE, trace)
            trace.tries.append({"to": nxt, "gamma": gamma, "p": p, "ok": True})
            lam = nxt
        except _Lost as exc:
            trace.tries.append({"to": nxt, "gamma": gamma, "p": p, "ok": False, "why": str(exc)})
            caps = last if lam > 0.0 else (initial_caps(order, ripple) if start is None else np.asarray(start, float))
            gamma, p = gamma / 2.0, p / 2.0
            if gamma < GAMMA_MIN:
                raise EgdError(f"order {order}, ripple {ripple:g}: Newton-Raphson did not converge "
                               f"(step size down to {gamma * 2:g}: {exc})") from None
            continue
        last = caps.copy()
    return caps, trace


# ---------------------------------------------------------------------------------------------
# the result


@dataclass
class Egd:
    order: int
    ripple: float
    caps: np.ndarray  # C_1 .. C_N from the input node, Gm = 1
    D: np.ndarray  # ascending, d0 = 1
    poles: np.ndarray
    ext: Extrema
    wc: float  # rad/s
    trace: Trace = field(repr=False)
    peak: float = 1.0  # above 1: chapter 4's bandpass-shaped target, its DC value free

    @property
    def target(self) -> np.ndarray:
        t = targets(self.order, self.ripple)
        if self.peak != 1.0:
            t = t + (self.peak - 1.0)
            t[0] = self.ext.tau[0]
        return t

    @property
    def extrema_error(self) -> float:
        return float(np.max(np.abs(self.ext.tau - self.target)))

    @property
    def hurwitz(self) -> bool:
        return bool(np.all(np.real(P.polyroots(self.D)) < 0.0))

    @property
    def allpass_sign(self) -> float:
        """2 V_1 - Vi = sign * D(-s)/D(s)."""
        return 1.0 if self.order % 2 else -1.0

    def allpass(self, w: np.ndarray) -> np.ndarray:
        s = 1j * np.asarray(w, dtype=float)
        return self.allpass_sign * P.polyval(s, mirror(self.D)) / P.polyval(s, self.D)

    def lowpass(self, w: np.ndarray, num: np.ndarray | None = None) -> np.ndarray:
        s = 1j * np.asarray(w, dtype=float)
        n = np.array([1.0]) if num is None else num
        return P.polyval(s, n) / P.polyval(s, self.D)

    def delay(self, w: np.ndarray) -> np.ndarray:
        """All-pass group delay from D(s)."""
        return delay_from_polynomial(self.D, w)

    def lowpass_db_at_wc(self, num: np.ndarray | None = None) -> float:
        return float(20.0 * np.log10(np.abs(self.lowpass(np.array([self.wc]), num))[0]))

    @property
    def delay_bandwidth_rad(self) -> float:
        """Peak delay (1 s) times w_c: radians."""
        return float(np.max(self.ext.tau) * self.wc)


def check_inputs(order: object, ripple: object) -> None:
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)):
        raise EgdError(f"order must be an integer, got {order!r}")
    if not ORDER_MIN <= order <= ORDER_MAX:
        raise EgdError(f"order {order} out of range {ORDER_MIN}..{ORDER_MAX}")
    if isinstance(ripple, bool) or not isinstance(ripple, (int, float)) or not math.isfinite(ripple):
        raise EgdError(f"ripple must be a finite number, got {ripple!r}")
    if not RIPPLE_MIN < ripple < RIPPLE_MAX:
        raise EgdError(f"ripple {ripple:g} out of range: it must be > {RIPPLE_MIN:g} and < {RIPPLE_MAX:g} (s, peak 1 s)")


def synthesize(order: int, ripple: float, gamma0: float = GAMMA0) -> Egd:
    """The equiripple lowpass-type delay of order N and ripple r, normalised (peak 1 s)."""
    check_inputs(order, ripple)
    caps, trace = solve_caps(int(order), float(ripple), gamma0=gamma0)
    d = denominator(caps)
    poles = poles_of(caps)
    ex = extrema(poles)
    return Egd(int(order), float(ripple), caps, d, poles, ex, band_edge(poles, 1.0 - ripple, ex), trace)


# ---------------------------------------------------------------------------------------------
# bandpass-shaped targets (chapter 4): a peak delay above 1 at the lowpass filter's band edge


def _bandpass_objectives(caps: np.ndarray, order: int, peak: float, ripple: float) -> np.ndarray:
    """The N - 1 extrema above DC and the upper cut-off (last crossing of peak - ripple)."""
    tau = _values(caps, order)
    p = poles_of(caps)
    return np.concatenate([tau[1:], [band_edge(p, peak - ripple)]])


def bandpass(order: int, ripple: float, peak: float, step: float = 0.05, gamma0: float = GAMMA0) -> Egd:
    """Chapter 4's normalised bandpass-shaped delay: extrema alternating between `peak` and
    peak - ripple above DC, with the upper cut-off at the lowpass filter's w_c (same order and
    ripple); the DC value is left free.

    The report reaches it by raising the un-normalised peak in steps p, rescaling to the cut-off
    and bisecting on the peak.  Here the cut-off is the N-th Newton condition beside the N - 1
    extrema, so the normalised target is solved directly; the peak is raised from 1 in jumps of
    `step` (the report's p), each jump retried with gamma and the jump halved on failure."""
    check_inputs(order, ripple)
    if not (isinstance(peak, (int, float)) and math.isfinite(peak) and peak >= 1.0):
        raise EgdError(f"peak {peak!r} must be a number >= 1 (the lowpass peak is 1)")
    lp = synthesize(order, ripple, gamma0)
    caps, trace = lp.caps.copy(), Trace()
    level, gamma, p = 1.0, gamma0, step
    while level < peak:
        nxt = min(peak, level + p)
        goal = np.concatenate([targets(order, ripple)[1:] + (nxt - 1.0), [lp.wc]])
        fun = lambda c, pk=nxt: _bandpass_objectives(c, order, pk, ripple)  # noqa: E731
        try:
            caps = _newton(caps, order, goal, gamma, TOL, trace, fun)
            trace.tries.append({"to": nxt, "gamma": gamma, "p": p, "ok": True})
            level = nxt
        except _Lost as exc:
            trace.tries.append({"to": nxt, "gamma": gamma, "p": p, "ok": False, "why": str(exc)})
            gamma, p = gamma / 2.0, p / 2.0
            if gamma < GAMMA_MIN:
                raise EgdError(f"order {order}, ripple {ripple:g}, peak {peak:g}: did not converge ({exc})") from None
            caps = last if level > 1.0 else lp.caps.copy()
            continue
        last = caps.copy()
    poles = poles_of(caps)
    ex = extrema(poles)
    return Egd(order, float(ripple), caps, denominator(caps), poles, ex, band_edge(poles, peak - ripple, ex), trace,
               float(peak))
