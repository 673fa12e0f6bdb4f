# Specification rows that the CI sign-off subset (make test) measures as failing today, by
# condition.  tests/test_signoff_ci.py asserts that the failing set is exactly this one: a new
# failure turns CI red, and so does a row that starts to pass (take it out of this list then).
# Each entry says why; the figures are in build/results after `make test` or `make signoff`,
# and in the datasheet.  This list holds no figure, only where the block fails its specification.

[[fail]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge", "active_current"]
reason = """Cold, high supply, slow PMOS, high resistor and MIM: the trim code chosen at 27 C / 1.2 V does
not hold the sections' Q here (gm/C still moves about 7 % with supply; the pair gm against the core's
L = 1 um devices), the magnitude peaks just past 1 dB; the trim raised the bias current for the high
R and C, and the current rises past 500 uA at 1.26 V."""

[[fail]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current", "hd3"]
reason = """Hot, low supply, slow devices, high MIM: the trim asks for the highest codes, the PMOS loads
lose headroom at 1.14 V and 85 C, A0 falls, section Q departs from the value gq was compensated for
and the magnitude peaks (ripple about 7.6 dB); the current at the high code exceeds 500 uA (713 uA);
with the reduced headroom HD3 is -39.8 dBc, just past the limit."""

[[fail]]
condition = "mc seed 1001"
rows = ["ripple", "band_edge", "noise"]
reason = """Mismatch: the input pairs' and loads' offsets (tens of mV at the output, pseudo-differential
pairs integrate their DC current errors) shift the integrator operating points; ripple 1.4 dB;
noise above the limit as at typical (input devices, milestone 2 finding)."""

[[fail]]
condition = "mc seed 1002"
rows = ["active_current", "noise", "hd3"]
reason = """Mismatch as seed 1001; the output offset adds HD2/HD3 (HD3 about -31 dBc); the bias current
with the draw's mismatch and trim (code 8) is 513 uA."""

[[fail]]
condition = "mc seed 1003"
rows = ["ripple", "band_edge", "active_current", "noise", "hd3"]
reason = """Mismatch: output offset drives HD3 past -40 dBc (-34 dBc) and the sections' Q apart (ripple
1.4 dB); trim code 12 raises the bias current past 500 uA (552 uA); noise as at typical."""

[[fail]]
condition = "mc seed 1004"
rows = ["noise", "hd3"]
reason = """Mismatch: output offset drives HD3 to about -39.7 dBc; noise as at typical."""

# ---- post-layout (tests/test_postlayout.py): the extracted netlist at typical and the CI corners ----

[[postlayout]]
condition = "tt/nom/nom/1.2V/27C"
rows = ["active_current", "noise"]
reason = """The extracted filter has more phase at 5 MHz than the schematic (capacitance on nodes other
than the back-annotated integrating ones: the section outputs, inputs and the cells' internal nodes),
so the production test picks code 10 instead of 8 and the constant-gm bias draws 535 uA; swing 88.6 %,
linearity 5.7 %, ripple 0.36 dB pass.  Noise 372 uVrms as in the schematic (input devices)."""

[[postlayout]]
condition = "fs/high/high/1.26V/-40C"
rows = ["ripple", "band_edge", "active_current"]
reason = """As in the schematic at this corner: the highest trim code (15) raises the bias current past
500 uA (537 uA) and the sections' Q drifts cold at high supply: ripple 1.29 dB, band edge 4.0 MHz."""

[[postlayout]]
condition = "ss/nom/high/1.14V/85C"
rows = ["ripple", "band_edge", "active_current"]
reason = """As in the schematic at this corner (headroom of the PMOS loads at 1.14 V and 85 C at the highest
trim codes): ripple about 10.5 dB, band edge 0.86 MHz, current 747 uA."""
