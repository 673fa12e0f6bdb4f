# Specification rows that the CI sign-off subset (make test) measures as failing today, by
# condition.  tests/test_signoff_ci.py asserts that the failing set is exactly this one: a new
# failure turns CI red, and so does a row that starts to pass (take it out of this list then).
# Each entry says why; the figures are in build/results after `make test` or `make signoff`,
# and in the datasheet.  This list holds no figure, only where the block fails its specification.

[[fail]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge"]
reason = """Fast NMOS, slow PMOS, high resistors and MIM, cold: ripple 1.04 dB, band edge 6.3 MHz (0.94 dB
before the widths were put on the layout's grid).  Every MOS is sized on a 10 nm grid (the widths the
layout draws), so the calibration sets each pair's unit width in steps of 0.01 um (1.8 % of a unit's
Gm) where it had 5 nm: the schematic's Gm ratios are now as coarse as the layout's, about 0.1 dB more
ripple at the corners, while the laid-out part lost its 0.9 % width errors (C-only extraction
0.72 -> 0.56 dB at code 8)."""

[[fail]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current"]
reason = """Hot, low supply, slow devices, high MIM: the PMOS loads sit near their saturation voltage (|Vds| 0.38 V
against 0.27 V), cell A's output conductance triples (hand analysis section 15, cell A table: bandpass
gain 0.91) and the magnitude dips by 7.4 dB (band edge 0.96 MHz); the constant-gm bias sets the pairs'
overdrive as 1/mobility, so the current at this corner and code is 631 uA."""

[[fail]]
condition = "mc seed 1001"
rows = ["linearity", "noise"]
reason = """Mismatch of the unit pairs' Gm (unit halves 0.54 x 0.5 um): linearity 8.7 %; noise as at typical
(408 uVrms).  Each seed's draw is another one whenever the netlist's devices change (the kit draws per
instance, in netlist order): this draw's HD3 now passes (-40.6 dBc)."""

[[fail]]
condition = "mc seed 1002"
rows = ["ripple", "band_edge", "noise", "hd3"]
reason = """Mismatch: ripple 1.15 dB, band edge 5.4 MHz (the Gm ratios' mismatch and width steps); HD3 -36.0 dBc
(offset-driven); noise as at typical (391 uVrms)."""

[[fail]]
condition = "mc seed 1003"
rows = ["ripple", "band_edge", "noise"]
reason = """Mismatch: ripple 1.39 dB, band edge 3.1 MHz; noise 436 uVrms; HD3 -44.5 dBc passes."""

[[fail]]
condition = "mc seed 1004"
rows = ["noise", "hd3"]
reason = """Mismatch: HD3 -37.3 dBc (offset-driven); noise as at typical (402 uVrms); current 466 uA passes."""

# ---- post-layout (tests/test_postlayout.py): the extracted netlist with resistance at typical and the CI corners ----

[[postlayout]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Noise 410 uVrms (the schematic 404 uVrms): the cells' white floor, input pairs about half of the noise
power and their loads and mirrors about a quarter (hand analysis section 15, noise breakdown); the limit
in force is 340 uVrms.  Everything else passes.  The part trims at the mid code: the schematic is centred
with the bias resistor's head connections estimated (cells.top.R_HEAD_EST, 155 ohm each, as extracted),
which cost the same time scale at less gm: 5 % less integrating capacitance, current 419 against 459 uA
and noise 404 against 394 uVrms in the schematic."""

[[postlayout]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge", "hd3"]
reason = """The extracted part is worse than the schematic here: ripple 1.39 dB, band edge 4.0 MHz, HD3 -36.0 dBc
(schematic 1.04 dB, -41 dBc).  Of the extraction's excess ripple at typical (0.26 dB over the C-only
netlist's), shorting the vss rail's parasitic resistance removes all (0.70 -> 0.42 dB at code 9); it sits
at the wide degeneration devices' source terminals (extresist joins each terminal at one end of its
source strip: a ladder of single-contact resistances, about 100 ohm, that the channel's distributed
current would not see), see the closing note of this revision."""

[[postlayout]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current"]
reason = """As in the schematic at this corner (PMOS load headroom at 1.14 V and 85 C): ripple 7.4 dB, band edge
0.96 MHz, current 613 uA; linearity 6.5 % passes again now that the part no longer runs out of trim codes."""

# ---- typical (tests/test_typical.py): the schematic at the typical condition ----

[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Noise 404 uVrms against the limit in force of 340 uVrms (brief 250): the cells' white floor.
Measured Pareto (hand analysis section 15): the same cell scaled to 1.3 times the transconductance and
capacitance gives 347 uVrms at 570 uA, over the current limit.  Every other row passes at typical."""
