"""Design choices of the filter, with their reasons in docs/hand_analysis.md.

These are the designer's numbers (not limits): the unit transconductance, the
node scaling and the transconductor operating point that the hand analysis
sizes.  Limits, corners and seeds live in specification/obtau.toml.
"""

from __future__ import annotations

from dataclasses import dataclass, field, replace
from functools import lru_cache

from . import specification
from .synthesis import Synthesis, synthesize
from .synthesis.gmc import Network, SectionValues, network, section_values


@dataclass(frozen=True)
class FilterDesign:
    g_unit: float = 65e-6  # S, half-circuit Gm of the gq and g21 pairs (gi = v1_peak * g_unit)
    g_sum: float = 80e-6  # S, summer load gL = gx
    v1_peak: float = 2.0  # peak |V1/Vin| over the band (bandpass node scaling)
    v2_peak: float = 1.0  # peak |V2/Vin| over the band (lowpass node scaling)
    # pseudo-differential pair: reference device and its triode source degeneration (scaled by m)
    l_pair: float = 0.5  # um, nfet_01v8_lvt input device length
    w_pair: float = 2.0  # um, reference input device width
    w_deg: float = 4.0  # um, reference degeneration (enable) device width
    l_deg: float = 1.0  # um, degeneration device length
    # the degeneration devices are drawn deg_scale x wider; the bias's vdeg loop holds their gate where
    # they show the reference R_deg (w_deg at gate = VDD nominal) x R / R_nom, well below VDD
    deg_scale: float = 3.0
    vcm: float = 0.72  # V, common mode of every node (the CMFB reference; with the Gm loop a DC starting point)
    # the transconductor scheme (hand analysis section 15 compares them on the stress set)
    bias: str = "constgm"  # "constgm": constant-gm core and degeneration loop; "gmloop": replica Gm-setting loop
    gm_r: float = 2.67  # with the Gm loop: the unit pair's Gm x the bias resistor at the mid trim code
    damping: str = "pair"  # gq and gL: "pair", "resistor" (differential composite resistors) or "q" (gq only)
    cmff: str = "g12"  # pairs with a common-mode feedforward: "g12", "internal" or "all" (cells.biquad.cells)
    cell_extra: dict = field(default_factory=dict)  # further GmCellParams of a candidate
    # every input pair of cells A and B drawn as identical units of g_unit, of cell C as units of g_sum
    # (hand analysis section 15: pairs of different widths fall into different model bins and their Gm
    # ratio, which sets each section's bandpass gain, moved by -4 % to +8 % over the corners)
    unit_pairs: bool = True
    rep_bp: float = 6.0  # the static-load bias's replica current / i_ref (cells.bias: it sets the cold enable time)
    cmff_scale: float = 0.5  # the g12 feedforward replica / its pair (its mirror gives each output the pair's CM current)
    unit_replicas: bool = False  # the bias's replicas built of copies of the cells' unit half-device
    gm_id_load: float = 6.6  # 1/V, PMOS loads: as low as the headroom at vdd_min allows (hand analysis sec. 4)
    l_load: float = 8.0  # um, PMOS load length: output resistance (gain stops growing beyond, sec. 4)
    gamma: float = 0.8  # channel thermal-noise factor
    cmfb_share: float = 0.1  # CMFB amplifier: each of its two pairs' tail is this share of the side current
    static_share: float = 0.7  # loads: this share static (long, from the replica), the rest CMFB-steered
    gm_id_ctrl: float = 6.0  # 1/V, the steered (short) load devices
    b_sink: float = 0.25  # cell B: a fixed nfet sink of this share of its side current, all its loads steered
    cmfb_gain: float = 30.0  # DC gain of the CMFB amplifier (L = 0.5 um pairs into an L = 1 um mirror)
    cmff_residual: float = 0.1  # a CM feedforward on the g12 input (the fallback) would leave this fraction
    bias_current: float = 30e-6  # A, constant-gm core, replica, start-up and enable logic
    dc_gain_min: float = 150.0  # required Gm/gout of every input pair (43.5 dB)
    f_pole_min: float = 1.0e9  # Hz, required first parasitic pole of every transconductor
    c_node_par: float = 40e-15  # F, expected parasitic capacitance per integrating node and side
    mim_density: float = 2.0e-15  # F/um^2, cap_mim_m3_1 area capacitance (kit nominal `ca`)
    trim_bits: int = 4
    trim_range: float = 0.32  # +/- fraction of gm/C the trim covers

    @property
    def cmfb_overhead(self) -> float:
        """CMFB current over the cell's pair current: two tails of cmfb_share x I_side, over 2 I_side."""
        return self.cmfb_share

    def noise_factor(self, n: float, gm_per_itot: float) -> float:
        """Output current noise of a pair and its load, in units of 8 k T Gm: (gamma + N)/(1 + N)
        from the device and its degeneration, plus gamma gm_load/Gm = gamma (gm/Id)_p / (2 Gm/Itot)."""
        return (self.gamma + n) / (1 + n) + self.gamma * self.gm_id_load / (2.0 * gm_per_itot)


