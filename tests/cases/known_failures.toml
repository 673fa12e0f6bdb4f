# Specification rows that the CI sign-off subset (make test) measures as failing today, by
# condition.  tests/test_signoff_ci.py asserts that the failing set is exactly this one: a new
# failure turns CI red, and so does a row that starts to pass (take it out of this list then).
# Each entry says why; the figures are in build/results after `make test` or `make signoff`,
# and in the datasheet.  This list holds no figure, only where the block fails its specification.

[[fail]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current"]
reason = """Hot, low supply, slow devices, high MIM (trim code 12): the PMOS loads sit near their saturation
voltage (|Vds| 0.38 V against 0.27 V), cell A's output conductance triples (hand analysis section 15,
cell A table: bandpass gain 0.91) and the magnitude dips about 8 dB; the constant-gm bias sets the pairs'
overdrive as 1/mobility, so the current at this corner and code is about 660 uA.  HD3 -40.3 dBc passes
just; the fs/high/high cold corner now passes every row (unit pairs)."""

[[fail]]
condition = "mc seed 1001"
rows = ["linearity", "active_current", "noise", "hd3"]
reason = """Mismatch of the unit pairs' Gm (unit halves 0.545 x 0.5 um) detunes the two sections against
each other: linearity 9.0 %; trim code 7 with this draw's bias gives 524 uA; the offsets' even-order
products give HD3 -38.6 dBc; noise as at typical (hand analysis section 15)."""

[[fail]]
condition = "mc seed 1002"
rows = ["noise", "hd3"]
reason = """Mismatch: HD3 -34.6 dBc (offset-driven); noise as at typical."""

[[fail]]
condition = "mc seed 1003"
rows = ["linearity", "noise", "hd3"]
reason = """Mismatch as seed 1001: linearity 8.6 %, HD3 -39.5 dBc; noise as at typical."""

[[fail]]
condition = "mc seed 1004"
rows = ["noise"]
reason = """Noise as at typical (393 uVrms); every other row passes for this draw."""

# ---- post-layout (tests/test_postlayout.py): the extracted netlist with resistance at typical and the CI corners ----

[[postlayout]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Noise 388 uVrms, as in the schematic (390 uVrms): the cells' white floor, input pairs about half
of the noise power and their loads and mirrors about a quarter (hand analysis section 15, noise
breakdown); the limit in force is 340 uVrms.  Everything else passes.  With resistance the typical
part trims at code 11, not 8: the contacts of the bias resistor's n-diffusion segments (one per end,
about 300 ohm each with its local interconnect, which the kit's resistor model leaves out) slow it;
at the mid code its delay swing is 121 %."""

[[postlayout]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge", "hd3"]
reason = """The extracted part is worse than the schematic here (which passes every row at this corner):
ripple 1.40 dB, band edge 4.0 MHz, HD3 -37.8 dBc at code 15, the top of the trim (the capacitance-only
extraction gave 1.25 dB and -37.8 dBc at code 14).  The layout adds something the schematic's estimates
(routing C on the integrating nodes and section outputs) do not carry; not yet found."""

[[postlayout]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current"]
reason = """As in the schematic at this corner (PMOS load headroom at 1.14 V and 85 C): ripple 8.5 dB,
band edge 0.86 MHz, current 647 uA at code 14."""

# ---- typical (tests/test_typical.py): the schematic at the typical condition ----

[[typical]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["noise"]
reason = """Noise 390 uVrms against the limit in force of 340 uVrms (brief 250): the cells' white floor.
Measured Pareto (hand analysis section 15): the same cell scaled to 1.3 times the transconductance and
capacitance gives 347 uVrms at 570 uA, over the current limit.  Every other row passes at typical."""
