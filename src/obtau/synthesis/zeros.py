"""Even-order numerator zeros of the ladder's lowpass output (Sahu 2021, chapter 5).

The lowpass output of the ladder is 1/D(s); its magnitude droops toward the band edge w_c.  A
numerator N(s) = 1 + a_1 s^2 + a_2 s^4 + ... + a_m s^(2m), 2m <= N - 2, is real on the jw axis,
so its phase is 0 (or pi past a zero) and the group delay is unchanged wherever N(jw) != 0.

The criterion (ours; the report states its aim, not a rule): with M(x) = N(jw), x = w^2,

    maximise   min over 0 <= w <= w_c of |N(jw)/D(jw)|        (flatten the droop at the band edge)
    subject to |N(jw)/D(jw)| <= 1 for every w >= 0           (no magnitude above 0 dB anywhere)
               N(jw) > 0 on 0 <= w <= w_c                     (no zero inside the band)

(Where the equiripple 1/D itself rises above 0 dB by a hair -- N = 8, r = 0.05: +8e-5 dB -- the
bound is that peak instead of 0 dB, so that adding zeros never has to make the droop worse.)

This is a linear programme in (a_1 .. a_m, t): t |D(jw_i)| <= M(x_i) on the band and
-|D(jw_i)| <= M(x_i) <= |D(jw_i)| from DC to far above it, solved on a coarse grid and refined by
exchange (the points of a fine grid that break a constraint join the coarse one until none does).
Because the bound touches at DC (|D(jw)|^2 = 1 + (d_1^2 - 2 d_2) w^2 + ...), the curvature
condition -2 a_1 <= d_1^2 - 2 d_2 is added there.  That condition is what the report's -8.27 dB
(N = 6, second-order numerator) does not keep: see `egd_report.report_k2` and
docs/block3_synthesis.md.

`peaking_db` relaxes the 0 dB bound to +peaking_db (used only to explain the report's figure).
"""

from __future__ import annotations

import numpy as np
from numpy.polynomial import polynomial as P
from scipy.optimize import linprog

from .egd import Egd, EgdError

GRID_IN = 401  # points on the band
GRID_OUT = 600  # points from w_c to W_TOP w_c (log spaced)
W_TOP = 30.0
GRID_LOW = 60  # extra log-spaced points near DC (1e-4 .. 1e-1 w_c)


def grid(wc: float) -> tuple[np.ndarray, np.ndarray]:
    band = np.linspace(0.0, wc, GRID_IN)
    low = np.geomspace(1e-4 * wc, 0.1 * wc, GRID_LOW)
    out = np.geomspace(wc, W_TOP * wc, GRID_OUT)
    allw = np.unique(np.concatenate([band, low, out]))
    return band, allw


def even_to_ascending(num_even: np.ndarray) -> np.ndarray:
    """[n_0, n_2, n_4, ...] -> full ascending coefficients [n_0, 0, n_2, 0, n_4]."""
    out = np.zeros(2 * len(num_even) - 1)
    out[0::2] = num_even
    return out


def flatten(e: Egd, k: int, peaking_db: float = 0.0) -> np.ndarray:
    """The numerator of order k (even, 0 <= k <= N - 2) under the criterion above, as even-power
    coefficients [1, a_1, .., a_(k/2)] (N(s) = 1 + a_1 s^2 + ...)."""
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or k < 0 or k % 2 or k > e.order - 2:
        raise EgdError(f"numerator order {k!r} must be even and between 0 and N - 2 = {e.order - 2}")
    if k == 0:
        return np.array([1.0])
    m = k // 2
    wc = e.wc
    band, allw = grid(wc)
    fine_b, fine_a = fine_grid(wc)
    own = max(1.0, float(np.max(1.0 / np.abs(P.polyval(1j * fine_a, e.D)))))  # 1/D may rise above 0 dB by a hair
    lim = own * 10.0 ** (peaking_db / 20.0)
    # exchange method: solve on a coarse grid, add the fine-grid points that break a constraint, repeat
    for _ in range(EXCHANGES):
        b, t = _programme(e, m, band, allw, lim)
        bad_a, bad_b = _violations(e, b, t, fine_b, fine_a, lim)
        if not len(bad_a) and not len(bad_b):
            break
        band = np.unique(np.concatenate([band, bad_b]))
        allw = np.unique(np.concatenate([allw, bad_a]))
    else:
        raise EgdError(f"numerator of order {k}: the constraints still break after {EXCHANGES} exchanges")
    a = np.array([b[j - 1] * (-1) ** j / wc ** (2 * j) for j in range(1, m + 1)])
    return np.concatenate([[1.0], a])


EXCHANGES = 20
SLACK = 1e-8  # relative: what counts as breaking a constraint on the fine grid (1e-7 dB)