# The candidate schemes measured on the stress set (specification [stress], hand analysis section 15);
# "today" is the design the flow builds.
CANDIDATES = {
    "today": FilterDesign(),
    # the milestone-3 cell: every pair one device of two halves, its width scaled with its Gm
    "m3": FilterDesign(unit_pairs=False, rep_bp=2.0, cmff_scale=1.0),
    # m3's cell with every input pair of cells A and B drawn as units of g_unit (cell C of g_sum)
    "units": FilterDesign(rep_bp=2.0, cmff_scale=1.0),
    # units with the g12 pair's common-mode feedforward replica at half its pair's size (its mirror gives the
    # outputs twice the replica's current): half the feedforward's current
    "lean": FilterDesign(rep_bp=2.0),
    # lean with the static loads' bias driven by three times the replica current (+20 uA): their gates
    # (about 40 pF) slew three times faster at enable.  This is today's design.
    "lean2": FilterDesign(),
    # lean2 with the bias's replicas (the common mode and the static loads' bias) built of copies of the
    # cells' unit half-device, so that they track the cells over the corners as the pairs track each other
    "lean3": FilterDesign(unit_replicas=True),
    # lean with a feedforward on every pair fed by an internal node (cell A's gq and g12, B's g21, C's gy): the
    # common-mode current at twice the tone that the V1 pairs draw is supplied there, not left to the CMFB
    # (it modulates every V1-driven pair's Gm: third harmonic)
    "ffint": FilterDesign(cmff="internal", rep_bp=2.0),
    # lean at a lower common mode: less overdrive on the input pairs (less current for the same Gm) and
    # 50 mV more headroom for the PMOS loads at 1.14 V and 85 C, where their output conductance tripled
    "lowcm": FilterDesign(vcm=0.67, rep_bp=2.0),
    # units with the input devices at twice the length and width and the common mode lowered to the same
    # device current (the longer device's threshold is lower): four times the gate area (Pelgrom: half the
    # threshold mismatch)
    "big": FilterDesign(l_pair=1.0, w_pair=4.0, vcm=0.685, rep_bp=2.0, cmff_scale=1.0),
    # L = 1 um input devices at twice big's W/L and a lower common mode: less overdrive, so less current for
    # the same Gm and more headroom for the PMOS loads
    "wide": FilterDesign(l_pair=1.0, w_pair=8.0, vcm=0.65, rep_bp=2.0, cmff_scale=1.0),
    # m3's degenerated pair (its degeneration gate at the enable level) on the replica Gm-setting loop
    "gmloop": FilterDesign(bias="gmloop", deg_scale=1.0, gm_r=2.67, unit_pairs=False,
                           cell_extra={"j_ff": 0.6e-6, "l_ff": 2.0}),
    # a moderate-inversion L = 1 um pair without degeneration on the Gm loop, gq a damping resistor
    "mi": FilterDesign(bias="gmloop", l_pair=1.0, w_pair=1.45, deg_scale=0.0, gm_r=1.31, vcm=0.67, damping="q",
                       unit_pairs=False, cell_extra={"j_ff": 0.6e-6, "l_ff": 2.0}),
}


def current() -> FilterDesign:
    """The design the flow builds: today's, or the candidate named by OBTAU_CANDIDATE (a study run,
    with its own OBTAU_BUILD)."""
    import os

    return candidate(os.environ.get("OBTAU_CANDIDATE", "today"))


def candidate(name: str) -> FilterDesign:
    """A candidate by name; `name@k` scales its unit and summer transconductance (and so its integrating
    capacitance and pair current) by k, `name@k,s` the unit by k and the summer by s (the noise-current
    Pareto of hand analysis section 15)."""
    base, _, scale = name.partition("@")
    if base not in CANDIDATES:
        raise KeyError(f"no candidate {base!r}; there are {', '.join(CANDIDATES)}")
    d = CANDIDATES[base]
    if scale:
        k, _, s = scale.partition(",")
        d = replace(d, g_unit=d.g_unit * float(k), g_sum=d.g_sum * float(s or k))
    return d


@lru_cache(maxsize=None)
def synthesis() -> Synthesis:
    t = specification.target()
    return synthesize(t["slope"], t["tau0"], int(t["order"]))


def sections(d: FilterDesign = FilterDesign()) -> list[SectionValues]:
    t = specification.target()
    return [section_values(a, b, t["f_norm_hz"], d.g_unit, d.v2_peak, d.g_sum, d.v1_peak)
            for a, b in synthesis().biquads]


def filter_network(d: FilterDesign = FilterDesign()) -> Network:
    return network(sections(d))
