# Specification rows that the CI sign-off subset (make test) measures as failing today, by
# condition.  tests/test_signoff_ci.py asserts that the failing set is exactly this one: a new
# failure turns CI red, and so does a row that starts to pass (take it out of this list then).
# Each entry says why; the figures are in build/results after `make test` or `make signoff`,
# and in the datasheet.  This list holds no figure, only where the block fails its specification.

[[fail]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge"]
reason = """Fast NMOS, slow PMOS, high resistors and MIM, cold (trim code 14): ripple 1.02 dB, band edge
6.5 MHz (0.94 dB before).  Since every MOS is sized on a 10 nm grid (the widths the layout draws), the
calibration sets each pair's unit width in steps of 0.01 um (1.8 % of a unit's Gm) where it had 5 nm:
the schematic's Gm ratios are now as coarse as the layout's, about 0.1 dB more ripple at the corners
(typical 0.28 -> 0.37 dB), while the laid-out part lost its 0.9 % width errors (C-only extraction
0.72 -> 0.56 dB at code 8)."""

[[fail]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current"]
reason = """Hot, low supply, slow devices, high MIM (trim code 13): the PMOS loads sit near their saturation
voltage (|Vds| 0.38 V against 0.27 V), cell A's output conductance triples (hand analysis section 15,
cell A table: bandpass gain 0.91) and the magnitude dips by 9.6 dB (band edge 0.81 MHz); the constant-gm
bias sets the pairs' overdrive as 1/mobility, so the current at this corner and code is 658 uA.  HD3
-40.0 dBc passes just."""

[[fail]]
condition = "mc seed 1001"
rows = ["noise", "hd3"]
reason = """Mismatch of the unit pairs' Gm (unit halves 0.545 x 0.5 um) and their offsets: the offsets'
even-order products give HD3 -36.9 dBc; noise as at typical (411 uVrms).  Since the bias resistor's
geometry changed (a6e1801) the netlist's devices are drawn in another order, so each seed's draw is
another one: this draw now passes linearity (7.8 %) and current (475 uA at code 4)."""

[[fail]]
condition = "mc seed 1002"
rows = ["noise", "hd3"]
reason = """Mismatch: HD3 -37.1 dBc (offset-driven); noise as at typical (376 uVrms)."""

[[fail]]
condition = "mc seed 1003"
rows = ["ripple", "band_edge", "noise", "hd3"]
reason = """Mismatch as seed 1001: HD3 -35.6 dBc; noise as at typical (405 uVrms); ripple 1.001 dB and band
edge 4.6 MHz, on the limit (the Gm ratios' 0.01 um width steps, see fs/high/high)."""

[[fail]]
condition = "mc seed 1004"
rows = ["active_current", "noise", "hd3"]
reason = """Mismatch: the draw's bias and trim code 12 give 520 uA; HD3 -39.1 dBc (offset-driven); noise as
at typical (389 uVrms)."""

# ---- post-layout (tests/test_postlayout.py): the extracted netlist with resistance at typical and the CI corners ----

[[postlayout]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Noise 395 uVrms (the schematic 394 uVrms at code 8): the cells' white floor, input pairs about
half of the noise power and their loads and mirrors about a quarter (hand analysis section 15, noise
breakdown); the limit in force is 340 uVrms.  Everything else passes (ripple 0.62 dB, against 0.37 dB in
the schematic).  With resistance the typical part trims at code 10, not 8: each connection of the bias
resistor's n-diffusion heads (three contacts a head at 1 um, 185 ohm each in Magic's extraction, with
their local interconnect about 150 ohm a connection), which the kit's model leaves out, slows it; at
0.5 um (one contact a head) it trimmed at code 11 and the trim was not monotonic."""

[[postlayout]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge", "hd3"]
reason = """The extracted part is worse than the schematic here (which passes every row at this corner):
ripple 1.33 dB, band edge 4.3 MHz, HD3 -38.5 dBc, swing 83.0 % at code 15, the top of the trim (the
capacitance-only extraction gave 1.25 dB and -37.8 dBc at code 14).  The layout adds something the schematic's estimates
(routing C on the integrating nodes and section outputs) do not carry; not yet found."""

[[postlayout]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current", "linearity"]
reason = """As in the schematic at this corner (PMOS load headroom at 1.14 V and 85 C): ripple 15.2 dB,
band edge 0.71 MHz, current 682 uA, and now linearity 14.6 %, at code 15, the top of the trim: the
extracted part is slower than the schematic by about two codes (the bias resistor's connections and
the layout's vss resistance) and the schematic is centred at code 8, so this corner has no code left."""

# ---- typical (tests/test_typical.py): the schematic at the typical condition ----

[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Noise 394 uVrms against the limit in force of 340 uVrms (brief 250): the cells' white floor.
Measured Pareto (hand analysis section 15): the same cell scaled to 1.3 times the transconductance and
capacitance gives 347 uVrms at 570 uA, over the current limit.  Every other row passes at typical."""