def fine_grid(wc: float) -> tuple[np.ndarray, np.ndarray]:
    band = np.linspace(0.0, wc, 20001)
    return band, np.unique(np.concatenate([band, np.geomspace(1e-5 * wc, 1e-2 * wc, 2001),
                                           np.geomspace(wc, 100.0 * wc, 20001)]))


def _m(b: np.ndarray, u: np.ndarray) -> np.ndarray:
    return 1.0 + sum(b[j - 1] * u**j for j in range(1, len(b) + 1))


def _violations(e: Egd, b, t, fine_b, fine_a, lim):
    """Fine-grid points where |M| > lim |D| or (in band) M < t |D|, one per run of neighbours (its worst)."""
    wc = e.wc
    ma, da = _m(b, (fine_a / wc) ** 2), np.abs(P.polyval(1j * fine_a, e.D))
    mb, db = _m(b, (fine_b / wc) ** 2), np.abs(P.polyval(1j * fine_b, e.D))
    out_a = np.abs(ma) / da - lim
    out_b = t - mb / db
    return _worst(fine_a, out_a, lim * SLACK), _worst(fine_b, out_b, max(t, 1e-12) * SLACK)


def _worst(w: np.ndarray, v: np.ndarray, slack: float) -> np.ndarray:
    hit = v > slack
    if not hit.any():
        return np.array([])
    idx = np.nonzero(hit)[0]
    runs = np.split(idx, np.nonzero(np.diff(idx) > 1)[0] + 1)
    return np.array([w[r[np.argmax(v[r])]] for r in runs])


def _programme(e: Egd, m: int, band: np.ndarray, allw: np.ndarray, lim: float) -> tuple[np.ndarray, float]:
    """The linear programme on the given points; returns (b_1 .. b_m, t)."""
    wc = e.wc
    # u = (w / w_c)^2: M = 1 + sum b_j u^j with b_j = (-1)^j a_j w_c^(2j)
    ub, ua = (band / wc) ** 2, (allw / wc) ** 2
    db = np.abs(P.polyval(1j * band, e.D))
    da = np.abs(P.polyval(1j * allw, e.D))
    vb = np.stack([ub**j for j in range(1, m + 1)], axis=1)
    va = np.stack([ua**j for j in range(1, m + 1)], axis=1)
    # variables (b_1 .. b_m, t); maximise t
    c = np.zeros(m + 1)
    c[-1] = -1.0
    rows, rhs = [], []
    rows.append(np.hstack([va, np.zeros((len(ua), 1))]))  # M <= lim |D|
    rhs.append(lim * da - 1.0)
    rows.append(np.hstack([-va, np.zeros((len(ua), 1))]))  # -M <= lim |D|
    rhs.append(lim * da + 1.0)
    rows.append(np.hstack([-vb, db[:, None]]))  # t |D| <= M on the band
    rhs.append(np.ones(len(ub)))
    if lim == 1.0:  # the bound touches at DC: second-order condition there
        e1 = e.D[1] ** 2 - 2.0 * e.D[2]
        r = np.zeros(m + 1)
        r[0] = 1.0
        rows.append(r[None, :])
        rhs.append(np.array([0.5 * e1 * wc**2]))
    a_ub = np.vstack(rows)
    b_ub = np.concatenate(rhs)
    scale = np.maximum(1.0, np.max(np.abs(a_ub), axis=1))  # row scaling for the solver
    res = linprog(c, A_ub=a_ub / scale[:, None], b_ub=b_ub / scale, bounds=[(None, None)] * (m + 1),
                  method="highs", options={"primal_feasibility_tolerance": 1e-10, "dual_feasibility_tolerance": 1e-10})
    if res.status != 0:
        raise EgdError(f"numerator of order {2 * m}: linear programme failed ({res.message})")
    return res.x[:m], float(res.x[m])


def magnitude_db(e: Egd, num_even: np.ndarray, w: np.ndarray) -> np.ndarray:
    return 20.0 * np.log10(np.abs(e.lowpass(w, even_to_ascending(num_even))))


def figures(e: Egd, num_even: np.ndarray) -> dict:
    """What the criterion promises, measured on the fine grid."""
    wc = e.wc
    w = fine_grid(wc)[1]
    mag = magnitude_db(e, num_even, w)
    band = w <= wc
    mw = P.polyval(w**2, np.asarray(num_even) * (-1.0) ** np.arange(len(num_even)))  # N(jw)
    return {
        "at_wc_db": float(magnitude_db(e, num_even, np.array([wc]))[0]),
        "min_band_db": float(mag[band].min()),
        "peak_db": float(mag.max()),
        "peak_at_w": float(w[int(mag.argmax())]),
        "band_zero_free": bool(np.all(mw[band] > 0.0)),
    }
