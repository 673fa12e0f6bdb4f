"""The bias resistor: xhigh_po in series with n-diffusion in the ratio that cancels their
first-order temperature coefficients (hand analysis section 11).  Both are kit devices; the
xhigh_po is drawn at one of the widths the kit offers."""

import hdl21 as h

from .devices import RND, RXHIGH, ResParams

XHIGH_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um: the kit draws xhigh_po at these widths only


def composite(m: h.Module, top: h.Signal, bottom: h.Signal, tag: str, rx_w: float, rx_l: float, rn_w: float,
              rn_l: float, mult: int = 1) -> None:
    """Add xhigh_po (rx_w x rx_l) from `top` and n-diffusion (rn_w x rn_l) to `bottom`, `mult` in parallel."""
    if rx_w not in XHIGH_WIDTHS:
        raise ValueError(f"xhigh_po width {rx_w} um is not one the kit offers {XHIGH_WIDTHS}")
    mid = m.add(h.Signal(name=f"rmid{tag}"))
    m.add(RXHIGH(ResParams(w=rx_w, l=round(rx_l, 3), m=mult))(r0=top, r1=mid, sub=m.vss), name=f"rx{tag}")
    m.add(RND(ResParams(w=rn_w, l=round(rn_l, 3), m=mult))(t1=mid, t2=bottom, b=m.vss), name=f"rn{tag}")
